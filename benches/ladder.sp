drawn ladder: output at which each tap sits at 1.2 V, VOUT at 3.6 V

* SUPPLY
vout drive 0 dc 3.6
rsource drive VOUT 10

* LADDER
xladder VOUT 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 dh_ladder

.control
set num_threads=1
op

* Every tap must lie between 0 and VOUT. res_xhigh_po is behavioural and can settle at a false
* point of hundreds of volts, so a deck that finds one prints no figure and stops with an error.
let top = v(VOUT)
let tap_volts = vector(22)
let index = 0
let outside = 0
while index < 22
  let tap = v(t{$&index})
  if tap <= 0 | tap >= top
    let outside = outside + 1
  end
  let tap_volts[index] = 1.2 * top / tap
  let index = index + 1
end
if outside > 0
  echo "ERROR: $&outside taps outside 0 to $&top V, false operating point"
  quit 1
end

source $ROOT/benches/lib/step_figures.ngs
.endc
.end
