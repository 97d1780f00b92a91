drawn core: comparator threshold with the bias, amplifier and buffer in place
.include $ROOT/circuits/dh_bias.spice

* SUPPLIES
vbat bat 0 dc {vdd}
rbat bat VIN 2
vvddl vddl_src 0 {vddl}
rvddl vddl_src VDDL 10
vref vref_src 0 dc 1.2
rref vref_src VREF 1k
vfb fb_src 0 dc 1.2
rfb fb_src FB 1k

* OUTPUT UNDER TEST
* drop 0.15 V, a slow ramp to 0.35 V and back
vout vout_src 0 pwl(0 {vdd-0.15} 0.5m {vdd-0.15} 4.5m {vdd-0.35} 8.5m {vdd-0.15})
rout vout_src VOUT 10

* DEVICES
xbias VIN 0 VDDL VREF IB_EA IB_BUF IB_CMP BIAS_OK bias_loop bias_loop dh_bias
xcore VIN VOUT 0 VDDL VREF FB GATE ISENSE IB_EA IB_BUF IB_CMP BIAS_OK DROP_HI ILIM 0 VOUT 0 VOUT dh_core
cdrop DROP_HI 0 10f
cilim ILIM 0 10f
* the sense finger carries nothing with the gate where this bench holds it
risense ISENSE VOUT 1k
cgate GATE 0 1p

.save v(VIN) v(VOUT) v(DROP_HI) v(BIAS_OK)

.control
set num_threads=1
tran 2u 8.5m
let drop = v(VIN) - v(VOUT)
let flag = v(DROP_HI)
let rise_after = vector(1) + 0.5m
let fall_after = vector(1) + 4.5m
source $ROOT/benches/lib/threshold_figures.ngs
.endc
.end
