# Timing of the routed logic at one corner, with the tree's clocks propagated and the SDC's 5% derate
read_db $::env(MOLTICK_ODB)
foreach library $::env(MOLTICK_LIBS) {
    read_liberty $library
}
read_spef $::env(MOLTICK_SPEF)

set ::clock_tree_built 1
source $::env(MOLTICK_SDC)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
