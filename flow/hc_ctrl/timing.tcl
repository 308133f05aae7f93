# one corner of the routed database, with its own Liberty and scaled extraction
set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(TIMING_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/5_route.odb

# The kit's extraction rules are nominal. The slow corner takes 10 % more resistance and
# capacitance, the fast corner 10 % less.
set rc_factor [dict get {slow 1.1 fast 0.9} $corner]
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $reports/$corner.spef
read_spef $reports/$corner.spef

# The SDC's output loads come after the SPEF in this session, and OpenSTA only times such a
# load right once the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(HC_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $reports/$corner.spef

# reports
set report $reports/$corner.rpt
set channel [open $report w]
puts $channel "corner $corner, rc factor $rc_factor"
close $channel

# check_setup prints nothing when every endpoint is constrained and no loop is left
check_setup -verbose > $reports/$corner.check
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/$corner.electrical
report_clock_skew >> $report

# figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set figures [open $reports/$corner.figures w]
puts $figures "setup_slack_ns [format %.4f $setup]"
puts $figures "hold_slack_ns [format %.4f $hold]"
set registers [find_timing_paths -path_delay max -from [all_registers -clock clk -clock_pins] -to [all_registers -clock clk -data_pins]]
puts $figures "register_setup_slack_ns [format %.4f [sta::time_sta_ui [[lindex $registers 0] slack]]]"
set channel [open $reports/$corner.check]
set check_lines [llength [lsearch -all -not -exact [split [read $channel] "\n"] ""]]
close $channel
puts $figures "check_setup_lines $check_lines"
close $figures
