# wake time: the later of ready and the output settling to 0.5 % of its final value
source [file join [file dirname [info script]] measure.tcl]

set folder [measure::run_folder $argv]
set marks [lindex [measure::read_columns [file join $folder marks.txt] 3] 0]
lassign $marks wake ready final
set rows [measure::read_columns [file join $folder wake.txt] 2]

set times {}
set values {}
foreach row $rows {
    lassign $row time value
    if {$time >= $wake} {
        lappend times $time
        lappend values $value
    }
}
set settle [measure::settle_time $times $values $final 0.005 $wake]
set ready_after [expr {$ready - $wake}]
measure::figure settle_us [expr {1e6 * $settle}]
measure::figure ready_us [expr {1e6 * $ready_after}]
measure::figure wake_us [expr {1e6 * max($settle, $ready_after)}]
