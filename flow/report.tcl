# ------------------------------------------------------------------------------
# report.tcl
# Slack and routing markers of the routed encoder
# ------------------------------------------------------------------------------

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_spef $::env(RESULTS_DIR)/6_final.spef

# The SDC carries the 5 % derate.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
check_setup -verbose
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
    puts "slack setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "slack hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr markers [$category getMarkerCount]
}
puts "markers $markers"
