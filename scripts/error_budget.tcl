# error budget of a reading, from the values of one whole sign-off run
source [file join [file dirname [info script]] measure.tcl]

namespace eval budget {}

# spec/values.csv as {row {{where value} ...}}
proc budget::read_values {text} {
    set values {}
    foreach entry [measure::values $text] {
        lassign $entry row where value
        dict lappend values $row [list $where $value]
    }
    return $values
}

proc budget::entries {values row} {
    if {![dict exists $values $row]} {
        error "budget: no row $row in the run"
    }
    return [dict get $values $row]
}

# least and greatest value of a row, each with where it was found
proc budget::span {values row} {
    set entries [lsort -real -index 1 [budget::entries $values $row]]
    return [list [lindex $entries 0] [lindex $entries end]]
}

# value of largest magnitude, with where it was found
proc budget::largest {values row} {
    return [budget::largest_of [budget::entries $values $row]]
}

proc budget::value_at {values row where} {
    foreach entry [budget::entries $values $row] {
        if {[lindex $entry 0] eq $where} {
            return [lindex $entry 1]
        }
    }
    error "budget: no row $row at $where"
}

# error at the surface that a common-mode step leaves after the rejection
proc budget::rejected {step_mv rejection_db} {
    return [expr {$step_mv * 10.0 ** (-$rejection_db / 20.0)}]
}

# largest gain error against the nominal, times the distance from the calibration point
proc budget::gain_error {nominal gains distance_mv} {
    if {$nominal <= 0} {
        error "budget: nominal gain $nominal"
    }
    set worst 0.0
    foreach gain $gains {
        set worst [expr {max($worst, abs(double($gain) / $nominal - 1.0))}]
    }
    return [expr {$worst * $distance_mv}]
}

proc budget::to_ph {surface_mv sensitivity_mv} {
    if {$sensitivity_mv <= 0} {
        error "budget: sensitivity $sensitivity_mv"
    }
    return [expr {double($surface_mv) / $sensitivity_mv}]
}

# worst-case sum of the systematic terms and root sum of squares of all
proc budget::totals {terms} {
    set sum 0.0
    set squares 0.0
    foreach term $terms {
        set sum [expr {$sum + abs($term)}]
        set squares [expr {$squares + $term * $term}]
    }
    return [list $sum [expr {sqrt($squares)}]]
}

# entries whose place names a setting, such as temp=37
proc budget::where_matching {values row pattern} {
    set found {}
    foreach entry [budget::entries $values $row] {
        if {[regexp -- $pattern [lindex $entry 0]]} {
            lappend found $entry
        }
    }
    if {[llength $found] == 0} {
        error "budget: no row $row at $pattern"
    }
    return $found
}

proc budget::largest_of {entries} {
    set worst {}
    foreach entry $entries {
        if {$worst eq "" || abs([lindex $entry 1]) > abs([lindex $worst 1])} {
            set worst $entry
        }
    }
    return $worst
}

proc budget::least_of {entries} {
    return [lindex [lsort -real -index 1 $entries] 0]
}

# surface sensitivity at 37 C, span of the nonlinearity row, electrode window and the
# distance of a pH 4 or 10 reading from the pH 7 calibration
set budget::sensitivity_mv 38.0
set budget::span_mv 228.0
set budget::electrode_mv 50.0
set budget::reading_distance_mv [expr {3 * 38.0}]

# ordinary wakes a second between calibrations
set budget::sample_rate 1.0

proc budget::terms {values} {
    set nominal [budget::value_at $values gain tt]
    set terms {}

    set noise [budget::largest $values noise]
    lappend terms [list "Noise of the reading and of the calibration, 3 sigma" noise \
        [lindex $noise 0] [expr {3 * sqrt(2) * [lindex $noise 1] / 1000.0}] random]

    set gains {}
    foreach row {gain function crossing_gain hold_loss_gain} {
        foreach entry [budget::entries $values $row] {
            lappend gains [lindex $entry 1]
        }
    }
    lappend terms [list "Gain over corners, temperature and crossings, at pH 4 or 10" \
        "gain, function, crossing_gain, hold_loss_gain" "against [format %.4g $nominal] V/V at tt" \
        [budget::gain_error $nominal $gains $budget::reading_distance_mv] systematic]

    set inl [budget::largest $values nonlinearity]
    lappend terms [list "Nonlinearity over pH 4 to 10" nonlinearity [lindex $inl 0] \
        [expr {[lindex $inl 1] / 100.0 * $budget::span_mv}] systematic]

    set rejection [budget::least_of [concat [budget::entries $values rejection] [budget::entries $values rejection_tt]]]
    lappend terms [list "Electrode 50 mV from its calibration level" "rejection, rejection_tt" \
        [lindex $rejection 0] [budget::rejected $budget::electrode_mv [lindex $rejection 1]] systematic]

    set supply [budget::largest $values supply_step]
    lappend terms [list "Supply 1.98 V at calibration, 1.62 V at the read" supply_step \
        [lindex $supply 0] [lindex $supply 1] systematic]

    set shift [budget::largest $values crossing_shift]
    lappend terms [list "Temperature and supply crossing at the capacitor corners" crossing_shift \
        [lindex $shift 0] [expr {4.0 * [lindex $shift 1] / $nominal}] systematic]

    set t_cal [budget::least_of [budget::entries $values hold_t_cal]]
    foreach temperature {37 70} {
        set loss [budget::largest_of [budget::where_matching $values hold_differential_loss "temp=$temperature\\M"]]
        lappend terms [list "Differential drift over T_cal ([format %.3g [lindex $t_cal 1]] s) at $temperature C, surface at pH 7" \
            "hold_differential_loss, hold_t_cal" [lindex $loss 0] \
            [expr {[lindex $loss 1] * [lindex $t_cal 1]}] drift$temperature]
    }

    # the hold bench keeps the surface at the calibration pH; the drift rows hold it at pH 4 and 10
    set span [budget::largest_of [concat [budget::entries $values drift_surface] \
        [budget::entries $values drift_surface_low_supply]]]
    lappend terms [list "Differential drift over T_cal ([format %.3g [lindex $t_cal 1]] s) at 70 C, surface at pH 4 or 10" \
        "drift_surface, drift_surface_low_supply, hold_t_cal" [lindex $span 0] \
        [expr {[lindex $span 1] * [lindex $t_cal 1]}] drift70span]

    set wake [budget::largest $values hold_differential_per_wake]
    lappend terms [list "Ordinary wakes over T_cal at one sample a second" "hold_differential_per_wake, hold_t_cal" \
        [lindex $wake 0] [expr {[lindex $wake 1] * [lindex $t_cal 1] * $budget::sample_rate}] systematic]
    return $terms
}

proc budget::document {values run} {
    set terms [budget::terms $values]
    set rows {}
    set systematic {}
    set random 0.0
    set drift 0.0
    foreach term $terms {
        lassign $term name source where surface kind
        lappend rows [list $name $source $where [format %.3f [expr {abs($surface)}]] \
            [format %.4f [expr {abs([budget::to_ph $surface $budget::sensitivity_mv])}]]]
        switch -glob -- $kind {
            random { set random $surface }
            systematic { lappend systematic $surface }
            drift* { set drift [expr {max($drift, abs($surface))}] }
        }
    }
    lassign [budget::totals [concat $systematic $drift]] worst_sum rss_systematic
    set worst [expr {$worst_sum + abs($random)}]
    set rss [expr {sqrt($rss_systematic ** 2 + $random ** 2)}]
    set offset [budget::span $values offset]

    set header [list Term Rows Where "Surface (mV)" pH]
    set text {}
    lappend text "Error budget" "============" ""
    lappend text "This page is generated by scripts/error_budget.tcl from the values of the run ``$run`` and is not edited by hand."
    lappend text ""
    lappend text "A reading is VOUT - VDD/2 of an ordinary wake less the same figure read at the last calibration in the pH 7 buffer, divided by the typical gain and by the surface sensitivity of [format %g $budget::sensitivity_mv] mV/pH at 37 C. The calibration reading removes the channel's untrimmed offset ([format %.1f [lindex $offset 0 1]] to [format %.1f [lindex $offset 1 1]] mV at the surface, 3 sigma of the mismatch run) and the kT/C noise that the reset leaves on the gates, because both are frozen before it is taken. Every other error of a reading at pH 4 or 10 is listed below, referred to the surface and to pH. The figures are the worst of the corners and settings that the run simulates, on the extracted leaves."
    lappend text ""
    lappend text [measure::table $header $rows]
    lappend text ""
    lappend text "Noise is a random term and is given as 3 sigma of the difference of two readings. The differential drift grows from zero at the calibration to the figure shown at the end of T_cal, and only the largest of its three lines enters the totals. The hold bench that gives T_cal and the first two lines keeps the surface at the calibration pH, and the drift bench gives the third with the surface held at pH 4 and 10 after the calibration. The charge that each ordinary wake moves between the gates adds up the same way, and it is carried at one wake a second over T_cal. The worst-case sum is [format %.2f $worst] mV ([format %.3f [expr {$worst / $budget::sensitivity_mv}]] pH), and the root sum of squares is [format %.2f $rss] mV ([format %.3f [expr {$rss / $budget::sensitivity_mv}]] pH)."
    lappend text ""
    lappend text "The differential drift over T_cal and the offset that a crossing of temperature and supply adds at the capacitor corners are the largest terms. The drift is set by the sensor's own leakage onto FGS and by the residual of the reset gates' junctions, and it is proportional to the calibration interval, so a system that calibrates more often than T_cal reduces it in proportion. The crossing term is the change of V_S - V_R at pH 7 between a calibration at one end of 0 to 70 C and 1.62 to 1.98 V and a read at the other, which the gain cannot cancel. The run measures it only across the whole 70 K and 0.36 V."
    lappend text ""
    lappend text "The sensor's own drift, the temperature coefficient of its sensitivity and the reference electrode's own drift are properties of the sensor and the electrode, and they are not part of this budget."
    return [join $text \n]
}

if {[info script] eq $::argv0} {
    lassign $argv values_path run output
    if {$output eq ""} {
        error "usage: error_budget.tcl VALUES_CSV RUN OUTPUT"
    }
    set values [budget::read_values [measure::read_text $values_path]]
    measure::write_text $output [budget::document $values $run]
}
