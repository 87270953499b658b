# READ
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The platform has one extraction rule set. The slow corner scales it 11% up and
# the fast corner 11% down, the spread of the kit's max and min RC corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set factor $::env(FLOW_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CHECKS
# Every line that check_setup prints is a port, endpoint or loop left untimed.
with_output_to_variable setup_report { check_setup -verbose }
set untimed [llength [lsearch -all -inline -not [split [string trim $setup_report] "\n"] ""]]
puts $setup_report

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set antenna [check_antennas]

# SIZE
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

# FIGURES
puts "flow_corner $::env(FLOW_CORNER)"
puts "flow_setup_slack_ns [format %.4f [worst_slack -max]]"
puts "flow_hold_slack_ns [format %.4f [worst_slack -min]]"
puts "flow_untimed $untimed"
puts "flow_slew_violations [sta::max_slew_violation_count]"
puts "flow_capacitance_violations [sta::max_capacitance_violation_count]"
puts "flow_fanout_violations [sta::max_fanout_violation_count]"
puts "flow_antenna_violations $antenna"
puts "flow_cells $cells"
puts "flow_cell_area_um2 [format %.1f [expr {$cell_area / $dbu / $dbu}]]"
puts "flow_core_area_um2 [format %.1f $core_area]"
