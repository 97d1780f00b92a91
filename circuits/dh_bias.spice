* The loop closes only where the level above joins FB and S in one net, so that the stability
* bench can open it at the pins.
.subckt dh_bias VIN VSS VDDL VREF IB_EA IB_BUF IB_CMP BIAS_OK FB S

* MASTER BRANCH
* 240 kohm from two 120 kohm units, the unit shared with the comparator threshold
xrset1 S rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrset2 rs1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
* native follower, so that its gate stays below the OTA's reach at 2.9 V cold
xmf X G S VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four 1.25 uA units
xmpm XM X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmpmc X VC XM VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* START-UP
* conducts only while S is a threshold below VREF, and is off in regulation
xmsu X VREF S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
xmpt T X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmia NA VREF T T sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmib G FB T T sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlb G NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole, about 3 MHz unity gain
xcc G VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CASCODE BIAS
* VC sits 0.45 V below the mirror gate, a drop that tracks because I*R is VREF times a resistor ratio
xmpb NB X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpy Y Y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc1 Y rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrc3 rc2 VC VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xmny VC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUTS
xmpea1 EAM X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmpea2 IB_EA VC EAM VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmpbuf1 BUFM X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmpbuf2 IB_BUF VC BUFM VIN sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* one unit, 1.25 uA
xmpcmp1 CMPM X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpcmp2 IB_CMP VC CMPM VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIAS GOOD
* one unit into twelve resistor units crosses VREF at two thirds of the final current
xmpd1 DETM X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpd2 VDET VC DETM VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrd1 VDET rd1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd6 rd5 rd6 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd7 rd6 rd7 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd8 rd7 rd8 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd9 rd8 rd9 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd10 rd9 rd10 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd11 rd10 rd11 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrd12 rd11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xmpdt TD X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmda D VREF TD TD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdb VSS VDET TD TD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resistive pull-down holds D low whenever the bias is absent
xrpd1 D rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd8 rp7 rp8 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd9 rp8 rp9 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd10 rp9 rp10 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd11 rp10 rp11 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrpd12 rp11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=119.5

* LEVEL SHIFT TO VDDL
* thick-oxide first stage because D rises above VDDL
xmi1p DN D VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1n DN D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p BIAS_OK DN VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n BIAS_OK DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dh_bias
