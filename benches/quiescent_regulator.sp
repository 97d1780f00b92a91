quiescent regulator: supply current of the regulator at its final code with no load
.include $ROOT/circuits/dh_ldo.spice
.param code=SEARCH_CODE
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16)}
.param tap={2.6 + 0.1*code}

* OPERATING POINT
* Steers the operating point away from the false res_xhigh_po solutions, whose failed
* Newton steps print errors that void the run. With VOUT and VIN alone the gmin stepping
* printed such an error at code 7. No shunts or extra gmin, since their current would be
* counted.
.nodeset v(vout)={tap} v(vin)={vdd} v(xldo.fb)=1.2 v(xldo.gate)={vdd - 0.7}
.nodeset v(xldo.t0)={1.2*tap/2.6} v(xldo.t1)={1.2*tap/2.7} v(xldo.t2)={1.2*tap/2.8} v(xldo.t3)={1.2*tap/2.9} v(xldo.t4)={1.2*tap/3.0} v(xldo.t5)={1.2*tap/3.1}
+ v(xldo.t6)={1.2*tap/3.2} v(xldo.t7)={1.2*tap/3.3} v(xldo.t8)={1.2*tap/3.4} v(xldo.t9)={1.2*tap/3.5} v(xldo.t10)={1.2*tap/3.6} v(xldo.t11)={1.2*tap/3.7}
+ v(xldo.t12)={1.2*tap/3.8} v(xldo.t13)={1.2*tap/3.9} v(xldo.t14)={1.2*tap/4.0} v(xldo.t15)={1.2*tap/4.1} v(xldo.t16)={1.2*tap/4.2} v(xldo.t17)={1.2*tap/4.3}
+ v(xldo.t18)={1.2*tap/4.4} v(xldo.t19)={1.2*tap/4.5} v(xldo.t20)={1.2*tap/4.6} v(xldo.t21)={1.2*tap/4.7}
* The joints of the top string (VOUT to T0, eight equal units) and the bottom string (T21
* to VSS, four), which the extracted ladder names as the schematic does. Without them the
* gmin stepping printed such an error in the top string once the limiter's reference was
* raised to 0.6 IB.
.param top_unit={(tap - 1.2*tap/2.6)/8}
.param bottom_unit={1.2*tap/4.7/4}
.nodeset v(xldo.xladder.top1)={tap - 1*top_unit} v(xldo.xladder.top2)={tap - 2*top_unit} v(xldo.xladder.top3)={tap - 3*top_unit}
+ v(xldo.xladder.top4)={tap - 4*top_unit} v(xldo.xladder.top5)={tap - 5*top_unit} v(xldo.xladder.top6)={tap - 6*top_unit}
+ v(xldo.xladder.top7)={tap - 7*top_unit}
.nodeset v(xldo.xladder.bottom1)={3*bottom_unit} v(xldo.xladder.bottom2)={2*bottom_unit} v(xldo.xladder.bottom3)={bottom_unit}
.nodeset v(xldo.s0)={bit0*tap} v(xldo.s1)={bit1*tap} v(xldo.s2)={bit2*tap} v(xldo.s3)={bit3*tap} v(xldo.s4)={bit4*tap}
+ v(xldo.sb0)={(1-bit0)*tap} v(xldo.sb1)={(1-bit1)*tap} v(xldo.sb2)={(1-bit2)*tap} v(xldo.sb3)={(1-bit3)*tap} v(xldo.sb4)={(1-bit4)*tap}

* SUPPLIES AND REFERENCE
* The battery has a 2 ohm source resistance and carries 80 mVpp of 20 kHz ripple.
vbat battery 0 {vdd}
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* CODE BITS FROM THE LOGIC
.include $ROOT/benches/lib/code_lines.inc

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim 0 0 dh_ldo
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f

* OUTPUT CAPACITOR, NO LOAD
cout vout cesr 1u
resr cesr 0 10m

.csparam tap_due={tap}
* A waveform setting of 1 (signoff sim --at waveform=1) writes regulator_wave.txt
.csparam waveform_on=WAVEFORM

.control
save v(battery) v(vin) v(vout) v(drop_hi) v(bias_ok) i(vbat) i(vlogic)
tran 0.5u 1m
if waveform_on gt 0.5
  wrdata regulator_wave.txt v(battery) v(vin) v(vout) v(drop_hi) v(bias_ok) i(vbat) i(vlogic)
end
source $ROOT/benches/lib/regulator_supply.ngs
.endc
.end
