#------------------------------------------------------------------------------
# sta.tcl : worst slack of the routed rd_control at one corner
#------------------------------------------------------------------------------
# RD_CORNER, RD_LIB, RD_RESULTS and RD_SPEF are given by flow/run.sh. Only this
# corner's Liberty is loaded, so nothing of the other corner leaks in.
read_liberty $::env(RD_LIB)
read_db $::env(RD_RESULTS)/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(RD_SDC_FILE)
read_spef $::env(RD_SPEF)
report_parasitic_annotation

# paths for the log
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max
report_checks -path_delay min
check_setup -unconstrained_endpoints

# A slack of INF means that nothing was timed, which is no result.
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold]
    || abs($setup) > 1e6 || abs($hold) > 1e6} {
  puts stderr "no timed path at $::env(RD_CORNER): setup $setup, hold $hold"
  exit 1
}
puts [format "setup_%s_ns = %.4f" $::env(RD_CORNER) $setup]
puts [format "hold_%s_ns = %.4f"  $::env(RD_CORNER) $hold]
