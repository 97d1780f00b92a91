logic supply current and final code from known waveforms
* Reset is released at 20 us and DONE rises at DONE_AT. The logic supply draws 5 uA until
* a clock after DONE and LOGIC_SINK after it, so the window reads the second.
vlogic vddl 0 1.8
ilogic vddl 0 pwl(0 5u DONE_AT 5u SETTLED_AT 5u SETTLED_END LOGIC_SINK)
vreset rst_n 0 pwl(0 0 20u 0 20.01u 1.8)
vdone done 0 pwl(0 0 DONE_AT 0 DONE_RISE 1.8)
vcode0 code0 0 CODE0_V
vcode1 code1 0 CODE1_V
vcode2 code2 0 CODE2_V
vcode3 code3 0 CODE3_V
vcode4 code4 0 CODE4_V
.csparam code_due=7
.csparam real_clock_from=REAL_CLOCK_FROM
.control
tran 0.1u 2m 0 0.1u
source LOGIC_SUPPLY
.endc
.end
