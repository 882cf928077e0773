# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_cmd_units -time ns

# DERATES
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# The SDC measures the port delays from the built tree, so it is read after the
# parasitics and the derates.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# REPORTS
set report $::env(TIMING_REPORT)
report_checks -path_delay max -fields {slew cap} -digits 4 > $report.max
report_checks -path_delay min -fields {slew cap} -digits 4 > $report.min
