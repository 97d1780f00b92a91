quiescent logic: the control logic as kit cells, driven through the search to DONE
.include $ROOT/circuits/dh_ctrl_cells.spice
.param code=SEARCH_CODE
.param period=30.5176u
.param first_edge=20u

* SEARCH AT SIXTEEN TIMES THE CLOCK
* The cells run the search's sequence on a clock of 1.91 us, sixteen times the real one, so
* the run is 0.4 ms rather than 3 ms long, and the current is measured after DONE on the
* real 32.768 kHz clock, which takes over in a low phase of both clocks, 2.75 search clocks
* after the edge that raises DONE. The cells' own delays are a few nanoseconds, and the
* sequence check below stops a run that miscounts. The run's time goes mostly into the
* clock edges, where the cells switch in steps of a few picoseconds, so the faster search
* clock saved far less than the run's length (see the design notes).
.param search_period={period/16}
.param release={first_edge + search_period/3}
* The code reaches code on clock 11 + 5 (21 - code) after release, and DONE rises one step
* later. DROP_HI rises a quarter clock after the second rising edge of the step at the
* chosen code, where the comparator's filtered drop would cross its threshold.
.param drop_at={first_edge + (11 + 5*(21 - code) + 2.25) * search_period}
.param done_edge={first_edge + (11 + 5*(21 - code + 1)) * search_period}
.param real_clock_from={done_edge + 2.75 * search_period}
.param run_stop={real_clock_from + 6.5 * period}

* LOGIC SUPPLY
vlogic logic_supply 0 pwl(0 0 10u {vddl})
rlogic logic_supply vddl 1

* CLOCK, RESET AND INPUTS
vsearch_clock search_clock 0 pulse(0 {vddl} {first_edge} 1n 1n {search_period/2 - 1n} {search_period})
vreal_clock real_clock 0 pulse(0 {vddl} {real_clock_from + period/4} 1n 1n 15.2578u {period})
bclock clock_source 0 v = time < {real_clock_from} ? v(search_clock) : v(real_clock)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vddl})
rreset reset_source rst_n 1k
vbias_ok bias_ok_source 0 pwl(0 0 10u {vddl})
rbias_ok bias_ok_source bias_ok 1k
vdrop drop_source 0 pwl(0 0 {drop_at} 0 {drop_at+100n} {vddl})
rdrop drop_source drop_hi 1k
vilim ilim_source 0 0
rilim ilim_source ilim 1k
vdsel0 dsel0_source 0 0
rdsel0 dsel0_source dsel0 1k
vdsel1 dsel1_source 0 0
rdsel1 dsel1_source dsel1 1k
cclk clk 0 5f
crst_n rst_n 0 5f
cbias_ok bias_ok 0 5f
cdrop_hi drop_hi 0 5f
cilim ilim 0 5f
cdsel0 dsel0 0 5f
cdsel1 dsel1 0 5f

* CONTROL LOGIC
xlogic clk rst_n drop_hi bias_ok ilim dsel0 dsel1 code0 code1 code2 code3 code4 load_req
+ done tsel0 tsel1 vddl 0 dh_ctrl_cells
cload_req load_req 0 50f
cdone done 0 50f

* LEVEL SHIFTER LOADS
* Each code line drives a level shifter through 1 kohm, as in the regulator, and each TSEL
* line is loaded the same way for the comparator's shifters. Here each shifter is its
* input's gate capacitance, about 15 fF (a 1.8 V inverter of 1 and 0.5 um and the 8 by
* 0.5 um thick-oxide pull-down), since after DONE the lines are still and the shifters'
* own current is counted in the regulator deck. The shifters themselves cost a fifth of
* the run's time and moved the logic's current by under 0.01 nA.
rcode0 code0 shift0 1k
rcode1 code1 shift1 1k
rcode2 code2 shift2 1k
rcode3 code3 shift3 1k
rcode4 code4 shift4 1k
cshift0 shift0 0 15f
cshift1 shift1 0 15f
cshift2 shift2 0 15f
cshift3 shift3 0 15f
cshift4 shift4 0 15f
rtsel0 tsel0 tsel_shift0 1k
rtsel1 tsel1 tsel_shift1 1k
ctsel_shift0 tsel_shift0 0 15f
ctsel_shift1 tsel_shift1 0 15f

* The kit's cell netlists carry no diffusion geometry, so a latch node holds about 1 fC.
* With the default chgtol of 10 fC the truncation check accepted steps in which a
* flip-flop changed state while its clock was steady. A chgtol of 0.1 fC and steps of at
* most 0.1 us give the RTL's count, and the sequence check below stops a run that miscounts.
.option chgtol=1e-16 klu
.csparam code_due={code}
.csparam clock_period={search_period}
.csparam real_clock_from={real_clock_from}
.csparam run_stop={run_stop}
* A waveform setting of 1 (signoff sim --at waveform=1) writes logic_wave.txt
.csparam waveform_on=WAVEFORM

.control
save v(vddl) v(clk) v(rst_n) v(drop_hi) v(load_req) v(done) i(vlogic)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
* Every supply starts at 0 V, so the zero initial state is the real one.
tran 0.2u $&run_stop 0 0.1u uic
if waveform_on gt 0.5
  wrdata logic_wave.txt v(clk) v(rst_n) v(drop_hi) v(load_req) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) i(vlogic)
end
source $ROOT/benches/lib/logic_supply.ngs
source $ROOT/benches/lib/sequence_check.ngs
.endc
.end
