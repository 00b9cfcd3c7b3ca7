package require Tcl 8.6
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] held.tcl]
source [file join [file dirname [info script]] crossings_doc.tcl]

namespace eval records {
    namespace export parameters samples
}

# common-mode share of the window between buffer calibrations, as in the hold bench
set share_mv 35

# a .model card's settings, name=value words, as a dict
proc records::parameters {text} {
    set settings [dict create]
    foreach word [regexp -all -inline {\S+} $text] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name setting]} {
            error "records: '$word' is not a parameter setting"
        }
        dict set settings $name [fit::number $name $setting]
    }
    foreach name {gain offset tau tau_start c_hold} {
        if {![dict exists $settings $name]} {
            error "records: the parameters lack $name"
        }
    }
    return $settings
}

# Rows of a wrdata table at the given rising times, read line by line because a day's table
# is large. Each time must appear as a row of its own within tolerance, as a breakpoint does.
proc records::samples {path times {tolerance 1e-9}} {
    if {![file readable $path]} {
        error "records: no file $path"
    }
    if {[llength $times] == 0} {
        error "records: no sample times"
    }
    set channel [open $path r]
    set picked {}
    set index 0
    set wanted [lindex $times 0]
    set previous {}
    set number 0
    while {[gets $channel line] >= 0 && $index < [llength $times]} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        foreach field $fields {
            if {![string is double -strict $field] || [string tolower $field] in {nan -nan inf -inf}} {
                close $channel
                error "records: $path line $number holds '$field', not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            close $channel
            error "records: $path runs backwards at line $number"
        }
        set previous $time

        # the last row at the sample time, after any rows that the step put there before it
        while {$index < [llength $times] && $time > $wanted + $tolerance} {
            if {![info exists last] || abs([lindex $last 0] - $wanted) > $tolerance} {
                close $channel
                error "records: $path has no row at $wanted s"
            }
            lappend picked $last
            unset last
            incr index
            set wanted [lindex $times $index]
        }
        if {$index < [llength $times] && abs($time - $wanted) <= $tolerance} {
            set last $fields
        }
    }
    close $channel
    if {$index < [llength $times] && [info exists last] && abs([lindex $last 0] - $wanted) <= $tolerance} {
        lappend picked $last
        incr index
    }
    if {$index < [llength $times]} {
        error "records: $path has no row at [lindex $times $index] s"
    }
    return $picked
}

proc records::run {name lines} {
    set started [clock milliseconds]
    set log [measure::ngspice $name [join $lines \n]]
    lappend ::run_seconds $name [expr {([clock milliseconds] - $started) / 1000.0}]
    return [held::printed $log]
}

proc records::print {args} {
    set lines {}
    foreach name $args {
        lappend lines "let value_$name = $name" "print value_$name"
    }
    return $lines
}

# the channel model with the sensor on a pwl of the ph and the enable and reset drives
proc records::deck {title temp parameters en rst ph} {
    set card {}
    dict for {name setting} $parameters {
        lappend card "$name=[format %.9g $setting]"
    }
    list "phr_channel records: $title" ".temp $temp" \
        ".model sensor phr_isfet" ".model channel phr_channel_model [join $card { }]" \
        "vsupply vdd 0 $::vdd" "nchannel vdd 0 en fg_rst psi vout hd hc channel" \
        "chd hd 0 [dict get $parameters c_hold]" "chc hc 0 [dict get $parameters c_hold]" "cadc vout 0 2p" \
        "nsensor refe plate shield ph psi sensor" "vplate plate 0 [expr {$::vdd / 2}]" \
        "vshield shield 0 [expr {$::vdd / 2}]" "velectrode electrode 0 0.9" "relectrode electrode refe 10k" \
        "ren en_drive en 1k" "rrst rst_drive fg_rst 1k" \
        "ven en_drive 0 pwl([pwl $en])" "vrst rst_drive 0 pwl([pwl $rst])" "vph ph 0 pwl([pwl $ph])" \
        ".ic v(hd)=0 v(hc)=0" \
        "" "* Gear, because trapezoidal integration rings on the model's lags when a wake late in" \
        "* a long run is taken in steps far longer than the lags" ".options method=gear"
}

# pwl points, six pairs a continuation line
proc records::pwl {points} {
    set lines {}
    set line {}
    foreach {time level} $points {
        lappend line [format %.12g $time] [format %.9g $level]
        if {[llength $line] >= 12} {
            lappend lines [join $line " "]
            set line {}
        }
    }
    if {[llength $line] > 0} {
        lappend lines [join $line " "]
    }
    join $lines "\n+ "
}

# enable and reset points of one wake at time, with its reset when it calibrates
proc records::wake_points {time length calibrate} {
    set en [list [expr {$time + 2e-6}] 0 [expr {$time + 2.002e-6}] $::vdd \
        [expr {$time + $length}] $::vdd [expr {$time + $length + 2e-9}] 0]
    set rst {}
    if {$calibrate} {
        set rst [list [expr {$time + 12e-6}] 0 [expr {$time + 12.002e-6}] $::vdd \
            [expr {$time + 32e-6}] $::vdd [expr {$time + 32.002e-6}] 0]
    }
    list $en $rst
}

# ph 4 to 10 in steps of 0.1 in one wake after a calibration at ph 7
proc records::linearity {parameters} {
    set dwell 30e-6
    set start 40e-6
    set en [list 0 0 2e-6 0 2.002e-6 $::vdd]
    set rst [list 0 0 12e-6 0 12.002e-6 $::vdd 32e-6 $::vdd 32.002e-6 0]
    set ph [list 0 7 [expr {$start - 1e-6}] 7]
    set measures {}
    set names {}
    for {set step 0} {$step <= 60} {incr step} {
        set level [expr {4 + 0.1 * $step}]
        set from [expr {$start + $step * $dwell}]
        lappend ph [expr {$from + 0.5e-6}] $level [expr {$from + $dwell}] $level
        set at [format %.9g [expr {$from + $dwell - 0.2e-6}]]
        lappend measures "meas tran psi_$step find v(psi) at=$at" "meas tran vout_$step find v(vout) at=$at"
        lappend names psi_$step vout_$step
    }
    set stop [expr {$start + 61 * $dwell + 1e-6}]
    lappend en $stop $::vdd
    set lines [deck "linearity, ph 4 to 10 in steps of 0.1" 37 $parameters $en $rst $ph]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" "tran 0.05u [format %.9g $stop] 0 0.1u" \
        {*}$measures {*}[print {*}$names] ".endc" ".end"
    set values [run linearity $lines]
    set phs {}
    set surfaces {}
    set outputs {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend phs [expr {4 + 0.1 * $step}]
        lappend surfaces [fit::number psi_$step [held::value $values psi_$step]]
        lappend outputs [fit::number vout_$step [held::value $values vout_$step]]
    }
    set span [expr {[lindex $surfaces 0] - [lindex $surfaces end]}]
    list \
        [list "points" 61 ""] \
        [list "surface span, ph 4 to 10" [format %.2f [expr {1000 * $span}]] mV] \
        [list "sensitivity, endpoints" [format %.2f [expr {1000 * $span / 6}]] mV/pH] \
        [list "output span" [format %.4f [expr {[lindex $outputs end] - [lindex $outputs 0]}]] V] \
        [list "gain, endpoints" [format %.4f [held::gain [lindex $outputs 0] [lindex $outputs end] \
            [lindex $surfaces 0] [lindex $surfaces end]]] V/V] \
        [list "nonlinearity against the surface, endpoint line" [format %.4f [measure::endpoint_inl $surfaces $outputs]] "% of span"] \
        [list "nonlinearity against the ph, endpoint line" [format %.4f [measure::endpoint_inl $phs $outputs]] "% of span"]
}

# a calibration, T_cal of sleep and a wake at ph 7 with the loss rates of one hold case
proc records::drift {parameters temp refe} {
    lassign [fit::hold_rates $::hold_text tt $temp $refe] common differential
    set interval [held::interval $::share_mv $common]
    dict set parameters drift_common [expr {1e-3 * $common}]
    dict set parameters drift_differential [expr {-1e-3 * $differential}]
    lassign [wake_points 0 100e-6 1] en rst
    set en [concat [list 0 0] $en]
    set rst [concat [list 0 0] $rst]
    lassign [wake_points $interval 100e-6 0] wake
    lappend en {*}$wake
    set stop [expr {$interval + 110e-6}]
    set name drift_[string map {. p} "${temp}_$refe"]
    set lines [deck "drift over T_cal at $temp C, electrode $refe V" $temp $parameters $en $rst [list 0 7]]
    lappend lines ".control" "set num_threads=1" "set numdgt=10" \
        "tran 0.1u [format %.9g $stop] 0 [format %.6g [expr {$interval / 2000}]]" \
        "meas tran vout_cal find v(vout) at=95u" "meas tran vout_read find v(vout) at=[format %.12g [expr {$interval + 95e-6}]]" \
        "meas tran hc_read find v(hc) at=[format %.12g [expr {$interval + 95e-6}]]" \
        {*}[print vout_cal vout_read hc_read] ".endc" ".end"
    set values [run $name $lines]
    set shift [expr {[fit::number vout_read [held::value $values vout_read]] - [fit::number vout_cal [held::value $values vout_cal]]}]
    set gain [dict get $parameters gain]
    list $temp $refe [format %.4f $common] [format %.4f $differential] [format %.1f $interval] \
        [format %.2f [expr {1000 * [fit::number hc_read [held::value $values hc_read]]}]] \
        [format %.3f [expr {1000 * $shift}]] [format %.3f [expr {1000 * $shift / $gain}]] \
        [format %.3f [expr {$differential * $interval}]]
}

# a day of samples every period seconds at 37 C, a calibration in the ph 7 buffer in place of
# every count-th sample, count the most whole periods within T_cal
proc records::day {parameters refe period} {
    set temp 37
    lassign [fit::hold_rates $::hold_text tt $temp $refe] common differential
    set interval [held::interval $::share_mv $common]
    set count [expr {int(floor($interval / $period))}]
    if {$count < 1} {
        error "records: T_cal of $interval s is shorter than the sample period"
    }
    dict set parameters drift_common [expr {1e-3 * $common}]
    dict set parameters drift_differential [expr {-1e-3 * $differential}]

    # tissue ph over the day, buffer at ph 7 on every calibration
    set day 86400.0
    set pi [expr {acos(-1)}]
    set en {0 0}
    set rst {0 0}
    set ph {0 7}
    set reads {}
    set kinds {}
    set wakes [expr {int($day / $period)}]
    for {set wake 0} {$wake < $wakes} {incr wake} {
        set time [expr {$wake * $period + 0.01}]
        set calibrate [expr {$wake % $count == 0}]
        set level [expr {$calibrate ? 7.0 : 7.4 + 0.3 * sin(2 * $pi * $time / $day)}]
        lassign [wake_points $time 100e-6 $calibrate] wake_en wake_rst
        set read [expr {$time + 95e-6}]

        # the read is a point of the enable, so the simulator stops on it
        set wake_en [linsert $wake_en 4 $read $::vdd]
        lappend en {*}$wake_en
        lappend rst {*}$wake_rst
        lappend ph [expr {$time - 0.005}] $level
        lappend reads $read
        lappend kinds $calibrate
    }
    set stop [expr {[lindex $reads end] + 10e-6}]
    set lines [deck "a day of samples every $period s, calibration every $count samples" $temp $parameters $en $rst $ph]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set numdgt=10" \
        "save v(vout) v(psi) v(hc)" "tran 1u [format %.9g $stop] 0 [format %.6g [expr {$period / 4}]]" \
        "wrdata day.txt v(vout) v(psi) v(hc)" ".endc" ".end"
    run day $lines
    set rows [samples [file join day day.txt] $reads 1e-9]

    # each read against the ideal transfer from the last calibration
    set gain [dict get $parameters gain]
    set offset [dict get $parameters offset]
    set expected {}
    set actual {}
    set times {}
    set held_worst 0.0
    foreach row $rows calibrate $kinds {
        lassign $row time vout psi hc
        set held_worst [expr {max($held_worst, abs($hc))}]
        if {$calibrate} {
            set surface $psi
            continue
        }
        if {![info exists surface]} {
            error "records: a read comes before the first calibration"
        }
        lappend expected [expr {1000 * ($psi - $surface)}]
        lappend actual [expr {1000 * ($vout - $::vdd / 2 - $offset) / $gain}]
        lappend times $time
    }
    lassign [fit::worst_error $expected $actual] worst index
    list $refe $period $count [llength $times] [expr {[llength $rows] - [llength $times]}] \
        [format %.1f $interval] [format %.3f $worst] [format %.0f [lindex $times $index]] \
        [format %.3f [expr {$differential * ($count - 1) * $period}]] [format %.2f [expr {1000 * $held_worst}]]
}

# the page, with every record's failure as it was raised
proc records::page {revision hold_command model_command results failures seconds} {
    set lines {}
    lappend lines "Model records" "=============" ""
    lappend lines "This page is generated by scripts/records.tcl from \`make records\` on revision $revision and is not edited by hand. The model's parameters come from the run \`\`$model_command\`\` (the model bench's block runs at tt, 37 C and 1.8 V), and the loss rates of the held gates from the run \`\`$hold_command\`\` (the hold bench's loss per 1 s of sleep at tt, on the extracted leaves). Every record drives the channel model and the sensor model with clock-free pwl sources for the enable, the reset and the ph, and runs outside CI."
    lappend lines ""
    lappend lines "The model carries the loss per 1 s of sleep as a constant rate. HD, the stored surface potential, moves against the differential loss, and HC moves with the common-mode loss, so a read after t seconds of sleep is off by the differential loss times t at the surface. T_cal is the sleep that moves the held common mode by 35 mV."
    lappend lines ""

    lappend lines "Linearity" "---------" ""
    lappend lines "One wake after a calibration at ph 7 steps the sensor from ph 4 to 10 in 61 steps of 0.1. The nonlinearity is the largest distance of the output from its endpoint line, in percent of the output span. Against the ph it holds the sensor's own bend as well."
    lappend lines ""
    if {[dict exists $results linearity]} {
        lappend lines [measure::table {Figure Value Unit} [dict get $results linearity]] ""
    } else {
        lappend lines "The record failed (see Failures)." ""
    }

    lappend lines "Drift over T_cal" "----------------" ""
    lappend lines "Each case calibrates at ph 7, sleeps for its T_cal and wakes at ph 7. Loss rates are in mV per second of sleep, the common-mode one at the gates awake and the differential one at the surface. The read's shift is given at the output and at the surface, beside the differential loss times T_cal."
    lappend lines ""
    if {[dict exists $results drift]} {
        lappend lines [measure::table {"Temperature (C)" "Electrode (V)" "Common-mode loss (mV/s)" "Differential loss (mV/s)" "T_cal (s)" "HC at read (mV)" "Shift at output (mV)" "Shift at surface (mV)" "Loss times T_cal (mV)"} \
            [dict get $results drift]] ""
    } else {
        lappend lines "No case ran (see Failures)." ""
    }

    lappend lines "A day of samples" "----------------" ""
    lappend lines "The channel wakes every sample period for a day at 37 C with the tissue at ph 7.4 plus 0.3 times a sine of one day. Every calibration wake takes the place of a sample and is held in a ph 7 buffer, and calibrations come every count samples, the most whole periods within T_cal. The error is each read, referred to the surface through the model's gain and offset, against the change of surface potential since the last calibration, and the last read before a calibration has slept for count less one periods."
    lappend lines ""
    if {[dict exists $results day]} {
        lappend lines [measure::table {"Electrode (V)" "Period (s)" "Count" "Reads" "Calibrations" "T_cal (s)" "Worst error (mV)" "At (s)" "Loss times last sleep (mV)" "Largest HC (mV)"} \
            [dict get $results day]] ""
    } else {
        lappend lines "The record failed (see Failures)." ""
    }

    lappend lines "Run time" "--------" ""
    set table {}
    foreach {name time} $seconds {
        lappend table [list $name [format %.1f $time]]
    }
    if {[llength $table] > 0} {
        lappend lines "Wall time of each ngspice run, one thread." "" [measure::table {Run "Time (s)"} $table] ""
    }

    lappend lines "Failures" "--------" ""
    if {[llength $failures] == 0} {
        lappend lines "Every record ran." ""
    } else {
        foreach failure $failures {
            lappend lines "- [string map {* \\*} $failure]"
        }
        lappend lines ""
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 8} {
        puts stderr "usage: records.tcl FOLDER REVISION HOLD_COMMAND HOLD_STATUS MODEL_COMMAND MODEL_STATUS PARAMETERS OUTPUT"
        exit 2
    }
    lassign $argv folder revision hold_command hold_status model_command model_status parameters_path output
    set root [pwd]
    set vdd 1.8
    set results [dict create]
    set failures {}
    set run_seconds {}

    if {$hold_status != 0} {
        lappend failures "the hold run exited with $hold_status, see [file join $folder hold.log]"
    }
    if {$model_status != 0} {
        lappend failures "the model run exited with $model_status, see [file join $folder model.log]"
    }
    try {
        set hold_text [measure::read_text [file join $folder hold spec values.csv]]
        set parameters [records::parameters [measure::read_text $parameters_path]]
        set osdi [measure::osdi_lines $root {phr_isfet phr_channel_model}]
        cd $folder
        measure::write_text .spiceinit [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
            "set ngbehavior=hsa" {*}$osdi] \n]

        if {[catch {dict set results linearity [records::linearity $parameters]} message]} {
            lappend failures "linearity: $message"
        }
        foreach temp {37 70} {
            foreach refe {0.6 1.2} {
                if {[catch {dict lappend results drift [records::drift $parameters $temp $refe]} message]} {
                    lappend failures "drift at $temp C, electrode $refe V: $message"
                }
            }
        }
        if {[catch {dict lappend results day [records::day $parameters 0.6 10]} message]} {
            lappend failures "day: $message"
        }
    } on error {message} {
        lappend failures $message
    }
    cd $root
    measure::write_text $output [records::page $revision $hold_command $model_command $results $failures $run_seconds]
    puts [measure::read_text $output]
    exit [expr {[llength $failures] > 0}]
}
