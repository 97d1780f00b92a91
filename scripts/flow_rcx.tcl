# Extract the routed control logic again with one OpenRCX rules file and write its SPEF.
# The commands are those of the stock flow's final_report.tcl, which wrote 6_final.spef
# from the same database with the platform's single rules file; only the rules differ.
set odb $::env(RCX_ODB)
set rules $::env(RCX_RULES)
set spef $::env(RCX_SPEF)

foreach file [list $odb $rules] {
    if {![file readable $file]} {
        error "no readable file $file"
    }
}

read_db $odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $spef
