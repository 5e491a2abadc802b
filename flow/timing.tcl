# ------------------------------------------------------------------------------
# timing.tcl: routed timing of krihad_seq at one corner
# ------------------------------------------------------------------------------

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

# ------------------------------------------------------------------ design

read_liberty $::env(FLOW_LIB)
read_verilog $results/6_final.v
link_design krihad_seq
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------ worst slack
# A latch that borrows shows a slack of zero at D. The time it borrows is
# charged to the paths that start at the latch, so such an end is counted
# apart and left out of the worst setup slack. A latch that borrows beyond
# its limit has a negative slack and is kept.

proc worst_slack { delay } {
  set worst ""
  set ends 0
  set borrowing 0
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 100000 \
                      -endpoint_path_count 1] {
    set slack [sta::time_sta_ui [$path_end slack]]
    if { $delay == "max" && [$path_end is_latch_check] && $slack >= 0 } {
      incr borrowing
      continue
    }
    incr ends
    if { $worst == "" || $slack < $worst } {
      set worst $slack
    }
  }
  return [list $worst $ends $borrowing]
}

lassign [worst_slack max] setup setup_ends latch_ends
lassign [worst_slack min] hold hold_ends

sta::redirect_string_begin
check_setup -verbose
set setup_warnings [string trim [sta::redirect_string_end]]
set warning_count 0
if { $setup_warnings != "" } {
  set warning_count [llength [split $setup_warnings \n]]
}

# ------------------------------------------------------------------ reports

set summary [open $reports/timing_$corner.txt w]
puts $summary "corner $corner"
puts $summary "setup_slack_ns $setup"
puts $summary "setup_endpoints $setup_ends"
puts $summary "latch_borrowing_endpoints $latch_ends"
puts $summary "hold_slack_ns $hold"
puts $summary "hold_endpoints $hold_ends"
puts $summary "constraint_warnings $warning_count"
close $summary
if { $setup_warnings != "" } {
  puts $setup_warnings
}

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} > $reports/timing_${corner}_paths.rpt
