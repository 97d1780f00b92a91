battery step: the battery falls by 0.4 V after the search and comes back
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param cout=10u
.param step_at=1.0m
.param step_length=1.0m
.param step_down=0.4

* BATTERY
* From 5.0 V the top tap goes furthest into dropout, and its gate furthest to the floor. The
* battery falls by step_down in 10 us, and comes back in 10 us after step_length.
vbat battery 0 pwl(0 0 100u {vdd} {step_at} {vdd} {step_at+10u} {vdd-step_down}
+ {step_at+step_length} {vdd-step_down} {step_at+step_length+10u} {vdd})

.include $ROOT/benches/lib/top_code_start.inc

* TIMES, READ BY THE FIGURES
.csparam step_from={step_at}
.csparam step_to={step_at+step_length}
.csparam run_stop={step_at+step_length+0.8m}

.control
save v(vin) v(vout) v(done) v(load_req) v(ilim) v(vddl) v(rst_n) v(xldo.gate)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
tran 0.2u $&run_stop 0 0.5u uic
let event_from = step_from
source $ROOT/benches/lib/held_state.ngs
source $ROOT/benches/lib/battery_step_figures.ngs
.endc
.end
