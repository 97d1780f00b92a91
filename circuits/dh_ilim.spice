.subckt dh_ilim VIN VOUT VSS VDDL GATE ISENSE IB ILIM

* SENSE DRAIN HELD AT VOUT
* The diode carries 1/16 of the sense current, mirrored below, and the common-gate device
* is 16 times wider, so both run at one current density and the finger's drain sits at
* VOUT at any load. Each has its own well at its source, because in a short ISENSE stays
* over 1 V above VOUT. The IB/80 keeps the pair on at no load.
xmhd hold hold VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhc sensed hold ISENSE ISENSE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=17.4 as=18.56 pd=68.32 ps=68.32
xmhs hold sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmhi hold IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SENSE MIRROR, 26 TO 1
xmsd sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=104 l=1 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
xmsm excess sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* 0.6 IB sets where the clamp starts, at 47 mA, well over the 20 mA load.
xmrn refp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp refp refp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs excess refp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLAMP
* The sensed current beyond the reference is mirrored eight times into the gate. The
* buffer's sink takes 6 IB before the gate moves, so the limit sits at 26 (0.6 + 0.75) IB
* of sense current.
xmxd excess excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl GATE excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLAG
xmfl flag excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfs flag IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB/10
xmod flagb flag VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmload flagb VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; below 1 uA
xmip ILIM flagb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin ILIM flagb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
