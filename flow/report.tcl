# ==============================================================================
# report.tcl          slack and antennas of the routed controller
# ==============================================================================
set results $::env(FLOW_RESULTS)

# ------------------------------------------------------------------------------
# Design at both libraries
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# The flow's extraction has one process corner, so both libraries share it.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
foreach corner {slow fast} {
  puts [format "slack setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "slack hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------
check_antennas -report_file $::env(ANTENNA_REPORT)
