* REGULATOR AT ITS FINAL STATE
* The blocks of dh_ldo placed one by one, so that a source in series with FB can
* inject the divider's own noise.
.param code=7
.param battery=3.65
.param iload=20m
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
* Both steer the operating point away from false res_xhigh_po solutions.
.option rshunt=1e10
.nodeset v(vout)={2.6 + 0.1*code} v(vin)={battery - 2*iload}

* SUPPLIES AND REFERENCE
vbat battery 0 dc {battery} ac 0
vripple battery bat_ripple dc 0 ac 0
rbat bat_ripple vin 2
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* CODE BITS FROM THE LOGIC
vc0 c0src 0 {bit0*vddl}
vc1 c1src 0 {bit1*vddl}
vc2 c2src 0 {bit2*vddl}
vc3 c3src 0 {bit3*vddl}
vc4 c4src 0 {bit4*vddl}
rc0 c0src code0 1k
rc1 c1src code1 1k
rc2 c2src code2 1k
rc3 c3src code3 1k
rc4 c4src code4 1k

* REGULATOR
xbias vin 0 vddl vref ib_ea ib_buf ib_cmp bias_ok dh_bias
xcore vin vout 0 vddl vref fb gate ib_ea ib_buf ib_cmp bias_ok drop_hi dh_core
xpass vin gate vout dh_pass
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

* AMPLIFIER LOAD AND OUTPUT CAPACITOR
iamp vout 0 {iload}
cout vout cesr 10u
resr cesr 0 10m
