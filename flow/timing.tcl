# ROUTED DESIGN AT ONE CORNER
set corner $::env(BITCO_CORNER)
set results $::env(RESULTS_DIR)

read_liberty $::env([string toupper $corner]_LIB_FILES)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(BITCO_SDC)

# CONSTRAINTS
# check_setup returns 1 when it finds nothing to warn about
puts "corner $corner"
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -no_output_delay -loops -generated_clocks]} {
    puts "check_setup warns"
} else {
    puts "check_setup clean"
}

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ELECTRICAL RULES
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"
