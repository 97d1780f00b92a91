.subckt dh_ea VIN VSS VREF FB OUT IB

* BIAS
* The resistor lifts IB about 0.4 V above the diode to bias the folding cascodes.
xrb IB NB VSS sky130_fd_pr__res_high_po w=0.35 l=80
xmb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; strong inversion, 0.3 V overdrive
xmbl BP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 2.5 uA
xmd BP BP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* TAIL AND INPUT PAIR
xmt TAIL BP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=36.6 ps=45.8 ; 20 uA
* wide and short for weak inversion, 40 um2 each for about 1.5 mV sigma
xm1 F1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=23.2 pd=44 ps=88
xm2 F2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=23.2 pd=44 ps=88

* FOLDING SINKS
* Strong inversion, so their voff mismatch weighs little against the pair's gm.
xms1 F1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5 ; 20 uA
xms2 F2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* CASCODES
xmc1 OUT IB F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; short for little drain capacitance on OUT
xmc2 X1 IB F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* LOAD
* Wide mirror, so that it stays saturated with OUT 0.3 V under VIN when hot.
xml1 X1 X1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=73 ps=92
xml2 OUT X1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=73 ps=92

* LAG DOUBLET AND REST
* 0.5 Mohm sets the gain near the loop's crossover. Below about 20 kHz the 1.5 Mohm behind
* it adds 12 dB for ripple rejection and a small input error, and the capacitor shorts it
* above about 80 kHz. Both ends refer to VIN, so OUT follows the battery ripple.
xrl OUT M VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrm M REST VSS sky130_fd_pr__res_high_po w=0.35 l=1500
xcm M VIN sky130_fd_pr__cap_mim_m3_1 w=51 l=51
* The load rests at a pass-device replica's Vgs under VIN, so OUT sits where the gate
* needs to be at 20 mA and a 200 mV drop over corners. A 0.5/0.5 PMOS at 2.5 uA tracks
* that gate within 25 mV from ss, -40 C to ff, 125 C.
xmr REST REST VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrs REST NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 2.5 uA

.ends
