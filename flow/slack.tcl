# ----------------------------------------------------------------------------
# slack.tcl: worst slack of the routed sequencer at one corner
# ----------------------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)

# Parasitics at the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
set_propagated_clock [all_clocks]

# Paths behind the figures
set report $::env(FLOW_REPORT)
check_setup -verbose                                                            >  $report
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -format end >> $report
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -format end >> $report
report_checks -path_delay max -fields {slew cap} -digits 3                      >> $report
report_checks -path_delay min -fields {slew cap} -digits 3                      >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators            >> $report

# Figures
set figures [open $report a]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $figures
