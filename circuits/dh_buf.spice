.subckt dh_buf VIN VSS IN GATE IB

* BIAS
xmb IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmr PB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmpb PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11 ps=22

* FOLLOWER AND LIFTING DIODE
* The diode matches the follower and carries the same current from the same source node,
* so the gate sits at IN with no Vgs lost. A lone native follower stops 0.7 V under VIN
* when hot, where the pass device still conducts.
xmf VIN IN SENSE VSS sky130_fd_pr__nfet_05v0_nvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmd GATE GATE SENSE VSS sky130_fd_pr__nfet_05v0_nvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* PULL-UP AND SINK
* 4 IB into the gate and 10 IB out of SENSE. The follower's extra 2 IB keeps 10 uA of
* sink with the gate 100 mV over its floor when hot, at a cost of 20 mV of lift.
xmu GATE PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42 ps=52 ; weak inversion, saturated 0.2 V under VIN
xms SENSE IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=105 ps=126

* TURN-OFF WITHOUT BIAS
* Pulls the gate to VIN when IB is absent. At most 2.4 uA with the gate low.
xrpu VIN GATE VSS sky130_fd_pr__res_high_po w=0.35 l=2000

.ends
