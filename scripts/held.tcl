package require Tcl 8.6
source [file join [file dirname [info script]] loopgain.tcl]

namespace eval held {
    namespace export printed value gain worst_in_window least largest_magnitude follower_window \
        window_margins saturation_margin sleep_shift interval subckt_lines has_subckt gate_devices \
        device_ratio scale_junctions
}

# lines "value_NAME = NUMBER" that a deck prints, as a dict
proc held::printed {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^value_(\S+)\s*=\s*(\S+)\s*$} $line -> name number]} continue
        if {![string is double -strict $number] || [string tolower $number] in {nan -nan inf -inf}} {
            error "held: $name is '$number', not a number"
        }
        if {[dict exists $values $name]} {
            error "held: $name is printed twice"
        }
        dict set values $name $number
    }
    return $values
}

proc held::value {values name} {
    if {![dict exists $values $name]} {
        error "held: no value $name"
    }
    return [dict get $values $name]
}

# output over surface potential between two reads
proc held::gain {out_first out_second surface_first surface_second} {
    set span [expr {double($surface_first) - $surface_second}]
    if {abs($span) < 1e-6} {
        error "held: the surface did not move between the reads"
    }
    return [expr {($out_first - $out_second) / $span}]
}

# the value nearest to an edge of the window, or furthest outside it
proc held::worst_in_window {values low high} {
    if {[llength $values] == 0} {
        error "held: nothing to choose from"
    }
    if {$low >= $high} {
        error "held: window $low to $high is empty"
    }
    set chosen {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "held: '$value' is not a number"
        }
        set room [expr {min($value - $low, $high - $value)}]
        if {$chosen eq "" || $room < $chosen_room} {
            set chosen $value
            set chosen_room $room
        }
    }
    return $chosen
}

proc held::least {values} {
    if {[llength $values] == 0} {
        error "held: nothing to choose from"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "held: '$value' is not a number"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

# the value of largest size, with its sign
proc held::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "held: nothing to choose from"
    }
    set chosen {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "held: '$value' is not a number"
        }
        if {$chosen eq "" || abs($value) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

# Follower window from a sweep of its gate: the output span over which the incremental
# gain stays at 0.98 or more (the follower window note's slope), taken over gate steps of
# step volts. Returns {bottom top}.
proc held::follower_window {gates outs {step 0.005} {floor 0.98}} {
    set count [llength $gates]
    if {$count < 3 || $count != [llength $outs]} {
        error "held: a window needs matching gate and output lists"
    }
    foreach value [concat $gates $outs] {
        if {![string is double -strict $value]} {
            error "held: '$value' is not a number"
        }
    }

    # segments of at least one step of gate travel
    set segments {}
    set anchor_gate [lindex $gates 0]
    set anchor_out [lindex $outs 0]
    foreach gate [lrange $gates 1 end] out [lrange $outs 1 end] {
        set travel [expr {$gate - $anchor_gate}]
        if {abs($travel) < $step} continue
        lappend segments [list [expr {($out - $anchor_out) / $travel}] $anchor_out $out]
        set anchor_gate $gate
        set anchor_out $out
    }
    if {[llength $segments] == 0} {
        error "held: the gate never moved by $step V"
    }

    # longest run of following segments, which must end inside the sweep
    set best {}
    set run {}
    set index 0
    foreach segment $segments {
        if {[lindex $segment 0] >= $floor} {
            if {[llength $run] == 0} {
                set first $index
            }
            lappend run $segment
            if {[llength $run] > [llength $best]} {
                set best $run
                set best_first $first
            }
        } else {
            set run {}
        }
        incr index
    }
    if {[llength $best] == 0} {
        error "held: the follower never follows its gate"
    }
    if {$best_first == 0 || $best_first + [llength $best] == [llength $segments]} {
        error "held: the window reaches an end of the sweep"
    }
    set ends {}
    foreach segment $best {
        lappend ends [lindex $segment 1] [lindex $segment 2]
    }
    return [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# distances of the reads from the window's edges, {bottom top}
proc held::window_margins {window reads} {
    lassign $window bottom top
    if {[llength $window] != 2 || $bottom >= $top} {
        error "held: window '$window' is not a span"
    }
    if {[llength $reads] == 0} {
        error "held: no reads"
    }
    return [list [expr {[least $reads] - $bottom}] [expr {$top - [tcl::mathfunc::max {*}$reads]}]]
}

# V_DS beyond V_DSAT from node voltages, V_DSAT the overdrive above a constant-current
# threshold with a weak-inversion floor
proc held::saturation_margin {type drain source gate threshold {floor 0.1}} {
    foreach value [list $drain $source $gate $threshold] {
        if {![string is double -strict $value]} {
            error "held: '$value' is not a number"
        }
    }
    switch -- $type {
        nfet {set sign 1.0}
        pfet {set sign -1.0}
        default {error "held: device type '$type' is neither nfet nor pfet"}
    }
    set vds [expr {$sign * ($drain - $source)}]
    set overdrive [expr {$sign * ($gate - $source) - abs($threshold)}]
    return [expr {$vds - max($overdrive, $floor)}]
}

# gate offset in sleep that gives the awake offset, with ratio the gate's share of the
# follower's step into sleep (the bootstrapped part of the gate capacitance)
proc held::sleep_shift {awake ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0 || $ratio >= 1} {
        error "held: bootstrap ratio '$ratio' is outside 0 to 1"
    }
    return [expr {$awake * (1.0 - $ratio)}]
}

# time for a loss per second to reach its share
proc held::interval {share loss_per_second} {
    if {![string is double -strict $loss_per_second] || $loss_per_second == 0} {
        error "held: loss '$loss_per_second' gives no interval"
    }
    return [expr {abs($share / double($loss_per_second))}]
}

# body lines of a subcircuit, continuations joined
proc held::subckt_lines {text cell} {
    set body {}
    set inside 0
    set found 0
    foreach line [loopgain::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$found} {
                error "held: subcircuit $cell is defined twice"
            }
            set found 1
            set inside 1
            set body [list $line]
            continue
        }
        if {!$inside} continue
        lappend body $line
        if {$first eq ".ends"} {
            set inside 0
        }
    }
    if {!$found} {
        error "held: no subcircuit $cell"
    }
    if {$inside} {
        error "held: subcircuit $cell has no .ends"
    }
    return $body
}

proc held::has_subckt {text cell} {
    regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text
}

# MOS devices of a cell whose gate is one of nets, as {name type drain gate source bulk model parameters}
proc held::gate_devices {text cell nets} {
    set devices {}
    foreach line [lrange [subckt_lines $text $cell] 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase {[xm]*} [lindex $words 0]]} continue
        set model [lindex $words 5]
        if {[string match -nocase *nfet* $model]} {
            set type nfet
        } elseif {[string match -nocase *pfet* $model]} {
            set type pfet
        } else {
            continue
        }
        if {[lsearch -nocase -exact $nets [lindex $words 2]] < 0} continue
        lappend devices [list [lindex $words 0] $type {*}[lrange $words 1 5] [lrange $words 6 end]]
    }
    if {[llength $devices] == 0} {
        error "held: no device of $cell has its gate on [join $nets { or }]"
    }
    return $devices
}

# W over L from a device's parameters
proc held::device_ratio {parameters} {
    foreach parameter $parameters {
        if {[regexp -nocase {^w=([0-9.eE+-]+[a-z]*)$} $parameter -> width]} {
            set w [number $width]
        }
        if {[regexp -nocase {^l=([0-9.eE+-]+[a-z]*)$} $parameter -> length]} {
            set l [number $length]
        }
    }
    if {![info exists w] || ![info exists l] || $l <= 0} {
        error "held: no W and L in '$parameters'"
    }
    return [expr {double($w) / $l}]
}

# a spice number with its scale
proc held::number {text} {
    if {![regexp -nocase {^([0-9.eE+-]+?)(meg|[afpnumk])?$} $text -> mantissa scale]
            || ![string is double -strict $mantissa]} {
        error "held: '$text' is not a number"
    }
    set factor [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $scale]]
    return [expr {$mantissa * $factor}]
}

# The netlist with the junction on nets of every pfet of a cell scaled by ratio, its area and
# perimeter (ad and pd for a drain on the nets, as and ps for a source), continuations joined.
# Returns the text and the number of junctions scaled.
proc held::scale_junctions {text cell nets ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "held: junction ratio '$ratio' is not a positive number"
    }
    set lines {}
    set inside 0
    set count 0
    foreach line [loopgain::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] >= 6 && [string match -nocase {[xm]*} $first]
                && [string match -nocase *pfet* [lindex $words 5]]} {
            set keys {}
            if {[lsearch -nocase -exact $nets [lindex $words 1]] >= 0} {
                lappend keys ad pd
            }
            if {[lsearch -nocase -exact $nets [lindex $words 3]] >= 0} {
                lappend keys as ps
            }
            foreach key $keys {
                set pattern "(\\s)$key=('\[^'\]*'|\\S+)"
                if {![regexp -nocase -indices $pattern $line -> space value]} {
                    error "held: [lindex $words 0] of $cell has no $key"
                }
                set text_value [string trim [string range $line {*}$value] ']
                set line [string replace $line {*}$value "'$ratio*($text_value)'"]
                incr count
            }
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "held: no pfet of $cell has a junction on [join $nets { or }]"
    }
    return [list [join $lines \n] $count]
}
