# ---------------------------------------------------------------------------
# report.tcl    slack and violations of the routed range_ctrl
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] figures.tcl]

set results  $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

read_db $results/6_final.odb

# ==========================================================================
# Routing DRC and antennas
# ==========================================================================
drt::check_drc -output_file $results/check_drc.rpt
set drc     [count_drc $results/check_drc.rpt]
set antenna [check_antennas]

# ==========================================================================
# Timing at the slow and fast corners
# ==========================================================================
# The flow's own extraction, one RC set for both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SDC_SOURCE)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set period [get_property [get_clocks clk] period]
set pairs {}
foreach corner {slow fast} {
  foreach {check flag} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $flag]
    lappend pairs [list "$corner $check" $slack]
    puts [format "%-5s %-6s slack %8.3f ns" $corner $check $slack]
  }
}

report_checks -path_delay min_max -group_path_count 2 -format end > $results/checks.rpt

puts "routing drc $drc, antenna $antenna"
puts [format "slack_ns = %.3f" [worst_slack $pairs $period]]
puts "violations = [expr {$drc + $antenna}]"
