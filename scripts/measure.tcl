package require Tcl 8.6

namespace eval measure {
    namespace export setting read_text write_text read_columns values table ngspice osdi_lines endpoint_inl settle_time first_rise unity_crossing phase_margin folded_margin saturation_margin run_folder figure
}

# environment setting that a bench must have
proc measure::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "measure: $name is not set"
    }
    return $::env($name)
}

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# numeric table, a fixed number of columns a row
proc measure::read_columns {path count} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count} {
            error "measure: $path line $number has [llength $line] fields, not $count"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string tolower $field] in {nan -nan inf -inf}} {
                error "measure: $path line $number holds '$field', not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no rows"
    }
    return $rows
}

# one ngspice deck in a folder of its own beside .spiceinit; the log, once it shows no fault
proc measure::ngspice {name text} {
    file mkdir $name
    measure::write_text [file join $name $name.sp] $text
    file copy -force .spiceinit [file join $name .spiceinit]
    set here [pwd]
    cd $name
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set path [file join [pwd] $name $name.log]
    set log [measure::read_text $path]
    if {$failed} {
        error "measure: ngspice failed in $name ($message), see $path"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|\merror:|aborted|singular matrix|no such vector|not found|timestep too small|failed|no convergence} $line]} {
            error "measure: ngspice reported '[string trim $line]' in $name, see $path"
        }
    }
    return $log
}

# .spiceinit lines that load compiled Verilog-A models from build/osdi
proc measure::osdi_lines {root names} {
    set lines {}
    foreach name $names {
        set path [file join $root build osdi $name.osdi]
        if {![file readable $path]} {
            error "measure: no compiled model $path"
        }
        lappend lines "osdi '$path'"
    }
    return $lines
}

# rows of signoff's values.csv as {row where value}; a place may hold a quoted comma
proc measure::values {text} {
    package require csv
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
    }
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "measure: values table starts with '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "measure: values line '$line' is not five fields"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "measure: $row at $where is '$value', not a number"
        }
        lappend rows [list $row $where $value]
    }
    return $rows
}

# reStructuredText simple table
proc measure::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule " "]]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines [join $rule " "]
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
    }
    lappend lines [join $rule " "]
    join $lines \n
}

# largest distance from the endpoint line, in percent of the output span
proc measure::endpoint_inl {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "measure: $count inputs against [llength $ys] outputs"
    }
    if {$count < 3} {
        error "measure: endpoint line needs three points or more"
    }
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set x1 [lindex $xs end]
    set y1 [lindex $ys end]
    if {$x1 == $x0 || $y1 == $y0} {
        error "measure: endpoints span nothing"
    }
    set slope [expr {($y1 - $y0) / double($x1 - $x0)}]
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($y0 + $slope * ($x - $x0)))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / abs($y1 - $y0)}]
}

# time from start until the signal stays within fraction of its final value
proc measure::settle_time {times values final fraction start} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: settling needs matching time and value lists"
    }
    if {$fraction <= 0} {
        error "measure: band fraction must be positive"
    }
    set band [expr {$fraction * abs($final)}]
    set previous_time {}
    foreach time $times {
        if {$previous_time ne "" && $time < $previous_time} {
            error "measure: time runs backwards at $time"
        }
        set previous_time $time
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "measure: the signal ends outside its band"
    }

    # last sample outside the band, then the crossing into it
    set settled $start
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set time [lindex $times $index]
        if {$time < $start} break
        set value [lindex $values $index]
        if {abs($value - $final) > $band} {
            set next_time [lindex $times [expr {$index + 1}]]
            set next_value [lindex $values [expr {$index + 1}]]
            set edge [expr {$value > $final ? $final + $band : $final - $band}]
            set settled [expr {$time + ($next_time - $time) * ($edge - $value) / double($next_value - $value)}]
            break
        }
    }
    return [expr {$settled - $start}]
}

# first upward crossing of level at or after start, interpolated between samples
proc measure::first_rise {times values level start} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: a rise needs matching time and value lists"
    }
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time < $previous_time} {
            error "measure: time runs backwards at $time"
        }
        if {$previous_time ne "" && $time >= $start && $previous_value < $level && $value >= $level} {
            set crossing [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / double($value - $previous_value)}]
            return [expr {max($crossing, $start)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: the signal never rises through $level after $start"
}

# first fall of a loop gain through one, as {frequency phase}: frequency interpolated on log
# scales, phase in degrees and continuous from the lowest frequency
proc measure::unity_crossing {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $reals] || $count != [llength $imaginaries]} {
        error "measure: loop gain needs matching frequency, real and imaginary lists"
    }
    set pi [expr {acos(-1)}]
    set previous_phase {}
    set previous_magnitude {}
    set previous_frequency {}
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        if {$frequency <= 0} {
            error "measure: frequency $frequency is not positive"
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]

        # continuous phase from the first point on
        if {$previous_phase ne ""} {
            if {$frequency <= $previous_frequency} {
                error "measure: frequencies must rise"
            }
            while {$phase - $previous_phase > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous_phase < -180} {set phase [expr {$phase + 360}]}
        } elseif {$magnitude <= 1} {
            error "measure: loop gain is below one at the lowest frequency"
        } elseif {abs($phase) > 90} {
            error "measure: loop gain starts at $phase degrees, so the feedback is positive"
        }

        if {$previous_magnitude ne "" && $magnitude <= 1} {
            if {$magnitude == 0} {
                return [list $frequency $phase]
            }
            set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            return [list \
                [expr {exp(log($previous_frequency) + $share * (log($frequency) - log($previous_frequency)))}] \
                [expr {$previous_phase + $share * ($phase - $previous_phase)}]]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
        set previous_frequency $frequency
    }
    error "measure: loop gain never falls to one"
}

proc measure::phase_margin {frequencies reals imaginaries} {
    return [expr {180 + [lindex [unity_crossing $frequencies $reals $imaginaries] 1]}]
}

# margin from the phase at a crossing, never above 180 deg
proc measure::folded_margin {phase} {
    if {![string is double -strict $phase] || [string tolower $phase] in {nan -nan inf -inf}} {
        error "measure: phase '$phase' is not a number"
    }

    # A loop whose phase climbs to its crossing reads above 0 deg there, the same angle as a
    # phase past -180 deg, so a margin above 180 deg loses whole turns and comes out negative.
    set margin [expr {180.0 + $phase}]
    if {$margin > 180} {
        set margin [expr {$margin - 360 * ceil(($margin - 180) / 360.0)}]
    }
    return $margin
}

# least V_DS - V_DSAT of a list of {name vds vdsat}, as {margin name}; a pfet gives both negative
proc measure::saturation_margin {devices} {
    if {[llength $devices] == 0} {
        error "measure: no devices for a saturation margin"
    }
    set worst {}
    foreach device $devices {
        if {[llength $device] != 3} {
            error "measure: device '$device' needs a name, V_DS and V_DSAT"
        }
        lassign $device name vds vdsat
        foreach value [list $vds $vdsat] {
            if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
                error "measure: device $name gives '$value', not a number"
            }
        }
        if {$vdsat == 0 || $vds * $vdsat < 0} {
            error "measure: device $name has V_DS $vds and V_DSAT $vdsat of unlike sign"
        }
        set margin [expr {abs($vds) - abs($vdsat)}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $name]
        }
    }
    return $worst
}

# run folder: the first argument, else signoff's SIGNOFF_DIR
proc measure::run_folder {arguments} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    error "measure: no run folder given"
}

# name = number, as signoff reads it
proc measure::figure {name value} {
    if {![string is double -strict $value]} {
        error "measure: $name is not a number"
    }
    puts [format "%s = %.6g" $name $value]
}
