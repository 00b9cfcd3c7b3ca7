# settling times of the eight-channel scan: the pair's wake, the diffamp after a mux step,
# and the disturbance that the next pair's wake puts on the channel being read
source [file join [file dirname [info script]] measure.tcl]

namespace eval scan {}

# value at a time, interpolated between the samples around it
proc scan::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "scan: interpolation needs matching time and value lists"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "scan: $time lies outside the run"
    }
    set previous_time {}
    set previous_value {}
    foreach sample $times value $values {
        if {$previous_time ne "" && $sample < $previous_time} {
            error "scan: time runs backwards at $sample"
        }
        if {$sample >= $time} {
            if {$previous_time eq "" || $sample == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / double($sample - $previous_time)}]
        }
        set previous_time $sample
        set previous_value $value
    }
}

# time from start until the signal stays within band of its value at stop
proc scan::settle {times values start stop band} {
    if {$stop <= $start} {
        error "scan: the window from $start to $stop is empty"
    }
    if {$band <= 0} {
        error "scan: band must be positive"
    }
    set final [value_at $times $values $stop]

    # last sample outside the band before stop, then the crossing into it
    set settled $start
    set later_time $stop
    set later_value $final
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time >= $stop} continue
        if {$time < $start} break
        set value [lindex $values $index]
        if {abs($value - $final) > $band} {
            set edge [expr {$value > $final ? $final + $band : $final - $band}]
            set settled [expr {$time + ($later_time - $time) * ($edge - $value) / double($later_value - $value)}]
            break
        }
        set later_time $time
        set later_value $value
    }
    return [expr {$settled - $start}]
}

# marks as {scan channel pair_rise step_start ready_fall}, two scans of eight channels
proc scan::read_marks {path} {
    set rows [measure::read_columns $path 5]
    if {[llength $rows] != 16} {
        error "scan: $path holds [llength $rows] marks, not 16"
    }
    set seen {}
    foreach row $rows {
        lassign $row scan channel pair_rise step_start ready_fall
        set key [format %g,%g $scan $channel]
        if {$channel != int($channel) || $channel < 0 || $channel > 7 || $key in $seen} {
            error "scan: mark '$row' names no new channel"
        }
        lappend seen $key
        if {$pair_rise > $step_start || $step_start >= $ready_fall} {
            error "scan: marks of scan $scan channel $channel are out of order"
        }
    }
    if {[llength [lsort -unique [lmap row $rows {lindex $row 0}]]] != 2} {
        error "scan: $path does not hold two scans"
    }
    return $rows
}

# figures of one run folder, as {name value} in print order
proc scan::settling {folder} {
    set marks [read_marks [file join $folder settle_marks.txt]]
    set times {}
    set outputs {}
    set inputs {}
    for {set channel 0} {$channel < 8} {incr channel} {
        set pairs($channel) {}
    }
    foreach row [measure::read_columns [file join $folder settle.txt] 20] {
        set followers [lassign $row time output s r]
        lappend times $time
        lappend outputs $output
        lappend inputs [expr {$s - $r}]
        for {set channel 0} {$channel < 8} {incr channel} {
            lappend pairs($channel) [expr {[lindex $followers [expr {2 * $channel}]] - [lindex $followers [expr {2 * $channel + 1}]]}]
        }
    }

    # the diffamp's gain of 4 refers the output's band to its input
    set figures {}
    foreach scan [lsort -real -unique [lmap row $marks {lindex $row 0}]] {
        foreach row [lsort -real -index 1 [lsearch -all -inline -real -index 0 $marks $scan]] {
            lassign $row scan channel pair_rise step_start ready_fall
            set ends($channel) $ready_fall
            set starts($channel) $step_start
            set rises($channel) $pair_rise
        }
        set band [expr {0.005 * abs([value_at $times $outputs $ends(0)])}]
        lappend figures [list pair_wake_us [expr {1e6 * [settle $times $outputs $rises(0) $ends(0) $band]}]]
        for {set channel 1} {$channel < 8} {incr channel} {
            set band [expr {0.005 * abs([value_at $times $outputs $ends($channel)])}]
            lappend figures [list mux_settle_us [expr {1e6 * [settle $times $outputs $starts($channel) $ends($channel) $band]}]]
        }
        for {set channel 1} {$channel < 7} {incr channel} {
            set next [expr {$channel + 1}]
            set band [expr {0.005 * abs([value_at $times $outputs $ends($channel)]) / 4}]
            lappend figures [list wake_disturbance_us [expr {1e6 * [settle $times $inputs $rises($next) $ends($channel) $band]}]]
        }

        # each later pair's own outputs, from its enable until 0.1 us before the mux selects it
        for {set channel 1} {$channel < 8} {incr channel} {
            set band [expr {0.005 * abs([value_at $times $outputs $ends($channel)]) / 4}]
            set selected [expr {$starts($channel) - 1e-7}]
            lappend figures [list pair_settle_us [expr {1e6 * [settle $times $pairs($channel) $rises($channel) $selected $band]}]]
        }
    }
    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach figure [scan::settling [measure::run_folder $argv]] {
        measure::figure {*}$figure
    }
}
