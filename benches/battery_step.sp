battery step: the battery falls by 0.4 V after the search and comes back
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param cout=10u
.param iload=20m
.param idle=0.1m
.param release=250u
.param step_at=1.0m
.param step_length=1.0m
.param step_down=0.4
.param clock_stop_at=1
.param clock_stop_length=1m
.param reset_pulse_at=1
.param reset_pulse_length=10u
* As in the short deck, a 200 mV target (DSEL 01) ends the search at code 21 on a 5.0 V
* battery. The top tap then goes furthest into dropout, and its gate furthest to the floor.
.param dsel=1
.include $ROOT/benches/lib/drop_target.inc

* BATTERY, LOGIC SUPPLY AND REFERENCE
* down by step_down in 10 us, and back in 10 us after step_length
vbat battery 0 pwl(0 0 100u {vdd} {step_at} {vdd} {step_at+10u} {vdd-step_down}
+ {step_at+step_length} {vdd-step_down} {step_at+step_length+10u} {vdd})
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 pwl(0 0 50u {vddl})
rlogic logic_supply vddl 1
vrefsrc refsrc 0 pwl(0 0 50u 0 100u 1.2)
rref refsrc vref 1k

* CONTROL LOGIC
.include $ROOT/benches/lib/control_logic.inc

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim tsel0 tsel1 dh_ldo

* OUTPUT
bload_control load_control 0 v=max(v(load_req), v(done)) / {vddl}
rload_edge load_control load_edge 1k
cload_edge load_edge 0 1n
bamplifier vout 0 i={idle} + ({iload} - {idle}) * min(1, max(0, v(load_edge)))
cout vout cesr {cout}
resr cesr 0 10m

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
