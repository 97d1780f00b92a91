rail gap from known output levels
v1 a 0 1
r1 a 0 1k
.control
op
let rail = 2.6
let y_high = Y_HIGH
let yb_high = 0.01
let y_low = 0.02
let yb_low = 2.57
source RAIL_GAP
.endc
.end
