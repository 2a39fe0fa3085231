set root [file normalize [file join [file dirname [info script]] ..]]
set flow $root/build/ctrl/flow
set results $flow/results/ihp-sg13g2/wavdrop_ctrl/base
set liberty_dir [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty [dict create \
  slow $liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $liberty_dir/sg13g2_stdcell_fast_1p32V_m40C.lib]
set outputs {fine_on[*] coarse_on[*] thr_hi_sel code[*]}

proc fail {message} {
  puts stderr "ctrl_timing: $message"
  exit 1
}

# one corner in this session
proc corner_figures {corner} {
  global results liberty outputs root
  foreach file [list $results/6_final.odb $results/6_final.spef] {
    if {![file readable $file]} { fail "$file is missing" }
  }
  read_db $results/6_final.odb
  read_liberty [dict get $liberty $corner]
  read_sdc $root/flow/wavdrop_ctrl/constraint.sdc
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef

  if {$corner eq "slow"} {
    puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]

    # The registers launch on the falling edge, so the delay counts from that edge at the clk port.
    set ends [find_timing_paths -from [all_registers -clock_pins] -to [get_ports $outputs] \
      -path_delay max -group_path_count 1000 -endpoint_path_count 1]
    if {[llength $ends] == 0} { fail "no path from a register to an output" }
    set edge [[sta::find_clock clk] time fall]
    set slowest 0.0
    foreach end $ends {
      set slowest [expr {max($slowest, [$end data_arrival_time] - $edge)}]
    }
    puts [format "clock_to_output_ns = %.3f" [expr {$slowest * 1e9}]]
  } else {
    puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]
  }
}

# the detailed router's last count, from its metrics and its report
proc route_violations {} {
  global flow
  set metrics $flow/logs/ihp-sg13g2/wavdrop_ctrl/base/5_2_route.json
  set report $flow/reports/ihp-sg13g2/wavdrop_ctrl/base/5_route_drc.rpt
  if {[catch {open $metrics} channel]} { fail "cannot read $metrics" }
  set text [read $channel]
  close $channel
  if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> count]} {
    fail "no violation count in $metrics"
  }
  if {[catch {open $report} channel]} { fail "cannot read $report" }
  set listed [regexp -all -line {^\s*violation type:} [read $channel]]
  close $channel
  if {$listed != $count} { fail "$report lists $listed violations, the metrics $count" }
  return $count
}

if {[info exists ::env(CTRL_TIMING_CORNER)]} {
  if {[catch {corner_figures $::env(CTRL_TIMING_CORNER)} message]} { fail $message }
  exit 0
}

# each corner in a session of its own
puts "route_violations = [route_violations]"
foreach corner {slow fast} {
  set ::env(CTRL_TIMING_CORNER) $corner
  if {[catch {exec openroad -exit -no_init -threads 1 [info script] 2>@ stderr} output]} {
    fail "the $corner corner failed: $output"
  }
  set figures [regexp -all -inline -line {^\w+ = -?[0-9.]+$} $output]
  if {[llength $figures] == 0} { fail "the $corner corner printed no figure:\n$output" }
  puts [join $figures "\n"]
}
