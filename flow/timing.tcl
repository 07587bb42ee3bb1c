# DESIGN AND VIEWS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
check_setup -verbose
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    report_checks -corner $corner -path_delay $path_delay -group_path_count 3 -format full_clock_expanded
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# CLOCK LATENCY
# From the CLK port, driven as the SDC drives every input, to the register clock pins; the documents take the
# chip's clock latency from this report.
foreach corner $::env(CORNERS) {
  puts "clock latency at corner $corner"
  report_clock_latency -clock clk -scene $corner -digits 3
}

# FIGURES
proc worst_slack {path_delay} {
  set worst ""
  foreach corner $::env(CORNERS) {
    foreach path [find_timing_paths -corner $corner -path_delay $path_delay -group_path_count 1] {
      set slack [get_property $path slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
  }
  if {$worst eq ""} {
    error "no timed $path_delay path"
  }
  return $worst
}

# The metrics hold one DRC count for each detailed route, and the last one is after the antenna repair.
proc route_violations {} {
  set metrics [open $::env(LOG_DIR)/5_2_route.json]
  set text [read $metrics]
  close $metrics
  set counts [regexp -all -inline {"detailedroute__route__drc_errors": *([0-9]+)} $text]
  if {$counts eq ""} {
    error "no DRC count in 5_2_route.json"
  }
  set count [lindex $counts end]
  set report [open $::env(REPORTS_DIR)/5_route_drc.rpt]
  set markers [regexp -all -line {^\s*violation type:} [read $report]]
  close $report
  if {$markers != $count} {
    error "5_route_drc.rpt holds $markers violations against $count in the metrics"
  }
  return $count
}

puts [format "setup_slack_ns = %.4f" [worst_slack max]]
puts [format "hold_slack_ns = %.4f" [worst_slack min]]
puts "route_violations = [route_violations]"

# INPUT HOLD AT THE PINS
# Every minimum-delay path from a data input, several to each endpoint, at each corner.
source [file join [file dirname [info script]] input_hold.tcl]
foreach corner $::env(CORNERS) {
  set paths {}
  foreach path_end [find_timing_paths -from [all_inputs -no_clocks] -path_delay min -corner $corner \
                      -group_path_count 10000 -endpoint_path_count 100] {
    set start [lindex [get_property $path_end points] 0]
    lappend paths [list [get_full_name [get_property $path_end startpoint]] [get_property $start arrival] \
                     [get_property $path_end slack]]
  }
  puts [format "input_hold_%s_ns = %.4f" $corner [least_input_hold $paths]]
}

# LATCH BORROW
source [file join [file dirname [info script]] latch_borrow.tcl]
set latch_pins [all_registers -level_sensitive -data_pins]
if {[llength $latch_pins] == 0} {
  error "no latch data pins"
}
set borrow_report $::env(REPORTS_DIR)/7_latch_borrow.rpt
file delete $borrow_report
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -to $latch_pins -group_path_count 1000 -endpoint_path_count 1 \
    >> $borrow_report
}
set stream [open $borrow_report]
set borrow_text [read $stream]
close $stream
puts [format "latch_borrow_share_pct = %.2f" [latch_borrow_share $borrow_text]]
