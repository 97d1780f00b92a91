quiescent: supply current after the search with no load, logic as kit cells
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.include $ROOT/circuits/dh_ctrl_cells.spice
.param iload=20m
.param release=250u

* BATTERY, LOGIC SUPPLY AND REFERENCE
vbat battery 0 pwl(0 0 100u {vdd})
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 pwl(0 0 50u {vddl})
rlogic logic_supply vddl 1
vrefsrc refsrc 0 pwl(0 0 50u 0 100u 1.2)
rref refsrc vref 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vddl} 10u 5n 5n 15.2538u 30.5176u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vddl})
rreset reset_source rst_n 1k

* CONTROL LOGIC
* The code lines reach the level shifters through 1 kohm, as in the search bench. Wired
* directly, the solver settled on a false state at power-up with VOUT above VIN.
xlogic clk rst_n drop_hi bias_ok logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 load_req done
+ vddl 0 dh_ctrl_cells
rcode0 logic_code0 code0 1k
rcode1 logic_code1 code1 1k
rcode2 logic_code2 code2 1k
rcode3 logic_code3 code3 1k
rcode4 logic_code4 code4 1k

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi dh_ldo

* AMPLIFIER LOAD
* Full current while LOAD_REQ is high. The amplifier then ramps its current down over
* about 100 us, so VOUT does not coast above its target on the 1 uF.
bload_control load_control 0 v=v(load_req) / {vddl}
rload_edge load_control load_edge 100k
cload_edge load_edge 0 1n
bamplifier vout 0 i={iload} * min(1, max(0, v(load_edge)))
cout vout cesr 1u
resr cesr 0 10m

* res_xhigh_po settled on a false state with negative taps during power-up. A gmin of
* 0.1 nS keeps the ladder on its true solution. It adds 0.1 nA for each volt across each
* junction to the measured current.
.option gmin=1e-10

* The kit's cell netlists carry no diffusion geometry, so a latch node holds about 1 fC. With
* the default chgtol of 10 fC and 0.5 us steps, the truncation check accepted steps in which a
* flip-flop changed state while its clock was steady, and the count moved with the clock edge
* and the integration method. A chgtol of 0.1 fC and 0.1 us steps give the RTL's count with
* these 5 ns edges, and the sequence check below stops a run that miscounts.
.option chgtol=1e-16
* With the extracted core the run did not end within 60 minutes, where the schematic core
* took about 30. KLU in place of the default solver runs it about 1.4 times as fast, but
* alone it stopped with "timestep too small" at a floating node of the tap tree at the
* first code step (0.864 ms). 1 pS from every node to ground carried it through until the
* comparator's filter moved onto gate capacitors, when the same stop came back at the body
* node of a tap-tree switch. 10 pS carries it through again. It adds 10 pA for each volt on
* each node, a tenth of what the gmin above adds at a junction.
.option klu rshunt=1e11

.control
save v(vout) v(rst_n) v(done) v(vddl) i(vbat) i(vlogic) v(clk) v(load_req)
* DONE came at 2.85 ms at tt, so the window ends near 4.15 ms
tran 0.2u 4.5m 0 0.1u uic
source $ROOT/benches/lib/supply_figures.ngs

source $ROOT/benches/lib/sequence_check.ngs
.endc
.end
