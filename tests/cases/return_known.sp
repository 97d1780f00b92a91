return time from a known waveform
* The gate sits at START until the step at 10 us, then moves in a straight line to FINAL,
* which it reaches at ARRIVE. A glitch to GLITCH at 4 us comes before the step.
vgate gate 0 pwl(0 START 4u START 4.1u GLITCH 4.2u START 10u START ARRIVE FINAL 30u FINAL)
vstep step_node 0 10u
rstep step_node 0 1meg
.control
tran 10n 30u
let step_time = v(step_node)
let gate_wave = v(gate)
source RETURN_FIGURES
echo "return_us = $&return_found_us"
.endc
.end
