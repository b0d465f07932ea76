# ----------------------------------------------------------------------------
# report.tcl  routed slack at one corner with 5% derate
# ----------------------------------------------------------------------------
# Run by flow/run.sh once for each corner, so that only one corner's
# libraries are loaded in a session.
foreach name {RESULTS CORNER LIBS SDC RCX_RULES RC_FACTOR REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "report.tcl: $name is not set"
  }
}

# ----------------------------------------------------------------------------
# Design and libraries
# ----------------------------------------------------------------------------
read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_sdc $::env(SDC)

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The flow's rules are nominal. Wire resistance and capacitance are scaled by
# RC_FACTOR so that the slow corner sees high RC and the fast corner low RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) \
  -gndc_factor $::env(RC_FACTOR)
set spef $::env(REPORT).spef
write_spef $spef
read_spef $spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

sta::redirect_string_begin
check_setup -verbose
set issues [string trim [sta::redirect_string_end]]

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
if {$issues eq ""} {
  puts $report "check_setup clean"
} else {
  puts $report $issues
}
close $report

sta::redirect_file_append_begin $::env(REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_design_area
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
sta::redirect_file_end
