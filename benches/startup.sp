bias start-up from a battery ramp
.tran 0.5u {ramp+300u}

* SUPPLIES
vbat bat0 0 pwl(0 0 {ramp} {vdd})
vrip bat bat0 dc 0 sin(0 0.04 20k {ramp})
rbat bat VIN 2
vvddl vddl_src 0 {vddl}
rvddl vddl_src VDDL 10
vref vref_src 0 dc 1.2
rref vref_src VREF 1k
vramp ramp_time 0 dc {ramp}

* DEVICES
xbias VIN 0 VDDL VREF ib_ea ib_buf ib_cmp BIAS_OK bias_loop bias_loop dh_bias
xea ib_ea ib_ea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp VIN VOUT 0 VDDL ib_cmp BIAS_OK DROP_HI 0 VOUT 0 VOUT dh_cmp
eout VOUT 0 VIN 0 0.9

.save v(bias_loop) v(BIAS_OK) v(ramp_time) v(VIN)

.control
set num_threads=1
run
let master = v(bias_loop)
let ramp_end = v(ramp_time)
source $ROOT/benches/lib/startup_figures.ngs
meas tran tok when v(BIAS_OK)=0.8 rise=1
meas tran master_at_ok find master at=tok
let ok_fraction = master_at_ok/final
meas tran ok_end find v(BIAS_OK) at=$&tend
let bias_ok_end_v = ok_end
echo "ok_fraction = $&ok_fraction"
echo "bias_ok_end_v = $&bias_ok_end_v"
.endc
.end
