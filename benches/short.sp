short: pass current into a shorted output, and the output's return after the short
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param rshort=0.5
.param cout=10u
.param short_at=1.0m
.param short_length=1.0m
.param waveform=0

* BATTERY
vbat battery 0 pwl(0 0 100u {vdd})

.include $ROOT/benches/lib/top_code_start.inc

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
