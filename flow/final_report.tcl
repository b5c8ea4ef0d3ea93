# CORNER SLACK
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $corner_report w]
close $stream
foreach corner $::env(CORNERS) {
  set stream [open $corner_report a]
  puts $stream "Corner: $corner setup"
  close $stream
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $corner_report
  set stream [open $corner_report a]
  puts $stream "Corner: $corner hold"
  close $stream
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $corner_report
}

# IDLE POWER
# Idle means clk running and the gate's latch holding 0. The clock is
# replaced by a toggle density on the port, because case analysis on the
# gate crashes report_power here, and the latch output is pinned at 0 so
# that the gated tree gets no activity. Every other input is held.
set gate_latch [get_cells -filter "ref_name == sg13g2_dllrq_1"]
if { [llength $gate_latch] != 1 } {
  error "expected one clock-gate latch, found [llength $gate_latch]"
}
set clk_density [expr {2.0 / [get_property [get_clocks clk] period]}]
delete_clock [get_clocks clk]
set_power_activity -input_ports [get_ports clk] -density $clk_density -duty 0.5
set_power_activity -input_ports [get_ports {start rst_n d[*]}] -density 0 -duty 0
set_power_activity -pins [get_pins -of_objects $gate_latch -filter "direction == output"] \
  -density 0 -duty 0

set idle_report $::env(REPORTS_DIR)/6_idle_power.rpt
set stream [open $idle_report w]
puts $stream "clk density $clk_density per ns, clock gate closed, inputs held"
close $stream
foreach corner $::env(CORNERS) {
  set stream [open $idle_report a]
  puts $stream "Corner: $corner"
  close $stream
  report_power -scene $corner >> $idle_report
}

# Restore the constraints for what follows in this step
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
