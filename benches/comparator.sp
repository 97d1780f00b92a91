dropout comparator with its bias: threshold, input filter, supply current
.param ripple=0
.param dsel=0
.include $ROOT/benches/lib/drop_target.inc

* SUPPLIES
vbat bat0 0 pwl(0 {vdd} 0.7m {vdd} 0.701m {vdd+0.05} 1.0m {vdd+0.05} 1.001m {vdd})
vrip bat bat0 dc 0 sin(0 {ripple} 20k)
rbat bat VIN 2
vibias VIN vin_bias 0
vicmp VIN vin_cmp 0
vvddl vddl_src 0 {vddl}
rvddl vddl_src VDDL 10
vref vref_src 0 dc 1.2
rref vref_src VREF 1k

* OUTPUT UNDER TEST
* drop 0.6 V, step to 0.55 V, then 100 mV under the setting's threshold and a slow ramp
* to 100 mV over it and back
vout vout_src 0 pwl(0 {vdd-0.6} 0.4m {vdd-0.6} 0.401m {vdd-0.55} 1.0m {vdd-0.55} 1.3m {vdd-threshold+0.1}
+ 1.5m {vdd-threshold+0.1} 9.5m {vdd-threshold-0.1} 17.5m {vdd-threshold+0.1})
rout vout_src VOUT 10

* SETTING
* TSEL from dsel, shifted to VOUT as in the regulator
vtsel0 tsel0 0 {vddl * dsel_bit0}
vtsel1 tsel1 0 {vddl * dsel_bit1}
xshift0 VOUT VDDL 0 tsel0 sel0 selb0 dh_lvlshift
xshift1 VOUT VDDL 0 tsel1 sel1 selb1 dh_lvlshift

* DEVICES
xbias vin_bias 0 VDDL VREF ib_ea ib_buf IB_CMP BIAS_OK bias_loop bias_loop dh_bias
xcmp vin_cmp VOUT 0 VDDL IB_CMP BIAS_OK DROP_HI sel0 selb0 sel1 selb1 dh_cmp
vea ib_ea ea_diode 0
xea ea_diode ea_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbuf ib_buf buf_diode 0
xbuf buf_diode buf_diode 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdrop DROP_HI 0 10f

.save v(VIN) v(VOUT) v(DROP_HI) v(BIAS_OK) v(xcmp.a) v(xcmp.b) i(vibias) i(vicmp) i(vea) i(vbuf)

.control
set num_threads=1
tran 1u 17.5m

* FILTER
* The output steps at 0.4005 ms and the pin at 0.7005 ms, both by 50 mV.
let filtered = v(xcmp.b)
let step_start = vector(1) + 0.4005m
let step_settled = vector(1) + 0.699m
source $ROOT/benches/lib/filter_figures.ngs
let tau_us = tau_found_us
let filtered = v(xcmp.a)
let step_start = vector(1) + 0.7005m
let step_settled = vector(1) + 0.999m
source $ROOT/benches/lib/filter_figures.ngs
let tau_in_us = tau_found_us

* SUPPLY CURRENT
let ivin = i(vibias) + i(vicmp) - i(vea) - i(vbuf)
meas tran iq avg ivin from=1.3m to=1.5m
let iq_ua = iq*1e6
meas tran iea avg i(vea) from=1.3m to=1.5m
let ib_ea_ua = iea*1e6

* THRESHOLD
let drop = v(VIN) - v(VOUT)
let flag = v(DROP_HI)
let rise_after = vector(1) + 1.5m
let fall_after = vector(1) + 9.5m
source $ROOT/benches/lib/threshold_figures.ngs
echo "tau_us = $&tau_us"
echo "tau_in_us = $&tau_in_us"
echo "iq_ua = $&iq_ua"
echo "ib_ea_ua = $&ib_ea_ua"

* RIPPLE AT THE FILTERED INPUT
alterparam ripple=0.04
reset
tran 1u 0.6m
meas tran amax max v(xcmp.a) from=0.4m to=0.6m
meas tran amin min v(xcmp.a) from=0.4m to=0.6m
let ripple_mvpp = (amax - amin)*1e3
echo "ripple_mvpp = $&ripple_mvpp"

* REFERENCE ABSENT
alterparam ripple=0
reset
alter @vref[dc] = 0
tran 1u 0.3m
meas tran dhu find v(DROP_HI) at=0.3m
meas tran oku find v(BIAS_OK) at=0.3m
let drop_hi_unbiased_v = dhu
let bias_ok_unbiased_v = oku
echo "drop_hi_unbiased_v = $&drop_hi_unbiased_v"
echo "bias_ok_unbiased_v = $&bias_ok_unbiased_v"
.endc
.end
