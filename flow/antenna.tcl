# ------------------------------------------------------------------------------
# antenna.tcl: antenna check of the routed krihad_seq
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb
set nets [check_antennas -report_file $reports/final_antennas.log]

set summary [open $reports/antenna.txt w]
puts $summary "antenna_nets $nets"
close $summary
