.subckt dh_ilim VIN VOUT VSS VDDL GATE ISENSE IB ILIM

* SENSE DRAIN HELD AT VOUT
* The diode is one of the common-gate device's four 16 um fingers and carries 6/26 of the
* sense current, mirrored below, so both run at about one current density and the finger's
* drain sits within a few mV of VOUT at any load. A share of 1/16 on a 4 um diode left the
* drain 11 mV high with a 5 mV spread, where in dropout only about 12 mV lies across the
* finger. Each has its own well at its source, because in a short ISENSE stays over 1 V
* above VOUT. The IB/80 keeps the pair on at no load.
xmhd hold hold VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmhc sensed hold ISENSE ISENSE sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=17.4 as=18.56 pd=68.32 ps=68.32
xmhs hold sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmhi hold IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SENSE MIRROR, 26 TO 1
xmsd sensed sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=104 l=1 nf=26 ad=15.08 as=16.24 pd=111.54 ps=120.12
xmsm excess sensed VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* 0.6 IB sets where the clamp starts, at about 48 mA, well over the 20 mA load, and sets
* the limit high enough that 10 uF, with 20 mA drawn, charges to a 3.0 V battery about ten
* clocks after a prompt reset release (design notes, Start hold).
xmrn refp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrp refp refp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrs excess refp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLAMP
* The sensed current beyond the reference is mirrored ten times into the gate. The
* buffer's sink takes 6 IB before the gate moves, so the limit sits at about
* 26 (0.6 + 0.75) IB of sense current.
xmxd excess excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcl GATE excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FLAG
* Raised when the excess passes IB/2, so that the finger may read four times its share in
* dropout before ILIM holds a search.
xmfl flag excess VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfs flag IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; IB/2
xmod flagb flag VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmload flagb VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; below 1 uA
xmip ILIM flagb VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin ILIM flagb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
