# openroad -exit checks.tcl, with FLOW_ODB and FLOW_REPORT set
read_db $env(FLOW_ODB)

set antenna_nets [check_antennas]
drt::check_drc -output_file $env(FLOW_REPORT).drc
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers == "NULL"} {
    error "check_drc left no markers"
}

set file [open $env(FLOW_REPORT) w]
puts $file "antenna violations $antenna_nets"
puts $file "routing violations [$markers getMarkerCount]"
close $file
