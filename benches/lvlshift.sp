level shifter: output levels with the input at the logic supply's low end and VOUT at 2.6 V

* SUPPLIES
vhigh vhigh_src 0 dc 2.6
rhigh vhigh_src VHIGH 10
vvddl vddl_src 0 dc {vddl}
rvddl vddl_src VDDL 10

* INPUT
* The input is driven from the logic supply, through a gate's output resistance, with 5 ns edges.
va a_src 0 pwl(0 0 1u 0 1.005u {vddl} 5u {vddl} 5.005u 0)
ra a_src A 1k

* SHIFTER
xshift VHIGH VDDL 0 A Y YB dh_lvlshift

* LOADS
* Each select line drives eleven transmission gates of the tap tree, W/L 10/0.5 each side.
xloady 0 Y 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=11
xloadyb 0 YB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=11
xloadyp VHIGH Y VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 nf=11
xloadybp VHIGH YB VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 nf=11

.control
set num_threads=1
tran 5n 9u
meas tran y_high find v(Y) at=4.9u
meas tran yb_high find v(YB) at=4.9u
meas tran y_low find v(Y) at=8.9u
meas tran yb_low find v(YB) at=8.9u
meas tran rail find v(VHIGH) at=4.9u
source $ROOT/benches/lib/rail_gap.ngs
.endc
.end
