regulator supply current from known currents
* The pin feeds a 100 uA sink that carries 20 uA of 20 kHz ripple, and the logic supply a
* 2 uA sink, so the window reads 100 and 2 uA.
vbat battery 0 3.6
vripple battery bat_ripple dc 0 sin(0 40m 20k)
rbat bat_ripple vin 2
ibattery vin 0 BATTERY_SINK
vout vout 0 OUTPUT_V
vlogic logic_supply 0 1.8
ilogic logic_supply 0 2u
.csparam tap_due=3.3
.control
tran 0.5u 1m
source REGULATOR_SUPPLY
.endc
.end
