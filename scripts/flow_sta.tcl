set results $::env(FLOW_RESULTS)
set liberty $::env(STA_LIBERTY)
set spef $::env(STA_SPEF)
set sta_recovery_removal_checks_enabled 1

read_liberty $liberty
read_verilog $results/6_final.v
link_design dh_ctrl
read_spef $spef
# Outputs left unconnected (a spare adder output, the clock tree's dummy load, a spare tie
# output) have no net to annotate; the list goes to the log for the reader.
report_parasitic_annotation -report_unannotated
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# 5% on cell and net delays alike, on top of the corner's Liberty and extracted wires.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts [format "setup_slack_ns = %.3f" [worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [worst_slack -min]]
