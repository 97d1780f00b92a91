gate buffer driving the pass device
* Copy l holds IN at the amplifier's low end with 20 mA drawn at the ripple trough, copy h
* holds IN 150 mV under VIN with 0.1 mA drawn at the ripple crest.
* Copies dl and dh hold the gate with a source at the pins of copies l and h, to give the
* current the buffer can drive each way at each end. Copies rl and rh step IN from an end
* to the middle of its swing and give the time the gate takes to come back. Copy u has no
* reference, so its bias is off and the amplifier's load holds IN at VIN.
.param input_low = 0.6
.param pin_low = {vdd - 0.08}
.param pin_high = {vdd + 0.04}
.param middle_low = {(input_low + pin_low - 0.15)/2}
.param middle_high = {(input_low + pin_high - 0.15)/2}
.param step_at = 5u

* LOGIC SUPPLY AND REFERENCE
* Each copy has its own bias block. IB_EA and IB_CMP go to ground, where they source
* their currents as the amplifier and comparator would take them.
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vref vref_source 0 1.2
rref vref_source vref 1k

* LOW END
vbatl batl 0 {vdd - 0.04}
rbatl batl vinl 2
xbiasl vinl 0 vddl vref 0 ibl 0 bias_okl bias_loopl bias_loopl dh_bias
vinlow inls 0 {input_low}
rinl inls inl 100k
xbufl vinl 0 inl gatel ibl dh_buf
xpassl vinl gatel voutl voutl dh_pass
iloadl voutl 0 0.02

* HIGH END
vbath bath 0 {vdd + 0.04}
rbath bath vinh 2
xbiash vinh 0 vddl vref 0 ibh 0 bias_okh bias_looph bias_looph dh_bias
vinhigh vinh inhs 0.15
rinh inhs inh 100k
xbufh vinh 0 inh gateh ibh dh_buf
xpassh vinh gateh vouth vouth dh_pass
iloadh vouth 0 1e-4

* DRIVE AT THE LOW END
vbatdl batdl 0 {pin_low}
rbatdl batdl vindl 2
xbiasdl vindl 0 vddl vref 0 ibdl 0 bias_okdl bias_loopdl bias_loopdl dh_bias
vindrivel indls 0 {input_low}
rindl indls indl 100k
xbufdl vindl 0 indl gatedl ibdl dh_buf
vgatedl gatedl 0 1

* DRIVE AT THE HIGH END
vbatdh batdh 0 {pin_high}
rbatdh batdh vindh 2
xbiasdh vindh 0 vddl vref 0 ibdh 0 bias_okdh bias_loopdh bias_loopdh dh_bias
vindriveh vindh indhs 0.15
rindh indhs indh 100k
xbufdh vindh 0 indh gatedh ibdh dh_buf
vgatedh gatedh 0 1

* RETURN FROM THE LOW END
* The pass device has no drop, so the gate carries all of its channel capacitance.
vbatrl batrl 0 {pin_low}
rbatrl batrl vinrl 2
xbiasrl vinrl 0 vddl vref 0 ibrl 0 bias_okrl bias_looprl bias_looprl dh_bias
vinreturnl inrls 0 pwl(0 {input_low} {step_at} {input_low} {step_at + 10n} {middle_low})
rinrl inrls inrl 100k
xbufrl vinrl 0 inrl gaterl ibrl dh_buf
xpassrl vinrl gaterl vinrl vinrl dh_pass
cwirerl gaterl 0 200f

* RETURN FROM THE HIGH END
vbatrh batrh 0 {pin_high}
rbatrh batrh vinrh 2
xbiasrh vinrh 0 vddl vref 0 ibrh 0 bias_okrh bias_looprh bias_looprh dh_bias
vinreturnh vinrh inrhs pwl(0 0.15 {step_at} 0.15 {step_at + 10n} {pin_high - middle_high})
rinrh inrhs inrh 100k
xbufrh vinrh 0 inrh gaterh ibrh dh_buf
xpassrh vinrh gaterh vinrh vinrh dh_pass
cwirerh gaterh 0 200f
* WITHOUT BIAS
vbatu batu 0 {vdd + 0.04}
rbatu batu vinu 2
vref_off vref_off 0 0
xbiasu vinu 0 vddl vref_off 0 ibu 0 bias_oku bias_loopu bias_loopu dh_bias
xloadu vinu inu 0 sky130_fd_pr__res_high_po w=0.35 l=1000
xbufu vinu 0 inu gateu ibu dh_buf
xpassu vinu gateu voutu voutu dh_pass
rloadu voutu 0 10k

vstep_time step_node 0 {step_at}
rstep_time step_node 0 1meg

.control
op
let gate_low_v = v(gatel)
let dropout_mv = 1000*(v(vinl) - v(voutl))
let gate_high_v = v(gateh)
let gate_headroom_v = v(vinh) - v(gateh)
echo "gate_low_v = $&gate_low_v"
echo "dropout_mv = $&dropout_mv"
echo "gate_high_v = $&gate_high_v"
echo "gate_headroom_v = $&gate_headroom_v"
let gate_unbiased_headroom_v = v(vinu) - v(gateu)
echo "gate_unbiased_headroom_v = $&gate_unbiased_headroom_v"

* DRIVE
* Toward an end, IN is at that end and the gate is held 100 mV short of where it rests.
* Away from an end, IN is in the middle of its swing and the gate is held where it rests.
* Every op starts a new plot, so the levels are carried over as variables.
let hold_low = gate_low_v + 0.1
let hold_high = gate_high_v - 0.1
let middle_low = (v(inls) + v(vindl) - 0.15) / 2
let middle_high_offset = v(vindh) - (v(inls) + v(vindh) - 0.15) / 2
set rest_low = $&gate_low_v
set rest_high = $&gate_high_v
set middle_low = $&middle_low
set middle_high_offset = $&middle_high_offset
alter vgatedl dc = $&hold_low
alter vgatedh dc = $&hold_high
op
let sink_low_ua = -1e6 * i(vgatedl)
let source_high_ua = 1e6 * i(vgatedh)
echo "sink_low_ua = $&sink_low_ua"
echo "source_high_ua = $&source_high_ua"
alter vindrivel dc = $middle_low
alter vindriveh dc = $middle_high_offset
alter vgatedl dc = $rest_low
alter vgatedh dc = $rest_high
op
let source_low_ua = 1e6 * i(vgatedl)
let sink_high_ua = -1e6 * i(vgatedh)
echo "source_low_ua = $&source_low_ua"
echo "sink_high_ua = $&sink_high_ua"

* RETURN
save v(gaterl) v(gaterh) v(step_node)
tran 5n 25u 0 20n
let step_time = v(step_node)
let gate_wave = v(gaterl)
source $ROOT/benches/lib/return_figures.ngs
let return_low_us = return_found_us
let gate_wave = v(gaterh)
source $ROOT/benches/lib/return_figures.ngs
let return_high_us = return_found_us
echo "return_low_us = $&return_low_us"
echo "return_high_us = $&return_high_us"
.endc
.end
