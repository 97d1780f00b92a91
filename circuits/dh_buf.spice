.subckt dh_buf VIN VSS IN GATE IB

* BIAS
xmb IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* FOLLOWER
* Narrow enough to keep the amplifier's output pole, wide enough for 0.45 V of gate drive at light load when hot.
xmf VIN IN GATE VSS sky130_fd_pr__nfet_05v0_nvt w=60 l=1 nf=2 ad=8.7 as=17.4 pd=61 ps=122

* STANDING SINK
xms GATE IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; 1/80 of IB

* LOAD-TRACKING SINK
* The sink follows the pass current, so the follower idles at light load and its threshold
* with body effect no longer keeps the pass device on at high battery. The resistor limits the
* sense current in dropout and the gain of the local positive feedback.
xrs VIN SENSE_SOURCE VSS sky130_fd_pr__res_high_po w=0.35 l=8
xmp SENSE GATE SENSE_SOURCE VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=42 ps=84 ; about 1/250 of the pass device
xma SENSE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmt GATE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9 ps=18 ; mirror of 2

.ends
