# writes linearity_bow and linearity_short: a 3.8 V/V line over 228 mV with 0.5 mV of bow at the middle
set here [file dirname [file normalize [info script]]]
set rows {}
for {set k 0} {$k < 13} {incr k} {
    set surface [expr {-0.114 + 0.019 * $k}]
    set output [expr {0.9 - 3.8 * $surface + ($k == 6 ? 0.0005 : 0.0)}]
    lappend rows [format "%.6f %.6f" $surface $output]
}
foreach {folder count} {linearity_bow 13 linearity_short 12} {
    file mkdir [file join $here $folder]
    set channel [open [file join $here $folder linearity.txt] w]
    puts $channel [join [lrange $rows 0 [expr {$count - 1}]] \n]
    close $channel
}
