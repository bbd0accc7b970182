# ==============================================================================
# timing.tcl    slack of the routed search at one corner
# ==============================================================================
# Each corner is timed in a session of its own, with its Liberty alone and the
# routed design's extracted parasitics scaled for that corner.

set corner  $::env(SAR_CORNER)
set results $::env(SAR_RESULTS)
set work    $::env(SAR_WORK)

# ---- design and library
read_db $results/6_final.odb
read_liberty $::env(SAR_LIB)

# ---- parasitics, RC scaled for the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SAR_RCX_RULES)
set factor $::env(SAR_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $work/sar_$corner.spef
read_spef $work/sar_$corner.spef

# ---- constraints, with the built tree
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC_FILE)

# ---- checks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts "figure setup_slack_ns [format %.3f [sta::worst_slack -max]]"
puts "figure hold_slack_ns [format %.3f [sta::worst_slack -min]]"
