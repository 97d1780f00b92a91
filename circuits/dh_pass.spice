.subckt dh_pass VIN GATE VOUT
* 12 mm in twelve 1 mm blocks, so that a 200 mV drop at 20 mA leaves the device near
* saturation when hot and the gate need not move far beyond the battery ripple
xm0 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm2 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm3 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm4 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm5 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm6 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm7 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm8 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm9 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm10 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030
xm11 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=1030 ps=1030

* WIRE LOADS
cw1 GATE VIN 20f
.ends
