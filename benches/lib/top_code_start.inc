* WHOLE REGULATOR SETTLED AT THE TOP CODE
* The regulator with its logic from power-up, shared by the short and battery-step decks.
* A 200 mV target (DSEL 01) ends the search at code 21 at its first decision on a 5.0 V
* battery, where 250 mV sits within the ripple of the 260 mV drop. Expects the battery
* source on node battery and cout. The pass current is read in vpass, ahead of the load
* and the capacitor, on load_node.
.param iload=20m
.param idle=0.1m
.param release=250u
.param dsel=1
.include $ROOT/benches/lib/drop_target.inc

* RIPPLE, LOGIC SUPPLY AND REFERENCE
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 pwl(0 0 50u {vddl})
rlogic logic_supply vddl 1
vrefsrc refsrc 0 pwl(0 0 50u 0 100u 1.2)
rref refsrc vref 1k

* CONTROL LOGIC
.include $ROOT/benches/lib/control_logic.inc

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim tsel0 tsel1 dh_ldo

* OUTPUT
vpass vout load_node 0
bload_control load_control 0 v=max(v(load_req), v(done)) / {vddl}
rload_edge load_control load_edge 1k
cload_edge load_edge 0 1n
bamplifier load_node 0 i={idle} + ({iload} - {idle}) * min(1, max(0, v(load_edge)))
cout load_node cesr {cout}
resr cesr 0 10m
