# openroad -exit flow/corner_report.tcl, from the project root, with SOPC_CTRL_CORNER,
# SOPC_CTRL_LIB, SOPC_CTRL_RESULTS and SOPC_CTRL_REPORT set by flow/run_flow.py
set results $::env(SOPC_CTRL_RESULTS)
set report $::env(SOPC_CTRL_REPORT)

# ROUTED DESIGN
read_liberty $::env(SOPC_CTRL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
source flow/sopc_ctrl/constraint.sdc
set_propagated_clock [all_clocks]

# PATHS
# One corner alone, as the SDC's precharge window belongs to that corner.
report_checks -path_delay max -group_path_count 5 -digits 3 \
    -fields {slew cap fanout} -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -digits 3 \
    -fields {slew cap fanout} -format full_clock_expanded >> $report
check_setup -verbose >> $report

# FIGURES
set out [open $report a]
foreach {name min_max} {setup max hold min} {
    set paths [find_timing_paths -path_delay $min_max -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
        error "no constrained $name path"
    }
    puts $out [format "worst_%s_slack_ns = %s" $name \
        [sta::format_time [[lindex $paths 0] slack] 4]]
}
close $out
