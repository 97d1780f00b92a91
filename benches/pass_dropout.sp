drawn pass device: drop at 20 mA with the gate held at 1.45 V

* SUPPLIES
vbat bat 0 dc {vdd-0.04}
rbat bat VIN 0.1
vgate GATE 0 dc 1.45

* DEVICE AND LOAD
xpass VIN GATE VOUT VOUT dh_pass
iload VOUT 0 dc 20m

.control
set num_threads=1
op
let drop_mv = (v(VIN) - v(VOUT)) * 1e3
echo "drop_mv = $&drop_mv"
.endc
.end
