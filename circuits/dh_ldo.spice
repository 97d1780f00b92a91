.subckt dh_ldo VIN VOUT VSS VDDL VREF CODE0 CODE1 CODE2 CODE3 CODE4 BIAS_OK DROP_HI ILIM TSEL0 TSEL1
xbias VIN VSS VDDL VREF ib_ea ib_buf ib_cmp BIAS_OK bias_loop bias_loop dh_bias
xcore VIN VOUT VSS VDDL VREF fb gate isense ib_ea ib_buf ib_cmp BIAS_OK DROP_HI ILIM ts0 tsb0 ts1 tsb1 dh_core
xpass VIN gate VOUT isense dh_pass

* DIVIDER AND TAP SELECT
* The select levels follow VOUT, which is clean, to keep battery ripple out of FB.
xladder VOUT VSS t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 dh_ladder
xtree VOUT VSS t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 fb dh_tapmux
xlevel0 VOUT VDDL VSS CODE0 s0 sb0 dh_lvlshift
xlevel1 VOUT VDDL VSS CODE1 s1 sb1 dh_lvlshift
xlevel2 VOUT VDDL VSS CODE2 s2 sb2 dh_lvlshift
xlevel3 VOUT VDDL VSS CODE3 s3 sb3 dh_lvlshift
xlevel4 VOUT VDDL VSS CODE4 s4 sb4 dh_lvlshift

* DROP TARGET
xtarget0 VOUT VDDL VSS TSEL0 ts0 tsb0 dh_lvlshift
xtarget1 VOUT VDDL VSS TSEL1 ts1 tsb1 dh_lvlshift

* WIRE LOADS
* The gate net runs from the core to the pass array.
cwgate gate VSS 200f
cwfb fb VSS 20f
.ends
