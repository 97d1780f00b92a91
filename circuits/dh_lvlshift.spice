.subckt dh_lvlshift VHIGH VDDL VSS A Y YB

* INPUT INVERTER, 1.8 V
xpi ab A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CROSS-COUPLED LATCH
* pull-downs see 1.62 V gates at ss, -40 C, so they are 16 times wider than the long pull-ups
xnd YB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnu Y ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd YB Y VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu Y YB VHIGH VHIGH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-UP KEEPER
* Without VDDL neither pull-down acts, and both outputs rise with VOUT to about half of it,
* which opens the tap tree and lets FB float up to VREF with VOUT near 1.2 V. A native
* device, on at half a volt, pulls YB down as Y rises, so the shifter powers up with Y high.
* It leaks about 1 nA at 27 C with Y low.
xnk YB Y VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
