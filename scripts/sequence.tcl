package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval sequence {
    namespace export traces edges first_edge last_rise high_intervals overlap longest extremes level_at parameters printed vcd value_at event_edges event_intervals most_high ready_due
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

# the first time READY may rise, the latest of the reference edges each plus its count
# of cycles at 1 us a cycle, given as edge count pairs; nothing when an edge is missing
proc sequence::ready_due {waits} {
    if {[llength $waits] == 0 || [llength $waits] % 2} {
        error "sequence: READY waits need edge and count pairs, not '$waits'"
    }
    set due {}
    set missing 0
    foreach {edge count} $waits {
        if {![string is integer -strict $count] || $count < 1} {
            error "sequence: '$count' is not a count of cycles"
        }
        if {$edge eq ""} {
            set missing 1
        } elseif {![string is double -strict $edge] || [string tolower $edge] in {nan -nan inf -inf}} {
            error "sequence: edge '$edge' is not a time"
        } elseif {$due eq "" || $edge + $count > $due} {
            set due [expr {$edge + $count}]
        }
    }
    return [expr {$missing ? "" : $due}]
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

# one-bit nets of a value-change dump as a dict of name {{time value} ...}, times in us
proc sequence::vcd {text} {
    set scales {s 1e6 ms 1e3 us 1 ns 1e-3 ps 1e-6 fs 1e-9}
    set scale {}
    set names [dict create]
    set result [dict create]
    set time {}
    set header 1
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$header} {
            if {[regexp {^\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end$} $line -> factor unit]} {
                set scale [expr {$factor * [dict get $scales $unit]}]
            } elseif {[regexp {^\$var\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\$end$} $line -> width code name]} {
                if {$width != 1} {
                    error "sequence: $name is $width bits wide, not one"
                }
                dict set names $code $name
                dict set result $name {}
            } elseif {$line eq {$enddefinitions $end}} {
                set header 0
            }
            continue
        }
        if {$line in {$dumpvars $end}} continue
        if {[regexp {^#([0-9]+)$} $line -> stamp]} {
            if {$scale eq ""} {
                error "sequence: the dump has no timescale"
            }
            set stamp [expr {$stamp * $scale}]
            if {$time ne "" && $stamp < $time} {
                error "sequence: the dump's time runs backwards at $stamp us"
            }
            set time $stamp
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value code] && [dict exists $names $code]} {
            dict lappend result [dict get $names $code] [list [expr {$time eq "" ? 0.0 : $time}] [string tolower $value]]
        } else {
            error "sequence: unread line in the dump: $line"
        }
    }
    if {$header} {
        error "sequence: the dump has no definitions"
    }
    dict for {name events} $result {
        if {[llength $events] == 0} {
            error "sequence: $name has no value in the dump"
        }
    }
    return $result
}

# value of an event list at a time, the last event at or before it counting
proc sequence::value_at {events time} {
    set value {}
    foreach event $events {
        lassign $event at level
        if {$at > $time} break
        set value $level
    }
    if {$value eq ""} {
        error "sequence: no value at $time, before the first event"
    }
    return $value
}

# an event list's rises to 1 and falls from 1, as edges
proc sequence::event_edges {events} {
    set edges {}
    set previous {}
    foreach event $events {
        lassign $event time value
        if {$previous ne "" && $value ne $previous} {
            if {$value eq "1"} {
                lappend edges [list $time rise]
            } elseif {$previous eq "1"} {
                lappend edges [list $time fall]
            }
        }
        set previous $value
    }
    return $edges
}

# intervals in which an event list holds a level, an open one closed at end
proc sequence::event_intervals {events end {level 1}} {
    set intervals {}
    set start {}
    foreach event $events {
        lassign $event time value
        if {$value eq $level && $start eq ""} {
            set start $time
        } elseif {$value ne $level && $start ne ""} {
            lappend intervals [list $start $time]
            set start {}
        }
    }
    if {$start ne "" && $end > $start} {
        lappend intervals [list $start $end]
    }
    return $intervals
}

# most lists of intervals that hold at once for longer than shortest, as {count start}
proc sequence::most_high {lists shortest} {
    set changes {}
    foreach intervals $lists {
        foreach interval $intervals {
            lassign $interval start end
            if {$end < $start} {
                error "sequence: interval $interval ends before it starts"
            }
            lappend changes [list $start 1] [list $end -1]
        }
    }
    set changes [lsort -real -index 0 $changes]
    set count 0
    set worst [list 0 {}]
    set index 0
    set total [llength $changes]
    while {$index < $total} {
        set time [lindex $changes $index 0]
        while {$index < $total && [lindex $changes $index 0] == $time} {
            incr count [lindex $changes $index 1]
            incr index
        }
        if {$index < $total && $count > [lindex $worst 0] && [lindex $changes $index 0] - $time > $shortest} {
            set worst [list $count $time]
        }
    }
    return $worst
}
