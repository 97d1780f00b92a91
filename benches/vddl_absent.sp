VDDL absent: the regulator on a live battery with its logic supply held at 0 V
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param cout=10u
.param idle=0.1m
.param run_length=2m

* BATTERY AND REFERENCE
vbat battery 0 pwl(0 0 100u {vdd})
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vrefsrc refsrc 0 pwl(0 0 50u 0 100u 1.2)
rref refsrc vref 1k

* ABSENT LOGIC SUPPLY
* The 1.8 V supply is off and held at 0 V through 1 kohm, so that any current that the
* macro pushes into it shows as a voltage. The unpowered logic's outputs sit at 0 V.
vlogic logic_supply 0 0
rlogic logic_supply vddl 1k
rcode0 vddl code0 1k
rcode1 vddl code1 1k
rcode2 vddl code2 1k
rcode3 vddl code3 1k
rcode4 vddl code4 1k
rtsel0 vddl tsel0 1k
rtsel1 vddl tsel1 1k
cbias_ok bias_ok 0 50f
cdrop_hi drop_hi 0 50f
cilim ilim 0 50f

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim tsel0 tsel1 dh_ldo

* OUTPUT
* LOAD_REQ never rises, so the amplifier stays idle.
bamplifier vout 0 i={idle}
cout vout cesr {cout}
resr cesr 0 10m

.csparam run_stop={run_length}

.control
save v(vin) v(vout) v(vddl) v(xldo.gate) v(xldo.s0) v(xldo.s4) v(xldo.sb0) v(xldo.sb4)
tran 0.2u $&run_stop 0 0.5u uic
source $ROOT/benches/lib/settled_tap.ngs
.endc
.end
