loop: regulator loop gain by double injection at the feedback node
.param choice_load={iload}
.param ripple_ac=0
.include $ROOT/benches/lib/final_state_conditions.inc
.include $ROOT/circuits/dh_core.spice
.param waveform=0

* REGULATOR, AS IN dh_ldo, CUT AT THE FEEDBACK NODE
xbias vin 0 vddl vref ib_ea ib_buf ib_cmp bias_ok bias_loop bias_loop dh_bias
xcore vin vout 0 vddl vref loop_b gate isense ib_ea ib_buf ib_cmp bias_ok drop_hi ilim 0 vout 0 vout dh_core
xpass vin gate vout isense dh_pass
xladder vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 dh_ladder
xtree vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 loop_a dh_tapmux
xlevel0 vout vddl 0 code0 s0 sb0 dh_lvlshift
xlevel1 vout vddl 0 code1 s1 sb1 dh_lvlshift
xlevel2 vout vddl 0 code2 s2 sb2 dh_lvlshift
xlevel3 vout vddl 0 code3 s3 sb3 dh_lvlshift
xlevel4 vout vddl 0 code4 s4 sb4 dh_lvlshift
cwgate gate 0 200f
cwfb loop_b 0 20f
vprobe loop_b loop_a dc 0 ac 0
iprobe 0 loop_b dc 0 ac 0
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* AMPLIFIER LOAD AND OUTPUT CAPACITOR
iamp vout 0 {iload}
cout vout cesr {cout}
resr cesr 0 10m

* WAVEFORM SWITCH
* waveform=1 writes the loop gain's magnitude and phase to loop_wave.txt for the datasheet
* plot. The switch is a constant vector for the control section rather than a source, so it
* adds no node and leaves every figure as it is.
.csparam waveform_on={waveform}

.control
source $ROOT/benches/lib/final_state.ngs
source $ROOT/benches/lib/loop_gain.ngs
if waveform_on gt 0.5
  wrdata loop_wave.txt loop_db loop_phase
end
.endc
.end
