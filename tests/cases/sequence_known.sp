logic sequence from known waveforms
* Reset is released at 250 us, between clock edges. LOAD_REQ rises at LOAD_AT and DONE at DONE_AT.
vlogic vddl 0 1.8
vclock clk 0 pulse(0 1.8 10u 5n 5n 15.2538u 30.5176u)
vreset rst_n 0 pwl(0 0 250u 0 250.01u 1.8)
vload load_req 0 pwl(0 0 LOAD_AT 0 LOAD_RISE 1.8)
vdone done 0 pwl(0 0 DONE_AT 0 DONE_RISE 1.8)
.control
tran 0.1u 2m 0 0.1u
let half = 0.9
let clock_period = CLOCK_PERIOD
meas tran release_s when v(rst_n)=0.9 rise=1
meas tran done_s when v(done)=0.9 rise=1 td=$&release_s
source SEQUENCE_CHECK
.endc
.end
