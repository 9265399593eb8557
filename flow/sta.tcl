# Routed timing at one corner

foreach lib $::env(BIST_LIBS) {
  read_liberty $lib
}
read_db $::env(BIST_ODB)
read_spef $::env(BIST_SPEF)

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# Read the parasitics again, because a load set after them is timed wrongly until then
read_spef $::env(BIST_SPEF)

puts "Corner: $::env(BIST_CORNER)"
report_design_area
check_setup -verbose
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
