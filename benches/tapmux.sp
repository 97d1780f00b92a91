tap tree: capacitance added at FB with code 21 selected

* Code 21 puts VOUT at 4.7 V. Each tap is held at its nominal voltage through the Thevenin
* resistance of the 400 kohm divider at that tap, so that the selected tap's own
* capacitance counts as it does in the loop.
.param code=21
.param vout_code=4.7
.param ladder_ohm=400k
.func tap_ratio(k) {1.2/(2.6 + 0.1*k)}
.func tap_volt(k) {vout_code*tap_ratio(k)}
.func tap_ohm(k) {ladder_ohm*tap_ratio(k)*(1 - tap_ratio(k))}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}

* OUTPUT AND SELECT LINES, VOUT DOMAIN
vout VOUT 0 dc {vout_code}
vs0 s0_src 0 dc {bit0*vout_code}
rs0 s0_src S0 1k
vs1 s1_src 0 dc {bit1*vout_code}
rs1 s1_src S1 1k
vs2 s2_src 0 dc {bit2*vout_code}
rs2 s2_src S2 1k
vs3 s3_src 0 dc {bit3*vout_code}
rs3 s3_src S3 1k
vs4 s4_src 0 dc {bit4*vout_code}
rs4 s4_src S4 1k
vsb0 sb0_src 0 dc {(1 - bit0)*vout_code}
rsb0 sb0_src SB0 1k
vsb1 sb1_src 0 dc {(1 - bit1)*vout_code}
rsb1 sb1_src SB1 1k
vsb2 sb2_src 0 dc {(1 - bit2)*vout_code}
rsb2 sb2_src SB2 1k
vsb3 sb3_src 0 dc {(1 - bit3)*vout_code}
rsb3 sb3_src SB3 1k
vsb4 sb4_src 0 dc {(1 - bit4)*vout_code}
rsb4 sb4_src SB4 1k

* TAPS
vt0 t0_src 0 dc {tap_volt(0)}
rt0 t0_src T0 {tap_ohm(0)}
vt1 t1_src 0 dc {tap_volt(1)}
rt1 t1_src T1 {tap_ohm(1)}
vt2 t2_src 0 dc {tap_volt(2)}
rt2 t2_src T2 {tap_ohm(2)}
vt3 t3_src 0 dc {tap_volt(3)}
rt3 t3_src T3 {tap_ohm(3)}
vt4 t4_src 0 dc {tap_volt(4)}
rt4 t4_src T4 {tap_ohm(4)}
vt5 t5_src 0 dc {tap_volt(5)}
rt5 t5_src T5 {tap_ohm(5)}
vt6 t6_src 0 dc {tap_volt(6)}
rt6 t6_src T6 {tap_ohm(6)}
vt7 t7_src 0 dc {tap_volt(7)}
rt7 t7_src T7 {tap_ohm(7)}
vt8 t8_src 0 dc {tap_volt(8)}
rt8 t8_src T8 {tap_ohm(8)}
vt9 t9_src 0 dc {tap_volt(9)}
rt9 t9_src T9 {tap_ohm(9)}
vt10 t10_src 0 dc {tap_volt(10)}
rt10 t10_src T10 {tap_ohm(10)}
vt11 t11_src 0 dc {tap_volt(11)}
rt11 t11_src T11 {tap_ohm(11)}
vt12 t12_src 0 dc {tap_volt(12)}
rt12 t12_src T12 {tap_ohm(12)}
vt13 t13_src 0 dc {tap_volt(13)}
rt13 t13_src T13 {tap_ohm(13)}
vt14 t14_src 0 dc {tap_volt(14)}
rt14 t14_src T14 {tap_ohm(14)}
vt15 t15_src 0 dc {tap_volt(15)}
rt15 t15_src T15 {tap_ohm(15)}
vt16 t16_src 0 dc {tap_volt(16)}
rt16 t16_src T16 {tap_ohm(16)}
vt17 t17_src 0 dc {tap_volt(17)}
rt17 t17_src T17 {tap_ohm(17)}
vt18 t18_src 0 dc {tap_volt(18)}
rt18 t18_src T18 {tap_ohm(18)}
vt19 t19_src 0 dc {tap_volt(19)}
rt19 t19_src T19 {tap_ohm(19)}
vt20 t20_src 0 dc {tap_volt(20)}
rt20 t20_src T20 {tap_ohm(20)}
vt21 t21_src 0 dc {tap_volt(21)}
rt21 t21_src T21 {tap_ohm(21)}

* TREE UNDER TEST
xtree VOUT 0 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21
+ S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 FB dh_tapmux
ifb 0 FB dc 0 ac 1

* LONE FEED-FORWARD MIM, MEASURED THE SAME WAY
xlone LONE VOUT sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
vlone lone_src 0 dc {tap_volt(21)}
rlone lone_src LONE 1g
ilone 0 LONE dc 0 ac 1

.control
set num_threads=1
op
let fb_dc_v = v(FB)
set fb_dc = $&fb_dc_v
let tap_src = v(t21_src)
set tap_dc = $&tap_src
echo "fb_dc_v = $&fb_dc_v"
* 1 MHz is near the loop's crossover, where the pole that this capacitance makes at FB
* costs phase margin. The tree's path resistance is far below the reactance there, so the
* figure hardly moves between 100 kHz and 10 MHz.
ac lin 1 1meg 1meg
let node_z = v(FB)
let reference_z = v(LONE)
source $ROOT/benches/lib/fb_capacitance.ngs
.endc
.end
