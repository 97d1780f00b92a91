model noise: output noise at the final state, and the gain from FB to the output
.include $ROOT/model/decks/regulator.cir

.control
alterparam code = CODE_FINAL
alterparam battery = BATTERY
reset
op
let good = (v(vin) lt v(battery)) * (v(vout) lt v(vin)) * (v(vout) gt 2.4)
if good lt 0.5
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
setplot noise1
wrdata output_noise.txt onoise_spectrum

* GAIN FROM FB
alter @vripple[acmag] = 0
alter @vport[acmag] = 1
ac dec 20 10 100k
let port_gain = mag(v(vout))
wrdata port_gain.txt port_gain
.endc
.end
