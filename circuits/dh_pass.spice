.subckt dh_pass VIN GATE VOUT ISENSE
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

* SENSE FINGER
* One pass finger (1/600), drawn between blocks with a pass finger's neighbours. The
* limiter holds its drain at VOUT, so it reads the pass current in dropout as well.
xsense ISENSE GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=20.6 ps=20.6
* Dummy finger on the sense finger's drain side, held off with its gate on VIN. It gives the
* sense finger poly at the pass pitch on both sides in the drawn array.
xdummy ISENSE VIN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=20.6 ps=20.6
.ends
