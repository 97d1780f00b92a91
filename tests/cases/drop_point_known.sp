feedback point at a target drop, from a known transfer
* The drop is 0.2 V where the feedback input is FB_AT and rises with it, steeply and
* saturating, as the regulator's does.
vfbg fbsg 0 1.2
vrefg vrefg 0 1.2
vin ving 0 3.6
bout voutg 0 v=3.4 - 0.2 * tanh(SLOPE * (v(fbsg) - FB_AT))
rout voutg 0 1k
.control
let fb_low = 1.15
let fb_high = 1.25
let drop_target = 0.2
source DROP_POINT
source OFFSET_FIGURES
.endc
.end
