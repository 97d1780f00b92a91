restart figures from known waveforms
* A reset pulse ends at 1.51 ms. The code is 5 (00101) before it and CODE_AFTER after
* 1.501 ms, and LOAD_REQ falls at LOAD_FALL.
vcode0 code0 0 1.8
vcode1 code1 0 0
vcode2 code2 0 1.8
vcode3 code3 0 0
vcode4 code4 0 pwl(0 0 1.501m 0 1.5011m CODE4_AFTER)
vload_req load_req 0 pwl(0 0 0.6m 0 0.6001m 1.8 LOAD_FALL 1.8 LOAD_FALL_END 0)
r1 code0 0 1k
.control
tran 1u 3m 0 1u
let half = 0.9
let run_end = time[length(time) - 1]
let reset_pulse_end = PULSE_END
source RESTART_FIGURES
.endc
.end
