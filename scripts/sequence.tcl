package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval sequence {
    namespace export traces edges first_edge last_rise high_intervals overlap longest extremes level_at parameters printed
}

proc sequence::check_trace {times values} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "sequence: a trace needs matching time and value lists of two points or more"
    }
    set previous {}
    foreach time $times value $values {
        foreach field [list $time $value] {
            if {![string is double -strict $field] || [string tolower $field] in {nan -nan inf -inf}} {
                error "sequence: '$field' is not a number"
            }
        }
        if {$previous ne "" && $time < $previous} {
            error "sequence: time runs backwards at $time"
        }
        set previous $time
    }
}

# wrdata columns, a time and a value for each name, as a dict of {times values}
proc sequence::traces {path names} {
    set rows [measure::read_columns $path [expr {2 * [llength $names]}]]
    set result [dict create]
    set index 0
    foreach name $names {
        set times {}
        set values {}
        foreach row $rows {
            lappend times [lindex $row [expr {2 * $index}]]
            lappend values [lindex $row [expr {2 * $index + 1}]]
        }
        if {$index > 0 && $times ne [lindex [dict get $result [lindex $names 0]] 0]} {
            error "sequence: $name in $path has its own time points"
        }
        dict set result $name [list $times $values]
        incr index
    }
    return $result
}

# threshold crossings as {time rise|fall}, interpolated
proc sequence::edges {times values threshold} {
    check_trace $times $values
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set was [expr {$previous_value > $threshold}]
        set is [expr {$value > $threshold}]
        if {$was != $is} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($threshold - $previous_value) / double($value - $previous_value)}]
            lappend edges [list $crossing [expr {$is ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# first edge of a direction at or after a time, or nothing
proc sequence::first_edge {edges direction after} {
    if {$direction ni {rise fall}} {
        error "sequence: edge direction '$direction' is neither rise nor fall"
    }
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq $direction && $time >= $after} {
            return $time
        }
    }
    return {}
}

# last rising edge strictly between two times, or nothing
proc sequence::last_rise {edges after before} {
    set last {}
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq "rise" && $time > $after && $time < $before} {
            set last $time
        }
    }
    return $last
}

# intervals above a threshold as {start end}, open ones closed at the trace's ends
proc sequence::high_intervals {times values threshold} {
    set edges [edges $times $values $threshold]
    set intervals {}
    set start [expr {[lindex $values 0] > $threshold ? [lindex $times 0] : ""}]
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq "rise"} {
            set start $time
        } else {
            lappend intervals [list $start $time]
            set start {}
        }
    }
    if {$start ne ""} {
        lappend intervals [list $start [lindex $times end]]
    }
    return $intervals
}

# intervals where both lists of intervals hold
proc sequence::overlap {first second} {
    set result {}
    foreach a $first {
        lassign $a a_start a_end
        foreach b $second {
            lassign $b b_start b_end
            set start [expr {max($a_start, $b_start)}]
            set end [expr {min($a_end, $b_end)}]
            if {$end > $start} {
                lappend result [list $start $end]
            }
        }
    }
    return $result
}

# longest interval as {length start}, or {0 {}} for none
proc sequence::longest {intervals} {
    set worst [list 0 {}]
    foreach interval $intervals {
        lassign $interval start end
        if {$end < $start} {
            error "sequence: interval $interval ends before it starts"
        }
        if {$end - $start > [lindex $worst 0]} {
            set worst [list [expr {$end - $start}] $start]
        }
    }
    return $worst
}

# interpolated value; the times must rise, as edges and traces check
proc sequence::level_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "sequence: a trace needs matching time and value lists of two points or more"
    }
    if {![string is double -strict $time] || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "sequence: time $time is outside the trace"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    set time_0 [lindex $times $index]
    set value_0 [lindex $values $index]
    if {$time_0 == $time || $index == $count - 1} {
        return [expr {double($value_0)}]
    }
    set time_1 [lindex $times [expr {$index + 1}]]
    set value_1 [lindex $values [expr {$index + 1}]]
    return [expr {$value_0 + ($value_1 - $value_0) * ($time - $time_0) / double($time_1 - $time_0)}]
}

# least and greatest value from one time to another, the ends interpolated
proc sequence::extremes {times values from to} {
    if {$to < $from} {
        error "sequence: window from $from to $to runs backwards"
    }
    set first [level_at $times $values $from]
    set last [level_at $times $values $to]
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]
    set index [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    set stop [lsearch -sorted -real -bisect $times $to]
    for {} {$index <= $stop} {incr index} {
        set value [lindex $values $index]
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [list $low $high]
}

# a whole number of at least least, printed once as label = number
proc sequence::count {text label least} {
    set matches [regexp -all -inline -line "^$label = (\\S+)\$" $text]
    if {[llength $matches] != 2} {
        error "sequence: $label is printed [expr {[llength $matches] / 2}] times"
    }
    set value [lindex $matches 1]
    if {![string is integer -strict $value] || $value < $least} {
        error "sequence: $label is '$value', not a count"
    }
    return $value
}

# the sequencer's parameters, as the reset test prints them
proc sequence::parameters {text names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [sequence::count $text "parameter $name" 1]
    }
    return $result
}

# a whole number printed once as name = number
proc sequence::printed {text name} {
    return [sequence::count $text $name 0]
}

# longest time that a signal is high while another is low, within a window, as {length start}
proc sequence::high_while_low {high_trace low_trace threshold from to} {
    lassign $low_trace times values
    set inverted [lmap value $values {expr {2.0 * $threshold - $value}}]
    set both [overlap [high_intervals {*}$high_trace $threshold] [high_intervals $times $inverted $threshold]]
    return [longest [overlap $both [list [list $from $to]]]]
}

# time from the output settling within a fraction of its value at final_time to READY,
# negative when READY comes first
proc sequence::ready_margin {times values enable ready final_time fraction} {
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $enable && $time <= $final_time} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < 2} {
        error "sequence: no output samples from $enable to $final_time"
    }
    set final [level_at $times $values $final_time]
    return [expr {$ready - $enable - [measure::settle_time $window_times $window_values $final $fraction $enable]}]
}
