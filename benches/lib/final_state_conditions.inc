* FINAL-STATE BENCH CONDITIONS
* The code choice, the battery, logic supply, reference and code bits shared by the
* final-state benches (psrr, loop, load_step), which then run final_state.ngs.
* Expects choice_load, the current that sets the 2 ohm drop for the code choice, and
* ripple_ac, the AC magnitude of the battery ripple (1 where the ripple drives an ac
* analysis, 0 elsewhere).
* The regulator's nodes are vin, vout, vddl, vref and code0 to code4.
.include $ROOT/benches/lib/code_choice.inc
.param battery={battery_nominal}
* Both steer the operating point away from false res_xhigh_po solutions, whose failed
* Newton steps print errors that void the run. The shunts move the comparator threshold,
* which these benches do not use.
.option rshunt=1e10
.nodeset v(vout)={2.6 + 0.1*code} v(vin)={battery_nominal - 2*choice_load}

* SUPPLIES AND REFERENCE
* The battery has a 2 ohm source resistance and carries 80 mVpp of 20 kHz ripple.
vbat battery 0 {battery}
vripple battery bat_ripple dc 0 ac {ripple_ac} sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* CODE BITS FROM THE LOGIC
.include $ROOT/benches/lib/code_lines.inc
