error amplifier driving the gate buffer and the pass device
* Each copy has its own battery. Copy g sets the gain and the ripple share at {vdd}, copy l
* the low end of the swing at the ripple trough and 20 mA, copy h the high end at the crest.

* LOGIC SUPPLY
* Each copy has its own bias block. IB_CMP goes to ground, where it sources its current as
* the comparator would take it.
vlogic logic_supply 0 {vddl}
rlogic logic_supply vddl 1

* GAIN AND RIPPLE SHARE
vbatg batg 0 dc {vdd} ac 0
rbatg batg ving 2
vrefg vrefsg 0 1.2
rrefg vrefsg vrefg 1k
xbiasg ving 0 vddl vrefg ibag ibbg 0 bias_okg bias_loopg bias_loopg dh_bias
vfbg fbsg 0 dc 1.2 ac 0
rfbg fbsg fbg 100k
xeag ving 0 vrefg fbg outg ibag dh_ea
xbufg ving 0 outg gateg ibbg dh_buf
xpassg ving gateg voutg voutg dh_pass
rloadg voutg 0 {(vdd - 0.24)/0.02}

* LOW END
vbatl batl 0 {vdd - 0.04}
rbatl batl vinl 2
vrefl vrefsl 0 1.2
rrefl vrefsl vrefl 1k
xbiasl vinl 0 vddl vrefl ibal ibbl 0 bias_okl bias_loopl bias_loopl dh_bias
vfbl fbsl 0 1.0
rfbl fbsl fbl 100k
xeal vinl 0 vrefl fbl outl ibal dh_ea
xbufl vinl 0 outl gatel ibbl dh_buf
xpassl vinl gatel voutl voutl dh_pass
iloadl voutl 0 0.02

* HIGH END
vbath bath 0 {vdd + 0.04}
rbath bath vinh 2
vrefh vrefsh 0 1.2
rrefh vrefsh vrefh 1k
xbiash vinh 0 vddl vrefh ibah ibbh 0 bias_okh bias_looph bias_looph dh_bias
vfbh fbsh 0 1.4
rfbh fbsh fbh 100k
xeah vinh 0 vrefh fbh outh ibah dh_ea
xbufh vinh 0 outh gateh ibbh dh_buf
xpassh vinh gateh vouth vouth dh_pass
iloadh vouth 0 1e-4

.control
* the feedback voltage that leaves a 0.2 V drop, found by single operating points
let fb_low = 1.15
let fb_high = 1.25
let drop_target = 0.2
source $ROOT/benches/lib/drop_point.ngs
source $ROOT/benches/lib/offset_figures.ngs
let out_low_v = v(outl)
let out_high_v = v(outh)
let out_headroom_v = v(vinh) - v(outh)
let drop_mv = 1000*(v(ving) - v(voutg))
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "out_headroom_v = $&out_headroom_v"
echo "drop_mv = $&drop_mv"

alter @vfbg[acmag] = 1
ac lin 1 100 100
let gain_low_db = db(v(outg)/v(fbg))
echo "gain_low_db = $&gain_low_db"
ac lin 1 400k 400k
let gain_db = db(v(outg)/v(fbg))
echo "gain_db = $&gain_db"

alter @vfbg[acmag] = 0
alter @vbatg[acmag] = 1
ac lin 1 20k 20k
let ripple_share = mag(v(gateg)/v(ving))
let out_share = mag(v(outg)/v(ving))
echo "ripple_share = $&ripple_share"
echo "out_share = $&out_share"
.endc
.end
