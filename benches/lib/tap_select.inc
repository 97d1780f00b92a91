* LADDER AND TAP TREE WITH SELECT LINES
* The tap tree of the code given as the parameter code, its select lines driven in the VOUT
* domain, and the output held at that code's own voltage.
.param code=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
.param vout_test={2.6 + 0.1*code}

vout vout 0 {vout_test}

* SELECT LINES, VOUT DOMAIN
vs0 s0src 0 {bit0*vout_test}
vs1 s1src 0 {bit1*vout_test}
vs2 s2src 0 {bit2*vout_test}
vs3 s3src 0 {bit3*vout_test}
vs4 s4src 0 {bit4*vout_test}
vsb0 sb0src 0 {(1-bit0)*vout_test}
vsb1 sb1src 0 {(1-bit1)*vout_test}
vsb2 sb2src 0 {(1-bit2)*vout_test}
vsb3 sb3src 0 {(1-bit3)*vout_test}
vsb4 sb4src 0 {(1-bit4)*vout_test}
rs0 s0src s0 1k
rs1 s1src s1 1k
rs2 s2src s2 1k
rs3 s3src s3 1k
rs4 s4src s4 1k
rsb0 sb0src sb0 1k
rsb1 sb1src sb1 1k
rsb2 sb2src sb2 1k
rsb3 sb3src sb3 1k
rsb4 sb4src sb4 1k

xladder vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 dh_ladder
xtree vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ s0 s1 s2 s3 s4 sb0 sb1 sb2 sb3 sb4 fb dh_tapmux
* amplifier input pair
cinput fb 0 0.2p
