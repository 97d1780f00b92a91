settled tap from known waveforms
* The output overshoots to 4.75 V at 0.3 ms and settles at LEVEL with a 4 mV ripple of
* 20 kHz. VDDL peaks at 0.12 V at 0.5 ms.
voutput level 0 pwl(0 0 0.3m 4.75 0.6m LEVEL)
vripple vout level sin(0 2m 20k)
vlogic vddl 0 pwl(0 0 0.5m 0.12 0.6m 0)
.control
tran 0.2u 1m 0 0.2u
source SETTLED_TAP
.endc
.end
