search: whole regulator from power-up through the adjustable-dropout search
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param iload=20m
.param idle=0.1m
.param release=250u
.param reference_at=50u
.param reference_ramp=50u
.param dsel=0
* longer for a stopped clock or a reset pulse in mid-search (control_logic.inc)
.param run_length=4.2m
* its pins, and the comparator's threshold there for the code due
.include $ROOT/benches/lib/drop_target.inc
.param waveform=0

* BATTERY, LOGIC SUPPLY AND REFERENCE
vbat battery 0 pwl(0 0 100u {vdd})
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 pwl(0 0 50u {vddl})
rlogic logic_supply vddl 1
vrefsrc refsrc 0 pwl(0 0 {reference_at} 0 {reference_at+reference_ramp} 1.2)
rref refsrc vref 1k

.include $ROOT/benches/lib/control_logic.inc

* END OF RUN
* DONE through 0.58 ms of RC stops the run about 0.41 to 0.55 ms after DONE (VDDL 1.98 to
* 1.62 V), past the final drop's window, which ends 0.3 ms after DONE. A search on a high
* battery ends near 0.7 ms, so most of a 4.2 ms run would follow it. A run without DONE
* goes on to 4.2 ms and gives no figure.
rdone_delay done done_delay 577k
cdone_delay done_delay 0 1n

* THRESHOLD, READ BY THE FIGURES
vthreshold threshold_level 0 {threshold}
rthreshold threshold_level 0 1meg

* WAVEFORM SWITCH
* waveform=1 writes search_wave.txt for the datasheet plot
vwaveform waveform_flag 0 {waveform}
rwaveform waveform_flag 0 1meg
.csparam run_stop={run_length}
.csparam reset_pulse_end={reset_pulse_at+reset_pulse_length}

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim tsel0 tsel1 dh_ldo

* AMPLIFIER LOAD
* Idle until LOAD_REQ, then full current, held after DONE while it transmits. idle may be
* the full current, drawn from power-up. Like any amplifier, it draws its current only from
* a supply that is up: below 0.3 V its current falls in proportion, so that a load drawn
* from power-up does not pull the dead rail under ground.
bload_control load_control 0 v=max(v(load_req), v(done)) / {vddl}
rload_edge load_control load_edge 1k
cload_edge load_edge 0 1n
* The pass current is read in vpass, ahead of the load and the capacitor.
vpass vout load_node 0
bamplifier load_node 0 i=({idle} + ({iload} - {idle}) * min(1, max(0, v(load_edge))))
+ * min(1, max(0, v(load_node)) / 0.3)
cout load_node cesr 10u
resr cesr 0 10m

.control
save v(vin) v(vout) v(rst_n) v(done) v(load_req) v(drop_hi) v(bias_ok) v(vddl)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xldo.gate) v(waveform_flag) v(tsel0) v(tsel1) v(ilim) i(vpass)
+ v(done_delay)
* Every supply starts at 0 V, so the zero initial state is the real one.
stop when v(done_delay) > 1.0
tran 0.2u $&run_stop 0 0.5u uic
let waveform_on = v(waveform_flag)[length(v(waveform_flag)) - 1]
if waveform_on gt 0.5
  wrdata search_wave.txt v(vin) v(vout) v(load_req) v(drop_hi) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(bias_ok) v(rst_n) v(xldo.gate)
+ v(tsel0) v(tsel1)
end
let search_threshold = @vthreshold[dc]
let pass_current = i(vpass)
source $ROOT/benches/lib/search_figures.ngs
source $ROOT/benches/lib/restart_figures.ngs
.endc
.end
