quiescent split: each block's supply current at the final code with no load
.param code=7
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
.param tap={2.6 + 0.1*code}

* OPERATING POINT
* The sense drain starts at VOUT. Without it the op at tt landed on a false res_xhigh_po
* point with the extracted pass device.
.nodeset v(vout)={tap} v(vin)={vdd} v(fb)=1.2 v(gate)={vdd - 0.7} v(isense)={tap}
.nodeset v(t0)={1.2*tap/2.6} v(t1)={1.2*tap/2.7} v(t2)={1.2*tap/2.8} v(t3)={1.2*tap/2.9} v(t4)={1.2*tap/3.0} v(t5)={1.2*tap/3.1}
+ v(t6)={1.2*tap/3.2} v(t7)={1.2*tap/3.3} v(t8)={1.2*tap/3.4} v(t9)={1.2*tap/3.5} v(t10)={1.2*tap/3.6} v(t11)={1.2*tap/3.7}
+ v(t12)={1.2*tap/3.8} v(t13)={1.2*tap/3.9} v(t14)={1.2*tap/4.0} v(t15)={1.2*tap/4.1} v(t16)={1.2*tap/4.2} v(t17)={1.2*tap/4.3}
+ v(t18)={1.2*tap/4.4} v(t19)={1.2*tap/4.5} v(t20)={1.2*tap/4.6} v(t21)={1.2*tap/4.7}
.nodeset v(s0)={bit0*tap} v(s1)={bit1*tap} v(s2)={bit2*tap} v(s3)={bit3*tap} v(s4)={bit4*tap}
+ v(sb0)={(1-bit0)*tap} v(sb1)={(1-bit1)*tap} v(sb2)={(1-bit2)*tap} v(sb3)={(1-bit3)*tap} v(sb4)={(1-bit4)*tap}

* SUPPLIES AND REFERENCE
vbat battery 0 {vdd}
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vrefsrc refsrc 0 1.2
rref refsrc vref 1k
.include $ROOT/benches/lib/code_lines.inc

* SUPPLY SOURCES
* One 0 V source in each block's supply pins, VIN, VOUT and VDDL. The pass device's own
* current is the output's, so it has none.
vin_bias vin in_bias 0
vddl_bias vddl ddl_bias 0
vin_amplifier vin in_amplifier 0
vin_buffer vin in_buffer 0
vin_comparator vin in_comparator 0
vout_comparator vout out_comparator 0
vddl_comparator vddl ddl_comparator 0
vin_limiter vin in_limiter 0
vout_limiter vout out_limiter 0
vddl_limiter vddl ddl_limiter 0
vout_ladder vout out_ladder 0
vout_tree vout out_tree 0
vout_shifters vout out_shifters 0
vddl_shifters vddl ddl_shifters 0

* REGULATOR, AS IN dh_ldo WITH THE CORE'S BLOCKS PLACED ONE BY ONE
xbias in_bias 0 ddl_bias vref ib_ea ib_buf ib_cmp bias_ok bias_loop bias_loop dh_bias
xamplifier in_amplifier 0 vref fb drive ib_ea dh_ea
xbuffer in_buffer 0 drive gate ib_buf dh_buf
xcomparator in_comparator out_comparator 0 ddl_comparator ib_cmp bias_ok drop_hi ts0 tsb0 ts1 tsb1 dh_cmp
xlimiter in_limiter out_limiter 0 ddl_limiter gate isense ib_buf ilim dh_ilim
xpass vin gate vout isense dh_pass
xladder out_ladder 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 dh_ladder
xtree out_tree 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 fb dh_tapmux
xlevel0 out_shifters ddl_shifters 0 code0 s0 sb0 dh_lvlshift
xlevel1 out_shifters ddl_shifters 0 code1 s1 sb1 dh_lvlshift
xlevel2 out_shifters ddl_shifters 0 code2 s2 sb2 dh_lvlshift
xlevel3 out_shifters ddl_shifters 0 code3 s3 sb3 dh_lvlshift
xlevel4 out_shifters ddl_shifters 0 code4 s4 sb4 dh_lvlshift
xtarget0 out_shifters ddl_shifters 0 0 ts0 tsb0 dh_lvlshift
xtarget1 out_shifters ddl_shifters 0 0 ts1 tsb1 dh_lvlshift
cwgate gate 0 200f
cwfb fb 0 20f
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* OUTPUT CAPACITOR, NO LOAD
cout vout cesr 1u
resr cesr 0 10m

.control
save v(vin) v(vout) i(vbat) i(vlogic) i(vin_bias) i(vddl_bias) i(vin_amplifier) i(vin_buffer)
+ i(vin_comparator) i(vout_comparator) i(vddl_comparator) i(vin_limiter) i(vout_limiter)
+ i(vddl_limiter) i(vout_ladder) i(vout_tree) i(vout_shifters) i(vddl_shifters)
tran 0.5u 1m
source $ROOT/benches/lib/block_supply.ngs
.endc
.end
