final state trim around an ideal output
.param vdd=3.0 drop=0.2 choice_load=0.02
.include CODE_CHOICE
.param battery={battery_nominal}
vbat battery 0 {battery}
rbat battery vin 2
rdrain vin 0 1k
vout vout 0 2.8
iload vin vout 0.02
.control
source FINAL_STATE
.endc
.end
