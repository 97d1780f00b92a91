battery step figures from known waveforms
* DONE rises at 0.7 ms and holds, the code is 21. The output sits at 4.7 V, sags to 4.56 V
* while the battery is down from 1 to 2 ms, peaks at PEAK_LEVEL at 2.05 ms and settles at SETTLE_LEVEL.
vlogic vddl 0 1.8
vdone done 0 pwl(0 0 0.7m 0 0.70001m 1.8 DONE_FALL 1.8 DONE_FALL_END 0)
voutput vout 0 pwl(0 4.7 1m 4.7 1.1m 4.56 2m 4.56 2.05m PEAK_LEVEL 2.2m SETTLE_LEVEL)
vcode0 code0 0 1.8
vcode1 code1 0 0
vcode2 code2 0 1.8
vcode3 code3 0 0
vcode4 code4 0 1.8
.control
tran 0.5u RUN_END 0 0.5u
let step_from = 1m
let step_to = 2m
let event_from = step_from
source HELD_STATE
source BATTERY_STEP_FIGURES
.endc
.end
