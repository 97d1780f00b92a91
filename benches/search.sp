search: whole regulator from power-up through the adjustable-dropout search
.include $ROOT/circuits/dh_core.spice
.include $ROOT/circuits/dh_ldo.spice
.param iload=20m
.param idle=0.1m
.param release=250u
.param reference_at=50u
.param dsel=0
* its pins, and the comparator's threshold there for the code due
.include $ROOT/benches/lib/drop_target.inc
.param waveform=0

* BATTERY, LOGIC SUPPLY AND REFERENCE
vbat battery 0 pwl(0 0 100u {vdd})
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
vlogic logic_supply 0 pwl(0 0 50u {vddl})
rlogic logic_supply vddl 1
vrefsrc refsrc 0 pwl(0 0 {reference_at} 0 {reference_at+50u} 1.2)
rref refsrc vref 1k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vddl} 10u 5n 5n 15.2538u 30.5176u)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+5n} {vddl})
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

* END OF RUN
* DONE through 0.58 ms of RC stops the run about 0.41 to 0.55 ms after DONE (VDDL 1.98 to
* 1.62 V), past the final drop's window, which ends 0.3 ms after DONE. A search on a high
* battery ends near 0.7 ms, so most of a 4.2 ms run would follow it. A run without DONE
* goes on to 4.2 ms and gives no figure.
rdone_delay done done_delay 577k
cdone_delay done_delay 0 1n

* THRESHOLD, READ BY THE FIGURES
vthreshold threshold_level 0 {threshold}
rthreshold threshold_level 0 1meg

* WAVEFORM SWITCH
* waveform=1 writes search_wave.txt for the datasheet plot
vwaveform waveform_flag 0 {waveform}
rwaveform waveform_flag 0 1meg

* REGULATOR
xldo vin vout 0 vddl vref code0 code1 code2 code3 code4 bias_ok drop_hi ilim tsel0 tsel1 dh_ldo

* AMPLIFIER LOAD
* Idle until LOAD_REQ, then full current, held after DONE while it transmits.
bload_control load_control 0 v=max(v(load_req), v(done)) / {vddl}
rload_edge load_control load_edge 1k
cload_edge load_edge 0 1n
* The pass current is read in vpass, ahead of the load and the capacitor.
vpass vout load_node 0
bamplifier load_node 0 i={idle} + ({iload} - {idle}) * min(1, max(0, v(load_edge)))
cout load_node cesr 10u
resr cesr 0 10m

.control
save v(vin) v(vout) v(rst_n) v(done) v(load_req) v(drop_hi) v(bias_ok) v(vddl)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xldo.gate) v(waveform_flag) v(tsel0) v(tsel1) v(ilim) i(vpass)
+ v(done_delay)
* Every supply starts at 0 V, so the zero initial state is the real one.
stop when v(done_delay) > 1.0
tran 0.2u 4.2m 0 0.5u uic
let waveform_on = v(waveform_flag)[length(v(waveform_flag)) - 1]
if waveform_on gt 0.5
  wrdata search_wave.txt v(vin) v(vout) v(load_req) v(drop_hi) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(bias_ok) v(rst_n) v(xldo.gate)
+ v(tsel0) v(tsel1)
end
let search_threshold = @vthreshold[dc]
let pass_current = i(vpass)
source $ROOT/benches/lib/search_figures.ngs
.endc
.end
