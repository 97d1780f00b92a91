search figures from known waveforms
* DONE glitches before reset release and rises for good at DONE_AT. The output is
* 3.3 V only from 1.65 to 1.85 ms after a 1.5 ms DONE, so another window reads another drop.
* LOAD_REQ rises at LOAD_AT, and code0 reads CODE0_FIRST until STEP_AT, then BIT0.
* ILIM is high from ILIM_RISE to ILIM_FALL. The pass current peaks at 120 mA at 0.4 ms,
* and at 300 mA after a 1.5 ms DONE.
vlogic vddl 0 1.8
vreset rst_n 0 pwl(0 0 250u 0 250.01u 1.8)
vdone done 0 pwl(0 0 10u 0 10.01u 1.8 11u 1.8 11.01u 0 DONE_AT 0 DONE_RISE 1.8)
vload load_req 0 pwl(0 0 20u 0 20.01u 1.8 21u 1.8 21.01u 0 LOAD_AT 0 LOAD_RISE 1.8)
vbattery vin 0 sin(3.6 40m 20k)
voutput vout 0 pwl(0 3.0 1.65m 3.0 1.6501m 3.3 1.85m 3.3 1.8501m 3.1)
vcode0 code0 0 pwl(0 CODE0_FIRST STEP_AT CODE0_FIRST STEP_END BIT0)
vcode1 code1 0 BIT1
vcode2 code2 0 BIT2
vcode3 code3 0 BIT3
vcode4 code4 0 BIT4
rload0 code0 0 1k
vilim ilim 0 pwl(0 0 ILIM_RISE 0 ILIM_RISE_END 1.8 ILIM_FALL 1.8 ILIM_FALL_END 0)
vpass pass 0 pwl(0 0 0.4m 0.12 0.5m 0.09 1.9m 0.09 1.91m 0.3)
.control
tran 0.2u 2.2m 0 0.2u
THRESHOLD_LINE
PASS_LINE
source SEARCH_FIGURES
.endc
.end
