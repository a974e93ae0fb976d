# Routed timing of the lap controller

set results $::env(RESULTS_DIR)
set report_file $::env(REPORTS_DIR)/lapctl_timing.rpt
set outputs {arm_close arm_open pol sel_hi[*] sel_lo[*] force_low frame hold pfd_hold}
file delete -force $report_file

# Load the routed design at both corners
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $results/6_final.odb

# Constrain as in the flow, with the tree built, and annotate the extracted wiring
set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
read_spef $results/6_final.spef

# Check the final routing for violations
drt::check_drc -output_file $::env(REPORTS_DIR)/lapctl_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "timing: the routing check left no DRC markers category"
}
set violations [$category getMarkerCount]

# Record the paths behind the margins
puts "timing: paths to outputs, slow corner, latest"
report_checks -corner slow -path_delay max -to [get_ports $outputs] -group_path_count 40 \
    -endpoint_path_count 2 -format end
puts "timing: paths to outputs, fast corner, earliest"
report_checks -corner fast -path_delay min -unconstrained -to [get_ports $outputs] -group_path_count 40 \
    -endpoint_path_count 2 -format end
foreach corner {slow fast} {
    puts "timing: release of hold, $corner corner"
    report_checks -corner $corner -path_delay max -from [get_clocks refclk] -to [get_ports hold] \
        -format full_clock_expanded
    report_checks -corner $corner -path_delay max -from [get_clocks refclk] -rise_to [get_clocks clk0] \
        -format full_clock_expanded
}
foreach corner {slow fast} {
    puts "timing: worst paths, $corner corner"
    report_checks -corner $corner -path_delay max -fields {slew cap} -format full_clock_expanded
    report_checks -corner $corner -path_delay min -fields {slew cap} -format full_clock_expanded
    puts "timing: clk0 net, $corner corner"
    report_net -corner $corner -digits 4 clk0
}

# Write slacks and violations last, so that a failed run leaves no report
set report [open $report_file.part w]
foreach corner {slow fast} {
    puts $report "corner $corner"
    puts $report [format "setup_slack %.4f" [sta::worst_slack -corner $corner -max]]
    puts $report [format "hold_slack %.4f" [sta::worst_slack -corner $corner -min]]
}
puts $report "route"
puts $report "violations $violations"
close $report
file rename -force $report_file.part $report_file
puts "timing: wrote $report_file"
