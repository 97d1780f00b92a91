capacitance added at a node, from known capacitors
* A node of NODE_F with a series resistor to its source, and a lone reference of 500 fF
vtap tap 0 dc 1.2
rtap tap fb 76k
cnode fb 0 NODE_F
iin 0 fb dc 0 ac 1
vlone lone_src 0 dc 1.2
rlone lone_src lone 1g
clone lone 0 500f
ilone 0 lone dc 0 ac 1
.control
op
let fb_op = v(fb)
set fb_dc = $&fb_op
set tap_dc = TAP_DC
ac lin 1 FREQUENCY FREQUENCY
let node_z = v(fb)
let reference_z = v(lone)
source FB_CAPACITANCE
.endc
.end
