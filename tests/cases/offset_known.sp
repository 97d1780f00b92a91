amplifier offset from a known sweep
* The output reaches 3.6 V where the feedback input is FB_AT
vfb fb 0 1.2
vref ref 0 1.2
bout out 0 v=3.6 + 100 * (v(fb) - FB_AT)
rout out 0 1k
.control
dc vfb 1.19 1.21 0.0001
meas dc fb_op find v(fb) when v(out)=3.6
meas dc vref_op find v(ref) when v(out)=3.6
meas dc vout_op find v(out) when v(out)=3.6
source OFFSET_FIGURES
.endc
.end
