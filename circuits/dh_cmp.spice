.subckt dh_cmp VIN VOUT VSS VDDL IB BIAS_OK DROP_HI SEL0 SELB0 SEL1 SELB1

* BIAS DIODE
* three stacks of the sink unit take IB, so each sink carries IB/3
xmd1a IB IB nd1a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1b nd1a IB nd1b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1c nd1b IB nd1c VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1d nd1c IB nd1d VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1e nd1d IB nd1e VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1f nd1e IB nd1f VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1g nd1f IB nd1g VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1h nd1g IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2a IB IB nd2a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2b nd2a IB nd2b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2c nd2b IB nd2c VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2d nd2c IB nd2d VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2e nd2d IB nd2e VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2f nd2e IB nd2f VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2g nd2f IB nd2g VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2h nd2g IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3a IB IB nd3a VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3b nd3a IB nd3b VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3c nd3b IB nd3c VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3d nd3c IB nd3d VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3e nd3d IB nd3e VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3f nd3e IB nd3f VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3g nd3f IB nd3g VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd3h nd3g IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFT, VIN SIDE
* 5 x 120 kohm, 250 mV at IB/3
xrth1 VIN rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrth2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrth3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrth4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrth5 rt4 P VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
* 20 x 120 kohm for the 1 V shift, 840 um2
xrsa1 P ra1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa2 ra1 ra2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa3 ra2 ra3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa4 ra3 ra4 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa5 ra4 ra5 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa6 ra5 ra6 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa7 ra6 ra7 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa8 ra7 ra8 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa9 ra8 ra9 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa10 ra9 ra10 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa11 ra10 ra11 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa12 ra11 ra12 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa13 ra12 ra13 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa14 ra13 ra14 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa15 ra14 ra15 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa16 ra15 ra16 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa17 ra16 ra17 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa18 ra17 ra18 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa19 ra18 ra19 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsa20 ra19 A VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
* 8 x 20 um in series, 320 um2, for 0.7 V overdrive
xmsa1 A IB sa1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa2 sa1 IB sa2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa3 sa2 IB sa3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa4 sa3 IB sa4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa5 sa4 IB sa5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa6 sa5 IB sa6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa7 sa6 IB sa7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsa8 sa7 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 us with 3.0 Mohm, 8.3 pF of gate in inversion, in units short
* enough for the tap rule. Gate oxide in place of MIM keeps the time constant out of the
* capacitor's corner, which moves with the resistors' own.
xca1 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca2 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca3 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca4 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca5 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca6 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca7 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78
xca8 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17.6 l=20 ad=5.10 as=5.10 pd=35.78 ps=35.78

* LEVEL SHIFT, VOUT SIDE
* n of the 21 units stay in series, for a threshold of 50 mV (25 - n): 20 at TSEL 00,
* 21 at 01, 19 at 10 and 18 at 11.
xrsb1 VOUT rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb3 rb2 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb4 rb3 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb6 rb5 rb6 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb7 rb6 rb7 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb8 rb7 rb8 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb9 rb8 rb9 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb10 rb9 rb10 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb11 rb10 rb11 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb12 rb11 rb12 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb13 rb12 rb13 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb14 rb13 rb14 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb15 rb14 rb15 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb16 rb15 rb16 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb17 rb16 rb17 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb18 rb17 rb18 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb19 rb18 rb19 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb20 rb19 rb20 VSS sky130_fd_pr__res_high_po w=0.35 l=119.5
xrsb21 rb20 B VSS sky130_fd_pr__res_high_po w=0.35 l=119.5

* SETTING SWITCHES
* SEL and SELB are TSEL shifted to VOUT. Units 1 and 2 are shorted at TSEL 1x, unit 3
* where both bits are equal, through two switches in series. The switched units sit at
* the top of the string, because at its foot a switch has only 1.4 V of gate drive at a
* 2.4 V output, less its body effect, and was near off at ss, -40 C.
* W/L 20/0.5: about 400 ohm on with 2.6 V of gate drive at every corner (op of one device
* at tt, ss -40 C and ff 125 C), so two in series leave 0.7 % of a 120 kohm unit, 0.3 mV of
* threshold. Off, with 100 mV across it at ff, 125 C, one leaks 63 pA, 0.015 % of the
* string's 0.42 uA.
xmsw2 VOUT SELB1 rb2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswh1 rb2 SELB1 swh VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswh0 swh SELB0 rb3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswl1 rb2 SEL1 swl VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmswl0 swl SEL0 rb3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SINK AND FILTER, VOUT SIDE
xmsb1 B IB sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb2 sb1 IB sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb3 sb2 IB sb3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb4 sb3 IB sb4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb5 sb4 IB sb5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb6 sb5 IB sb6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb7 sb6 IB sb7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb8 sb7 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 25 us with 2.4 Mohm, 10.4 pF of gate
xcb1 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb2 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb3 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb4 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb5 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb6 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb7 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78
xcb8 VSS B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=22.1 l=20 ad=6.41 as=6.41 pd=44.78 ps=44.78

* INPUT STAGE
* 100 um2 pair for about 1 mV offset
xm1 N1 A TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 O1 B TL VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmt1 TL IB tl1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmt2 tl1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
* long loads keep their share of the offset small
xmp1 N1 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 O1 N1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SECOND STAGE
xmp3 O2 O1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmn3a O2 IB n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn3b n3 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT
* either pull-down holds DROP_HI low, the second one while the bias is not good
xmod DROP_HI O2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmog DROP_HI BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp BN BIAS_OK VDDL VDDL sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn BN BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak VDDL load, below 1 uA
xmload DROP_HI VSS VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends dh_cmp
