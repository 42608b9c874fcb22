# worst setup and hold slack of one corner alone, from its own extraction
read_db $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)
puts "liberty [file rootname [file tail $::env(CORNER_LIB)]]"
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
set spef [file rootname [file tail $::env(CORNER_LIB)]].spef
write_spef $spef
read_spef $spef

# paths and figures
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
