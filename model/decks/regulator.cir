* REGULATOR AT ITS FINAL STATE
* The blocks of dh_ldo placed one by one, so that a source in series with FB can
* inject the divider's own noise.
.param iload=20m
.param choice_load={iload}
.param drop=0.3
.param ripple_ac=0
.include $ROOT/benches/lib/final_state_conditions.inc

* REGULATOR
xbias vin 0 vddl vref ib_ea ib_buf ib_cmp bias_ok bias_loop bias_loop dh_bias
xcore vin vout 0 vddl vref fb gate isense ib_ea ib_buf ib_cmp bias_ok drop_hi ilim 0 vout 0 vout dh_core
xpass vin gate vout isense dh_pass
xladder vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 dh_ladder
xtree vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 fb_tree dh_tapmux
vport fb fb_tree dc 0 ac 0
xlevel0 vout vddl 0 code0 s0 sb0 dh_lvlshift
xlevel1 vout vddl 0 code1 s1 sb1 dh_lvlshift
xlevel2 vout vddl 0 code2 s2 sb2 dh_lvlshift
xlevel3 vout vddl 0 code3 s3 sb3 dh_lvlshift
xlevel4 vout vddl 0 code4 s4 sb4 dh_lvlshift
cwgate gate 0 200f
cwfb fb 0 20f
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* AMPLIFIER LOAD AND OUTPUT CAPACITOR
iamp vout 0 {iload}
cout vout cesr 10u
resr cesr 0 10m
