bias reference loop: phase margin by double injection at the OTA input

* SUPPLIES
vbat bat 0 dc {vdd}
rbat bat VIN 2
vvddl vddl_src 0 {vddl}
rvddl vddl_src VDDL 10
vref vref_src 0 dc 1.2
rref vref_src VREF 1k

.include $ROOT/circuits/dh_bias.spice

* LOOP CUT BETWEEN S AND THE OTA INPUT
xbias VIN 0 VDDL VREF ib_ea ib_buf ib_cmp BIAS_OK loop_b loop_a dh_bias
vprobe loop_b loop_a dc 0 ac 0
iprobe 0 loop_b dc 0 ac 0

* LOADS
xea ib_ea ib_ea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp VIN VOUT 0 VDDL ib_cmp BIAS_OK DROP_HI 0 VOUT 0 VOUT dh_cmp
vout VOUT 0 dc {vdd-0.3}

.control
op
source $ROOT/benches/lib/loop_gain.ngs
.endc
.end
