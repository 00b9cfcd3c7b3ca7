# wake time: the later of ready and the output settling to 0.5 % of its final value, from wake
source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder $argv]
set marks [measure::read_columns [file join $folder marks.txt] 1]
if {[llength $marks] != 1} {
    error "wake: marks.txt holds [llength $marks] rows, not one"
}
set wake [lindex $marks 0 0]
set rows [measure::read_columns [file join $folder wake.txt] 4]

set times {}
set outputs {}
set readies {}
set enables {}
foreach row $rows {
    lassign $row time output ready enable
    lappend times $time
    lappend outputs $output
    lappend readies $ready
    lappend enables $enable
}
if {[lindex $times end] <= $wake} {
    error "wake: the run ends before the wake at $wake"
}

# the sequencer's outputs swing from 0 to 1
set ready [measure::first_rise $times $readies 0.5 $wake]
set enable [measure::first_rise $times $enables 0.5 $wake]
set final [lindex $outputs end]
set settle [measure::settle_time $times $outputs $final 0.005 $wake]
set enable_settle [measure::settle_time $times $outputs $final 0.005 $enable]

measure::figure en_us [expr {1e6 * ($enable - $wake)}]
measure::figure ready_us [expr {1e6 * ($ready - $wake)}]
measure::figure settle_us [expr {1e6 * $settle}]
measure::figure en_settle_us [expr {1e6 * $enable_settle}]
measure::figure wake_us [expr {1e6 * max($settle, $ready - $wake)}]
