current limiter with the gate buffer and the pass device, in dropout and into a short
* Copy d holds the buffer's input at the amplifier's low end with 20 mA drawn, as code 21
* does on a low battery, so the pass device sits in dropout with its gate at the floor.
* Copy s does the same with VOUT shorted to ground through 0.5 ohm.
.param input_low = 0.6

* LOGIC SUPPLY AND REFERENCE
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1
vref vref_source 0 1.2
rref vref_source vref 1k

* DROPOUT
vbatd batd 0 {vdd}
rbatd batd vind 2
xbiasd vind 0 vddl vref 0 ibd 0 bias_okd bias_loopd bias_loopd dh_bias
vinputd inputd_source 0 {input_low}
rinputd inputd_source inputd 100k
xbufd vind 0 inputd gated ibd dh_buf
xpassd vind gated voutd isensed dh_pass
* the sense current is read in visensed
visensed isensed isensed_limiter 0
xlimd vind voutd 0 vddl gated isensed_limiter ibd ilimd dh_ilim
iloadd voutd 0 0.02
cilimd ilimd 0 5f

* SHORT
vbats bats 0 {vdd}
rbats bats vins 2
xbiass vins 0 vddl vref 0 ibs 0 bias_oks bias_loops bias_loops dh_bias
vinputs inputs_source 0 {input_low}
rinputs inputs_source inputs 100k
xbufs vins 0 inputs gates ibs dh_buf
xpasss vins gates vouts isenses dh_pass
xlims vins vouts 0 vddl gates isenses ibs ilims dh_ilim
rshort vouts 0 0.5
cilims ilims 0 5f

.control
op
let dropout_mv = 1000 * (v(vind) - v(voutd))
let short_ma = 1000 * v(vouts) / 0.5
let dropout_flag_v = v(ilimd)
* 600 times the sense current over the load, 1 when the finger's drain sits at VOUT
let dropout_sense_share = 600 * i(visensed) / 0.02
let dropout_hold_mv = 1000 * (v(isensed) - v(voutd))
let short_flag_v = v(ilims)
echo "dropout_mv = $&dropout_mv"
echo "dropout_flag_v = $&dropout_flag_v"
echo "dropout_sense_share = $&dropout_sense_share"
echo "dropout_hold_mv = $&dropout_hold_mv"
echo "short_ma = $&short_ma"
echo "short_flag_v = $&short_flag_v"
.endc
.end
