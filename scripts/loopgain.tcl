package require Tcl 8.6

namespace eval loopgain {
    namespace export voltage_ratio current_ratio middlebrook loop_table \
        low_frequency_db worst break_lines sweep_lines probe_subcircuit
}

# complex numbers as {real imaginary}
proc loopgain::complex {value} {
    if {[llength $value] != 2} {
        error "loopgain: '$value' is not a complex number"
    }
    foreach part $value {
        if {![string is double -strict $part] || [string tolower $part] in {nan -nan inf -inf}} {
            error "loopgain: '$value' is not a complex number"
        }
    }
    return $value
}

proc loopgain::divide {numerator denominator} {
    lassign [complex $numerator] a b
    lassign [complex $denominator] c d
    set size [expr {$c * $c + $d * $d}]
    if {$size == 0} {
        error "loopgain: division by zero"
    }
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

proc loopgain::multiply {first second} {
    lassign [complex $first] a b
    lassign [complex $second] c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# voltage injection: the source sits between the drive side and the load side
proc loopgain::voltage_ratio {drive load} {
    lassign [divide $drive $load] real imaginary
    return [list [expr {-$real}] [expr {-$imaginary}]]
}

# current injection into the load side: through is the current that flows on into the drive side
proc loopgain::current_ratio {through injected} {
    lassign [complex $through] a b
    lassign [complex $injected] c d
    return [divide $through [list [expr {$c - $a}] [expr {$d - $b}]]]
}

# Middlebrook's combination of the two injections
proc loopgain::middlebrook {voltage current} {
    lassign [multiply $voltage $current] product_real product_imaginary
    lassign $voltage tv_real tv_imaginary
    lassign $current ti_real ti_imaginary
    set numerator [list [expr {$product_real - 1}] $product_imaginary]
    set denominator [list [expr {$tv_real + $ti_real + 2}] [expr {$tv_imaginary + $ti_imaginary}]]
    return [divide $numerator $denominator]
}

# voltage rows: frequency, drive and load voltages; current rows: frequency, current on into the drive side
proc loopgain::loop_table {voltage_rows current_rows {injected {1 0}}} {
    set count [llength $voltage_rows]
    if {$count < 2 || $count != [llength $current_rows]} {
        error "loopgain: the voltage and current runs need the same frequencies, two or more"
    }
    set frequencies {}
    set reals {}
    set imaginaries {}
    foreach voltage_row $voltage_rows current_row $current_rows {
        if {[llength $voltage_row] != 5 || [llength $current_row] != 3} {
            error "loopgain: a row of the voltage run needs 5 fields and of the current run 3"
        }
        lassign $voltage_row frequency drive_real drive_imaginary load_real load_imaginary
        lassign $current_row current_frequency through_real through_imaginary
        if {![string is double -strict $frequency] || ![string is double -strict $current_frequency]} {
            error "loopgain: frequency '$frequency' or '$current_frequency' is not a number"
        }
        if {abs($frequency - $current_frequency) > 1e-9 * abs($frequency)} {
            error "loopgain: the runs differ in frequency, $frequency against $current_frequency"
        }
        set voltage [voltage_ratio [list $drive_real $drive_imaginary] [list $load_real $load_imaginary]]
        set current [current_ratio [list $through_real $through_imaginary] $injected]
        lassign [middlebrook $voltage $current] real imaginary
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    return [list $frequencies $reals $imaginaries]
}

proc loopgain::low_frequency_db {reals imaginaries} {
    if {[llength $reals] == 0 || [llength $reals] != [llength $imaginaries]} {
        error "loopgain: no loop gain"
    }
    set magnitude [expr {hypot([lindex $reals 0], [lindex $imaginaries 0])}]
    if {$magnitude <= 0} {
        error "loopgain: loop gain is zero"
    }
    return [expr {20 * log10($magnitude)}]
}

# entry with the smallest first element, a phase margin
proc loopgain::worst {entries} {
    if {[llength $entries] == 0} {
        error "loopgain: nothing to choose from"
    }
    set chosen {}
    foreach entry $entries {
        set value [lindex $entry 0]
        if {![string is double -strict $value]} {
            error "loopgain: '$value' is not a number"
        }
        if {$chosen eq "" || $value < [lindex $chosen 0]} {
            set chosen $entry
        }
    }
    return $chosen
}

# the break: drive is the side that feeds the loop's return, load the side that takes the injection
proc loopgain::break_lines {name drive load} {
    return [list \
        "vbreak_$name $load $drive dc 0 ac 0" \
        "ibreak_$name 0 $load dc 0 ac 0"]
}

# two ac runs, one an injection, each written as a table
proc loopgain::sweep_lines {name drive load sweep stem} {
    return [list \
        "alter vbreak_$name acmag = 1" \
        "alter ibreak_$name acmag = 0" \
        "ac $sweep" \
        "wrdata ${stem}_voltage.txt v($drive) v($load)" \
        "alter vbreak_$name acmag = 0" \
        "alter ibreak_$name acmag = 1" \
        "ac $sweep" \
        "wrdata ${stem}_current.txt i(vbreak_$name)" \
        "alter ibreak_$name acmag = 0"]
}

# netlist lines with continuations joined
proc loopgain::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# copy of a subcircuit whose device gate is cut from its net: the net and the cut gate become two more ports
proc loopgain::probe_subcircuit {text cell probe device net gate} {
    set body {}
    set found 0
    set inside 0
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} {
                error "loopgain: subcircuit $cell is defined twice"
            }
            set found 1
            set inside 1
            set body [list [concat .subckt $probe [lrange $words 2 end] $net $gate]]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            lappend body ".ends $probe"
            set inside 0
            continue
        }
        lappend body $line
    }
    if {!$found} {
        error "loopgain: no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "loopgain: subcircuit $cell has no .ends"
    }

    # the net must exist, the new port must not
    set cut 0
    set uses 0
    for {set index 1} {$index < [llength $body] - 1} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $body $index]]
        foreach word $words {
            if {[string equal -nocase $word $gate]} {
                error "loopgain: $cell already has a net named $gate"
            }
            if {[string equal -nocase $word $net]} {
                incr uses
            }
        }
        if {[string equal -nocase [lindex $words 0] $device]} {
            if {$cut} {
                error "loopgain: device $device appears twice in $cell"
            }
            if {[llength $words] < 5} {
                error "loopgain: device $device in $cell has no gate"
            }
            if {![string equal -nocase [lindex $words 2] $net]} {
                error "loopgain: the gate of $device in $cell is on [lindex $words 2], not $net"
            }
            lset words 2 $gate
            lset body $index [join $words]
            set cut 1
        }
    }
    if {!$cut} {
        error "loopgain: no device $device in $cell"
    }
    if {$uses < 2} {
        error "loopgain: net $net of $cell reaches nothing but the gate of $device"
    }
    return [join $body \n]
}
