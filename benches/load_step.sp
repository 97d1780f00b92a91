load_step: output dip for a load step in the final state
.param choice_load={ihigh}
.param ripple_ac=0
.include $ROOT/benches/lib/final_state_conditions.inc
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param waveform=0
.param step_at=300u

xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim 0 0 dh_ldo
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* AMPLIFIER LOAD AND OUTPUT CAPACITOR
* The transient starts at the trimmed high-current state, so its operating point is the
* trim's own, then settles at the low current before the step.
iamp vout 0 dc {ihigh} pwl(0 {ihigh} 50u {ihigh} 51u {ilow} {step_at} {ilow} {step_at+tedge} {ihigh})
cout vout cesr {cout}
resr cesr 0 10m
vstep_time step_node 0 {step_at}
rstep_time step_node 0 1meg

* WAVEFORM SWITCH
* waveform=1 saves the load current as well and writes it with VOUT to load_step_wave.txt
* for the datasheet plot. The switch is a constant vector for the control section rather
* than a source, so it adds no node and leaves every figure as it is.
.csparam waveform_on={waveform}

.control
source $ROOT/benches/lib/final_state.ngs
save v(vout) v(vin) v(step_node)
if waveform_on gt 0.5
  save @iamp[current]
end
tran 10n 500u 0 50n
let step_time = v(step_node)
source $ROOT/benches/lib/dip_figures.ngs
if waveform_on gt 0.5
  let load_ma = 1000 * @iamp[current]
  wrdata load_step_wave.txt v(vout) load_ma
end
.endc
.end
