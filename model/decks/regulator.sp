model regulator: amplifier error, pin and supply current at the final state, in and out of dropout
.include $ROOT/model/decks/regulator.cir

.control
* Each case sets the code, and the battery from the ladder's own tap and a headroom over
* it with the 40 mV that the load drops across the source. Its op is checked against the false
* res_xhigh_po solutions, which put the output above the pin or more than 0.2 V from its tap
* (at ff_hot, code 21, one put VOUT at 5.03 V, with the pin, over its 4.7 V tap).
* A false point is retried with the battery 1 mV higher.
setplot const
let codes = vector(5)
let codes[0] = 0
let codes[1] = 21
let codes[2] = CODE_MIDDLE
let codes[3] = CODE_MIDDLE
let codes[4] = CODE_MIDDLE
let taps = vector(5)
let taps[0] = TAP_LOW
let taps[1] = TAP_HIGH
let taps[2] = TAP_MIDDLE
let taps[3] = TAP_MIDDLE
let taps[4] = TAP_MIDDLE
let headrooms = vector(5)
let headrooms[0] = 0.3
let headrooms[1] = 0.3
let headrooms[2] = 0.3
let headrooms[3] = 0.4
let headrooms[4] = 0.05
let case = 0
let label = 0
let good = 0
let attempt = 0
let code_now = 0
let headroom_now = 0
let battery_now = 0
let tap_now = 0
while const.case < 5
  let const.code_now = const.codes[const.case]
  let const.headroom_now = const.headrooms[const.case]
  let const.battery_now = const.taps[const.case] + const.headroom_now + 0.04
  let const.good = 0
  let const.attempt = 0
  while const.attempt < 4
    if const.good lt 0.5
      alterparam code = $&code_now
      alterparam battery = $&battery_now
      reset
      op
      let const.tap_now = const.taps[const.case]
      let const.good = (v(vin) lt v(battery)) * (v(vout) lt v(vin)) * (abs(v(vout) - const.tap_now) lt 0.2)
      let const.battery_now = const.battery_now + 1m
    end
    let const.attempt = const.attempt + 1
  end
  if const.good lt 0.5
    echo "no true operating point at code $&code_now"
    quit 1
  end
  let const.label = const.case
  let battery_set = v(battery)
  let supply = -i(vbat)
  let pin = v(vin)
  let output = v(vout)
  let error = v(fb) - 1.2
  echo "code_$&label = $&code_now"
  echo "headroom_$&label = $&headroom_now"
  echo "battery_$&label = $&battery_set"
  echo "vin_$&label = $&pin"
  echo "vout_$&label = $&output"
  echo "supply_$&label = $&supply"
  echo "error_$&label = $&error"
  if const.headroom_now lt 0.35
    if const.headroom_now gt 0.1
      alter @vripple[acmag] = 1
      ac lin 1 20k 20k
      let pin_ripple = mag(v(vin))
      let output_ripple = mag(v(vout))
      let output_phase = cph(v(vout)) - cph(v(vin))
      echo "pin_ripple_$&label = $&pin_ripple"
      echo "output_ripple_$&label = $&output_ripple"
      echo "output_phase_$&label = $&output_phase"
      alter @vripple[acmag] = 0
    end
  end
  let const.case = const.case + 1
end
.endc
.end
