short: pass current into a shorted output, and the output's return after the short
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param rshort=0.5
.param cout=10u
.param iload=20m
.param idle=0.1m
.param release=250u
.param short_at=1.0m
.param short_length=1.0m
.param clock_stop_at=1
.param clock_stop_length=1m
.param reset_pulse_at=1
.param reset_pulse_length=10u
* A 200 mV target (DSEL 01) ends the search at code 21 at its first decision on a 5.0 V
* battery, where 250 mV sits within the ripple of the 260 mV drop.
.param dsel=1
.include $ROOT/benches/lib/drop_target.inc
.param waveform=0

* BATTERY, LOGIC SUPPLY AND REFERENCE
vbat battery 0 pwl(0 0 100u {vdd})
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
* The pass current is read in vpass, ahead of the load, the capacitor and the short.
vpass vout load_node 0
bload_control load_control 0 v=max(v(load_req), v(done)) / {vddl}
rload_edge load_control load_edge 1k
cload_edge load_edge 0 1n
bamplifier load_node 0 i={idle} + ({iload} - {idle}) * min(1, max(0, v(load_edge)))
cout load_node cesr {cout}
resr cesr 0 10m

* SHORT
* A conductance that rises to 1/rshort in 1 us and falls back in 1 us, as a failed
* amplifier would short the rail.
vshort_control short_control 0 pwl(0 0 {short_at} 0 {short_at+1u} 1 {short_at+short_length} 1 {short_at+short_length+1u} 0)
bshort load_node 0 i=v(load_node) * v(short_control) / {rshort}

* TIMES, READ BY THE FIGURES
vshort_start short_start 0 {short_at}
rshort_start short_start 0 1meg
vshort_stop short_stop 0 {short_at + short_length}
rshort_stop short_stop 0 1meg

* WAVEFORM SWITCH
* waveform=1 writes short_wave.txt for the datasheet plot. The switch is a constant vector
* for the control section rather than a source, so it adds no node.
.csparam waveform_on={waveform}

.control
save v(vin) v(vout) v(done) v(load_req) v(ilim) v(vddl) v(rst_n) i(vpass) v(xldo.gate)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(short_start) v(short_stop)
tran 0.2u 3.1m 0 0.5u uic
let short_from = v(short_start)[0]
let short_to = v(short_stop)[0]
let pass_current = i(vpass)
let event_from = short_from
source $ROOT/benches/lib/held_state.ngs
source $ROOT/benches/lib/short_figures.ngs
if waveform_on gt 0.5
  wrdata short_wave.txt v(vin) v(vout) v(xldo.gate) pass_current v(ilim) v(done)
end
.endc
.end
