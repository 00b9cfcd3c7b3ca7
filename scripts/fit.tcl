package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    namespace export number curvature time_constant cascade_settle start_constant amplifier_output \
        amplifier_gains coupling gain_error hold_rates worst_error
}

proc fit::number {name value} {
    if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
        error "fit: $name is '$value', not a number"
    }
    return $value
}

# second-order term of a curve through three rising points, relative to its slope at the
# middle point, so that y = y1 + slope (u + curvature u^2) with u = x - x1
proc fit::curvature {xs ys} {
    if {[llength $xs] != 3 || [llength $ys] != 3} {
        error "fit: a curvature needs three points"
    }
    foreach x $xs y $ys {
        number x $x
        number y $y
    }
    lassign $xs x0 x1 x2
    lassign $ys y0 y1 y2
    if {!($x0 < $x1 && $x1 < $x2)} {
        error "fit: the points must rise in x"
    }
    set first [expr {($y1 - $y0) / double($x1 - $x0)}]
    set second [expr {($y2 - $y1) / double($x2 - $x1)}]
    set bend [expr {($second - $first) / double($x2 - $x0)}]
    set slope [expr {$first + $bend * ($x1 - $x0)}]
    if {$slope == 0} {
        error "fit: the curve is flat at its middle point"
    }
    return [expr {$bend / $slope}]
}

# time constant of a first-order settling that takes settle seconds from start to within
# fraction of final
proc fit::time_constant {settle start final fraction} {
    foreach {name value} [list settle $settle start $start final $final fraction $fraction] {
        number $name $value
    }
    if {$settle <= 0} {
        error "fit: settling time $settle is not positive"
    }
    if {$fraction <= 0 || $fraction >= 1} {
        error "fit: band fraction $fraction is outside 0 to 1"
    }
    set band [expr {$fraction * abs($final)}]
    set step [expr {abs($final - $start)}]
    if {$step <= $band} {
        error "fit: the step of $step is within the band of $band"
    }
    return [expr {$settle / log($step / $band)}]
}

# time for two first-order lags in cascade to reach a band of ratio times the step
proc fit::cascade_settle {first second ratio} {
    number first $first
    number second $second
    number ratio $ratio
    if {$first <= 0 || $second <= 0} {
        error "fit: time constants must be positive"
    }
    if {$ratio <= 0 || $ratio >= 1} {
        error "fit: band ratio $ratio is outside 0 to 1"
    }

    # the remainder falls monotonically, so the last crossing is found by bisection
    set low 0.0
    set high [expr {($first + $second) * (log(1.0 / $ratio) + 10)}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[cascade_remainder $first $second $middle] > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc fit::cascade_remainder {first second time} {
    if {abs($first - $second) < 1e-9 * ($first + $second)} {
        return [expr {(1 + $time / $first) * exp(-$time / $first)}]
    }
    return [expr {($first * exp(-$time / $first) - $second * exp(-$time / $second)) / ($first - $second)}]
}

# first lag of a cascade whose second lag is tau and that settles to ratio of its step in settle
proc fit::start_constant {settle tau ratio} {
    number settle $settle
    set alone [cascade_settle [expr {1e-6 * $tau}] $tau $ratio]
    if {$settle <= $alone} {
        error "fit: a wake of $settle s is quicker than the loop alone allows ($alone s)"
    }
    set low [expr {1e-6 * $tau}]
    set high [expr {$settle}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        if {[cascade_settle $middle $tau $ratio] < $settle} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Difference amplifier from its blocks: open-loop gain A, array coefficients (P = a S + p0,
# N = d R + e OUT + n0) and the op-amp's input offset. OUT = A (P - N + offset).
proc fit::amplifier_output {open_loop a d e p0 n0 offset s r} {
    foreach {name value} [list open_loop $open_loop a $a d $d e $e p0 $p0 n0 $n0 offset $offset s $s r $r] {
        number $name $value
    }
    if {$open_loop <= 0 || $e <= 0} {
        error "fit: open-loop gain $open_loop and feedback share $e must be positive"
    }
    return [expr {$open_loop * ($a * $s - $d * $r + $p0 - $n0 + $offset) / (1 + $open_loop * $e)}]
}

# gains from S and from R, {sensing reference}
proc fit::amplifier_gains {open_loop a d e} {
    foreach {name value} [list open_loop $open_loop a $a d $d e $e] {
        number $name $value
    }
    if {$open_loop <= 0 || $e <= 0} {
        error "fit: open-loop gain $open_loop and feedback share $e must be positive"
    }
    set loop [expr {1 + $open_loop * $e}]
    return [list [expr {$open_loop * $a / $loop}] [expr {$open_loop * $d / $loop}]]
}

# share of the surface that reaches the gate, the series stack over all the gate's capacitance
proc fit::coupling {stack total} {
    number stack $stack
    number total $total
    if {$stack <= 0 || $total <= 0} {
        error "fit: capacitances $stack and $total must be positive"
    }
    if {$stack > $total} {
        error "fit: the stack of $stack F exceeds the gate's $total F"
    }
    return [expr {double($stack) / $total}]
}

proc fit::gain_error {model transistors} {
    number model $model
    number transistors $transistors
    if {$transistors == 0} {
        error "fit: the transistors give no gain"
    }
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

# Loss rates of a hold bench run from its values.csv, at one corner, temperature and
# electrode level, as {cm_loss_mv differential_loss_mv} per second of sleep
proc fit::hold_rates {text corner temp refe} {
    set found [dict create]
    foreach entry [measure::values $text] {
        lassign $entry row where value
        if {$row ni {hold_cm_loss hold_differential_loss}} continue
        set words [split $where]
        if {[lindex $words 0] ne $corner} continue
        set settings [dict create]
        foreach word [lrange $words 1 end] {
            lassign [split $word =] key setting
            dict set settings $key $setting
        }
        if {![dict exists $settings temp] || ![dict exists $settings refe]} {
            error "fit: row $row at '$where' names no temperature and electrode level"
        }
        if {[dict get $settings temp] != $temp || [dict get $settings refe] != $refe} continue
        if {[dict exists $found $row]} {
            error "fit: row $row at '$where' is given twice"
        }
        dict set found $row $value
    }
    foreach row {hold_cm_loss hold_differential_loss} {
        if {![dict exists $found $row]} {
            error "fit: no $row at $corner, $temp C and electrode $refe V"
        }
    }
    return [list [dict get $found hold_cm_loss] [dict get $found hold_differential_loss]]
}

# the difference of largest size between two lists, with its sign and index, {difference index}
proc fit::worst_error {expected actual} {
    if {[llength $expected] == 0 || [llength $expected] != [llength $actual]} {
        error "fit: [llength $expected] expected values against [llength $actual]"
    }
    set worst {}
    set index 0
    foreach want $expected got $actual {
        number expected $want
        number actual $got
        set difference [expr {$got - $want}]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 0])} {
            set worst [list $difference $index]
        }
        incr index
    }
    return $worst
}
