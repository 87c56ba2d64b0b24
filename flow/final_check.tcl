# Usage: openroad -exit -no_init final_check.tcl, with RESULTS, LIB and REPORT set.
# Loads one corner's Liberty alone, so that no other corner's delays leak into it.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# DERATE
# Set again in case write_sdc ever drops it from the final SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(REPORT) w]

# SLACK
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e9}]
puts $report [format "setup_ns %.4f" $setup]
puts $report [format "hold_ns %.4f" $hold]

# PHYSICAL CHECKS
if { [info exists ::env(DRC_REPORT)] } {
  drt::check_drc -output_file $::env(DRC_REPORT)
  set drc 0
  set stream [open $::env(DRC_REPORT) r]
  while { [gets $stream line] >= 0 } {
    if { [string match "violation type:*" [string trim $line]] } { incr drc }
  }
  close $stream
  puts $report "drc $drc"
  puts $report "antenna [check_antennas]"
}

close $report
