# openroad -exit timing.tcl, with FLOW_ODB, FLOW_LIBERTY, FLOW_RCX_RULES, FLOW_SDC and FLOW_REPORT set
# rising-edge registers only, so that every part of an arrival is a derated delay
proc launch_pins {} {
    return [all_registers -edge_triggered -rise_clock clk -clock_pins]
}

proc register_endpoint {min_max} {
    set ends [find_timing_paths -path_delay $min_max -group_path_count 1 \
        -from [launch_pins] -to [all_registers -edge_triggered -data_pins]]
    if {[llength $ends] == 0} {
        error "no register-to-register path"
    }
    return [[lindex $ends 0] pin]
}

proc arrival {min_max endpoint} {
    set ends [find_timing_paths -path_delay $min_max -from [launch_pins] -to $endpoint]
    return [sta::format_time [[lindex $ends 0] data_arrival_time] 6]
}

read_db $env(FLOW_ODB)
read_liberty $env(FLOW_LIBERTY)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(FLOW_RCX_RULES)

set report $env(FLOW_REPORT)
set file [open $report w]
puts $file "liberty [file tail $env(FLOW_LIBERTY)]"
puts $file "rc rules [file tail $env(FLOW_RCX_RULES)]"
close $file
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# the derate is read back from one register path, timed with it and without it
set late_path [register_endpoint max]
set early_path [register_endpoint min]
set late_derated [arrival max $late_path]
set early_derated [arrival min $early_path]
unset_timing_derate
set file [open $report a]
puts $file "late arrival [arrival max $late_path] derated $late_derated"
puts $file "early arrival [arrival min $early_path] derated $early_derated"
close $file
