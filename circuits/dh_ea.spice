.subckt dh_ea VIN VSS VREF FB OUT IB

* BIAS
* The resistor lifts IB about 0.3 V above the diode to bias the folding cascodes.
xrb IB NB VSS sky130_fd_pr__res_high_po w=0.35 l=60
xmb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmbl BP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 2.5 uA
xmd BP BP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* TAIL AND INPUT PAIR
xmt TAIL BP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=4.64 pd=12 ps=24 ; 10 uA
* wide and short for weak inversion, 40 um2 each for about 1.5 mV sigma
xm1 F1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=23.2 pd=44 ps=88
xm2 F2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=23.2 pd=44 ps=88

* FOLDING SINKS
xms1 F1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21 ps=42 ; 10 uA
xms2 F2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21 ps=42

* CASCODES
xmc1 OUT IB F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; short for little drain capacitance on OUT
xmc2 X1 IB F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* LOAD
* Wide mirror, so that it stays saturated with OUT 0.3 V under VIN when hot.
xml1 X1 X1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=9.28 pd=36 ps=72
xml2 OUT X1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=4 ad=4.64 as=9.28 pd=36 ps=72
* About 1 Mohm to VIN sets the gain and makes OUT follow the battery ripple. A higher value
* gave 39.7 dB at tt and 37 degrees of phase margin at ss, -40 C, 20 mA, 1 uF.
xrl VIN OUT VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* IB/4 through the load rests OUT 1.25 V under VIN, near where the gate sits at 20 mA, so
* the loop needs no standing error at FB to hold the gate there.
xmo OUT NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.6 ps=5.6

.ends
