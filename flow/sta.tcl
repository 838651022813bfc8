proc need {path} {
  if {![file readable $path]} { error "flow/sta.tcl: missing $path" }
  return $path
}

set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach lib $::env(FLOW_SLOW_LIBS) { read_liberty -corner slow [need $lib] }
foreach lib $::env(FLOW_FAST_LIBS) { read_liberty -corner fast [need $lib] }
read_db [need $results/6_final.odb]
read_sdc [need $::env(FLOW_SDC)]
set_propagated_clock [all_clocks]
read_spef [need $results/6_final.spef]

# The derate of the bench, whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
check_setup -verbose
foreach corner {slow fast} {
  puts "==== corner $corner"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -fields {slew cap fanout} -digits 3
  report_check_types -violators -max_slew -max_capacitance -max_fanout -corner $corner
}
report_tns -digits 3
report_clock_skew -digits 3
report_design_area

set setup [sta::worst_slack -max -corner slow]
set hold  [sta::worst_slack -min -corner fast]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "flow/sta.tcl: no constrained $name path (worst slack $value)"
  }
}
# Others for the log: setup at fast, hold at slow.
puts "info: setup slack at fast [format %.4f [sta::worst_slack -max -corner fast]] ns,\
 hold slack at slow [format %.4f [sta::worst_slack -min -corner slow]] ns"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
