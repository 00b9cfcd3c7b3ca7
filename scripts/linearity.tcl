# endpoint nonlinearity of the output against the surface potential
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::read_columns [file join [measure::run_folder $argv] linearity.txt] 2]
if {[llength $rows] != 13} {
    error "linearity: [llength $rows] points, 13 expected"
}
set surface {}
set output {}
foreach row $rows {
    lappend surface [lindex $row 0]
    lappend output [lindex $row 1]
}
measure::figure span_mv [expr {1000.0 * abs([lindex $surface end] - [lindex $surface 0])}]
measure::figure inl_pct [measure::endpoint_inl $surface $output]
