short figures from known waveforms
* DONE rises at DONE_AT and falls at DONE_FALL. The code is 21, and code1 rises to CODE1_LATE
* at 2.8 ms. The output sits at 4.7 V until a short at 1 ms, is 50 mV from 1.01 to 2 ms, and
* ramps back to RETURN_TO by 2.6 ms. The pass current is 20 mA, peaks at 110 mA at 0.3 ms
* and at 130 mA at 1.001 ms, and settles at 100 mA from 1.002 ms until the short ends.
vlogic vddl 0 1.8
vdone done 0 pwl(0 0 DONE_AT 0 DONE_RISE 1.8 DONE_FALL 1.8 DONE_FALL_END 0)
vilim ilim 0 pwl(0 0 1m 0 1.0001m 1.8 2.6m 1.8 2.6001m 0)
vbattery vin 0 4.96
voutput vout 0 pwl(0 4.7 1m 4.7 1.01m 0.05 2m 0.05 2.6m RETURN_TO)
vpass pass 0 pwl(0 0.02 0.3m 0.11 0.31m 0.02 1m 0.02 1.001m 0.13 1.002m 0.1 2m 0.1 2.01m 0.09 2.6m 0.09 2.61m 0.02)
vcode0 code0 0 1.8
vcode1 code1 0 pwl(0 0 2.8m 0 2.8001m CODE1_LATE)
vcode2 code2 0 1.8
vcode3 code3 0 0
vcode4 code4 0 1.8
.control
tran 0.2u 3m 0 0.2u
let short_from = 1m
let short_to = 2m
PASS_LINE
let event_from = short_from
source HELD_STATE
source SHORT_FIGURES
.endc
.end
