* CONTROL LOGIC AND ITS PINS
* Clock, reset and the drop-target pins driven through real source impedances, and the
* logic in Icarus through d_cosim, shared by the whole-circuit decks. Expects release,
* dsel_bit0 and dsel_bit1 (drop_target.inc) and the nodes bias_ok, drop_hi and ilim; gives
* code0 to code4, load_req, done, tsel0 and tsel1.

* CLOCK AND RESET
* The clock stops low from clock_stop_at for clock_stop_length, and RST_N falls for
* reset_pulse_length at reset_pulse_at. Both times default past the end of the run.
.param clock_stop_at=1
.param clock_stop_length=1m
.param reset_pulse_at=1
.param reset_pulse_length=10u
vclock clock_free 0 pulse(0 {vddl} 10u 5n 5n 15.2538u 30.5176u)
vclock_gate clock_gate 0 pwl(0 1 {clock_stop_at} 1 {clock_stop_at+5n} 0
+ {clock_stop_at+clock_stop_length} 0 {clock_stop_at+clock_stop_length+5n} 1)
bclock clock_source 0 v=v(clock_free) * v(clock_gate)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vddl} {reset_pulse_at} {vddl}
+ {reset_pulse_at+5n} 0 {reset_pulse_at+reset_pulse_length} 0 {reset_pulse_at+reset_pulse_length+5n} {vddl})
rreset reset_source rst_n 1k
cclk clk 0 5f
crst_n rst_n 0 5f

* CONTROL LOGIC
* Drop target pins at the setting dsel (0 to 3)
vdsel1 dsel1_source 0 {vddl * dsel_bit1}
vdsel0 dsel0_source 0 {vddl * dsel_bit0}
rdsel1 dsel1_source dsel1 1k
rdsel0 dsel0_source dsel0 1k
cdsel1 dsel1 0 5f
cdsel0 dsel0 0 5f
* d_cosim takes each vector most significant bit first
aanalog_in [dsel1 dsel0 ilim bias_ok drop_hi rst_n clk] [dsel1_d dsel0_d ilim_d bias_ok_d drop_hi_d rst_n_d clk_d] logic_in
acontrol [dsel1_d dsel0_d ilim_d bias_ok_d drop_hi_d rst_n_d clk_d]
+ [tsel1_d tsel0_d done_d load_req_d code4_d code3_d code2_d code1_d code0_d] control
adigital_out [tsel1_d tsel0_d done_d load_req_d code4_d code3_d code2_d code1_d code0_d]
+ [tsel1_q tsel0_q done_q load_req_q code4_q code3_q code2_q code1_q code0_q] logic_out
* One threshold at half of VDDL. With an unknown band between two thresholds, Icarus
* takes 0 to x and x to 1 as two rising edges and the logic runs at twice its clock.
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
.model logic_out dac_bridge(out_low=0 out_high={vddl} t_rise=20n t_fall=20n)
* A 100 ns output delay lets the analog side reject a step without the Icarus side having
* passed it, which Icarus refuses as a time reversal.
.model control d_cosim(delay=100n simulation="ivlng" sim_args=["$ROOT/build/logic/dh_ctrl_cosim.vvp"])
rcode0 code0_q code0 1k
rcode1 code1_q code1 1k
rcode2 code2_q code2 1k
rcode3 code3_q code3 1k
rcode4 code4_q code4 1k
rload_req load_req_q load_req 1k
rdone done_q done 1k
cload_req load_req 0 50f
cdone done 0 50f
rtsel0 tsel0_q tsel0 1k
rtsel1 tsel1_q tsel1 1k
ctsel0 tsel0 0 50f
ctsel1 tsel1 0 50f
cilim ilim 0 50f
