model noise: output noise at the final state, and the gain from FB to the output
.include $ROOT/model/decks/regulator.cir

.control
* A false res_xhigh_po point (the output above the pin or more than 0.2 V from the ladder's
* own tap) is retried with the battery 1 mV higher, as in the regulator deck. At tt with
* DSEL 10 and 11 the final state's first op was false.
setplot const
let good = 0
let attempt = 0
let battery_now = BATTERY
let tap_now = TAP_FINAL
alterparam code = CODE_FINAL
while const.attempt < 4
  if const.good lt 0.5
    alterparam battery = $&battery_now
    reset
    op
    let const.good = (v(vin) lt v(battery)) * (v(vout) lt v(vin)) * (abs(v(vout) - const.tap_now) lt 0.2)
    let const.battery_now = const.battery_now + 1m
  end
  let const.attempt = const.attempt + 1
end
if const.good lt 0.5
  echo "no true operating point at the final state"
  quit 1
end
let output = v(vout)
let pin = v(vin)
echo "noise_vout = $&output"
echo "noise_vin = $&pin"

* DEVICE NOISE
* The summary step of 1 keeps every generator's own integral in the second plot.
alter @vripple[acmag] = 1
noise v(vout) vripple dec 20 10 100k 1
print all
setplot previous
wrdata output_noise.txt onoise_spectrum

* GAIN FROM FB
alter @vripple[acmag] = 0
alter @vport[acmag] = 1
ac dec 20 10 100k
let port_gain = mag(v(vout))
wrdata port_gain.txt port_gain
.endc
.end
