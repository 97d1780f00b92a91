psrr: ripple rejection at 20 kHz in the final state
.param choice_load={iload}
.param ripple_ac=1
.include $ROOT/benches/lib/final_state_conditions.inc
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param waveform=0

xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim 0 0 dh_ldo
* logic inputs
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* AMPLIFIER LOAD AND OUTPUT CAPACITOR
iamp vout 0 {iload}
cout vout cesr {cout}
resr cesr 0 10m

* WAVEFORM SWITCH
* waveform=1 runs a rejection sweep from 10 Hz to 1 MHz after the figures and writes it
* to psrr_wave.txt for the datasheet plot. The switch is a constant vector for the control
* section rather than a source, so it adds no node and leaves every figure as it is.
.csparam waveform_on={waveform}

.control
source $ROOT/benches/lib/final_state.ngs
ac lin 1 20k 20k
source $ROOT/benches/lib/rejection_figures.ngs
let share = mag(v(xldo.gate)) / mag(v(vin))
echo "gate_share = $&share"
if waveform_on gt 0.5
  ac dec 20 10 1meg
  let rejection_db = -db(v(vout) / v(vin))
  wrdata psrr_wave.txt rejection_db
end
.endc
.end
