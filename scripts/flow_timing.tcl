# One corner of the routed controller: its own parasitics, then worst slacks

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Constraints on the built tree
# The SDC's port loads count only once the parasitics are read again.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# 5% on cells and nets, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slacks
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(TIMING_ANTENNAS)} {
  check_antennas
}
