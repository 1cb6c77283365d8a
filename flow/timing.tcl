# Routed sequencer at one corner, with its own extraction

foreach name {TIMING_CORNER TIMING_LIB TIMING_RC_RULES TIMING_ODB TIMING_SDC TIMING_SPEF} {
  if { ![info exists ::env($name)] } {
    error "timing.tcl: $name is not set"
  }
}
set corner $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

# Constraints against the built tree
# A load set after the SPEF is timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Reports
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach {check slack} [list setup $setup hold $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "timing.tcl: no constrained $check path at $corner ($slack)"
  }
  puts [format "sequencer_slack %s %s %.4f" $corner $check $slack]
}
