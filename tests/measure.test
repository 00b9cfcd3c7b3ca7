package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. scripts measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_table {name rows} {
    makeFile [join $rows \n] $name
}

proc run_script {script folder} {
    exec tclsh [file join $::here .. scripts $script] $folder
}

# bench settings and text files

test setting-present {a setting is read from the environment} -setup {
    set env(PHR_TEST_SETTING) 1.62
} -body {
    measure::setting PHR_TEST_SETTING
} -cleanup {
    unset env(PHR_TEST_SETTING)
} -result 1.62

test setting-missing {a missing setting fails} -body {
    measure::setting PHR_TEST_NOT_SET
} -returnCodes error -result {measure: PHR_TEST_NOT_SET is not set}

test setting-empty {an empty setting fails} -setup {
    set env(PHR_TEST_SETTING) ""
} -body {
    measure::setting PHR_TEST_SETTING
} -cleanup {
    unset env(PHR_TEST_SETTING)
} -returnCodes error -result {measure: PHR_TEST_SETTING is not set}

test text-round-trip {written text reads back with its newline} -body {
    set path [file join $scratch round.txt]
    measure::write_text $path "vout 0.9"
    measure::read_text $path
} -cleanup {
    file delete $path
} -result "vout 0.9\n"

test text-missing {a missing file fails} -body {
    measure::read_text [file join $scratch absent.txt]
} -returnCodes error -match glob -result {measure: no file *absent.txt}

# endpoint nonlinearity

test inl-straight {a straight line has no nonlinearity} -body {
    measure::endpoint_inl {0 1 2 3 4} {1 3 5 7 9}
} -result 0.0

test inl-bump {one point 0.5 high on a span of 24} -body {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 12} {incr k} {
        lappend xs $k
        lappend ys [expr {2.0 * $k + ($k == 4 ? 0.5 : 0.0)}]
    }
    near [measure::endpoint_inl $xs $ys] [expr {100 * 0.5 / 24}] 1e-9
} -result 1

test inl-worst-either-order {the larger of two deviations wins in both orders} -body {
    set first [measure::endpoint_inl {0 1 2 3 4} {0 2.3 4 5.4 8}]
    set second [measure::endpoint_inl {0 1 2 3 4} {0 1.4 4 6.3 8}]
    list [near $first 7.5 1e-9] [near $second 7.5 1e-9]
} -result {1 1}

test inl-falling {a falling transfer gives the same figure as a rising one} -body {
    set rising [measure::endpoint_inl {0 1 2} {0 1.2 2}]
    set falling [measure::endpoint_inl {0 1 2} {0 -1.2 -2}]
    list [near $rising 10.0 1e-9] [near $falling 10.0 1e-9]
} -result {1 1}

test inl-too-few {two points fail} -body {
    measure::endpoint_inl {0 1} {0 1}
} -returnCodes error -match glob -result {*three points*}

test inl-flat {a flat output fails} -body {
    measure::endpoint_inl {0 1 2} {1 1 1}
} -returnCodes error -match glob -result {*span nothing*}

# settling

proc exponential {tau from to start stop step} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        if {$time < $start} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        }
    }
    list $times $values
}

test settle-rising {rising exponential settles after tau ln 200} -body {
    lassign [exponential 1e-6 0.0 1.0 2e-6 20e-6 1e-9] times values
    near [measure::settle_time $times $values 1.0 0.005 2e-6] [expr {1e-6 * log(200)}] 2e-9
} -result 1

test settle-falling {falling edge to the same final value settles alike} -body {
    lassign [exponential 1e-6 2.0 1.0 2e-6 20e-6 1e-9] times values
    near [measure::settle_time $times $values 1.0 0.005 2e-6] [expr {1e-6 * log(200)}] 2e-9
} -result 1

test settle-from-start {time counts from the start mark, not from zero} -body {
    lassign [exponential 1e-6 0.0 1.0 5e-6 30e-6 1e-9] times values
    near [measure::settle_time $times $values 1.0 0.005 3e-6] [expr {2e-6 + 1e-6 * log(200)}] 2e-9
} -result 1

test settle-last-excursion {a late excursion below the band counts, an early one above does not} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set late [measure::settle_time $times {0 1.2 1.0 1.0 0.9 1.0 1.0 1.0 1.0} 1.0 0.005 0]
    set early [measure::settle_time $times {0 0.9 1.0 1.0 1.2 1.0 1.0 1.0 1.0} 1.0 0.005 0]
    list [near $late 4.95 1e-9] [near $early 4.975 1e-9]
} -result {1 1}

test settle-never {a signal that ends outside its band fails} -body {
    measure::settle_time {0 1 2} {0 0.5 0.9} 1.0 0.005 0
} -returnCodes error -match glob -result {*outside its band*}

test settle-backwards {time running backwards fails} -body {
    measure::settle_time {0 2 1} {0 1 1} 1.0 0.005 0
} -returnCodes error -match glob -result {*backwards*}

# phase margin

proc two_pole {gain first second} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set decade 0} {$decade <= 800} {incr decade} {
        set frequency [expr {10 ** ($decade / 100.0)}]
        set a [expr {1.0}]
        set b [expr {$frequency / $first}]
        set c [expr {1.0}]
        set d [expr {$frequency / $second}]
        # gain / ((a + jb)(c + jd))
        set real [expr {$a * $c - $b * $d}]
        set imaginary [expr {$a * $d + $b * $c}]
        set denominator [expr {$real * $real + $imaginary * $imaginary}]
        lappend frequencies $frequency
        lappend reals [expr {$gain * $real / $denominator}]
        lappend imaginaries [expr {-$gain * $imaginary / $denominator}]
    }
    list $frequencies $reals $imaginaries
}

proc two_pole_margin {gain first second} {
    # unity crossing solved from |T| = 1, margin = 180 - atan(f/p1) - atan(f/p2)
    set low 1.0
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $first) ** 2) * (1 + ($middle / $second) ** 2))}]
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    set pi [expr {acos(-1)}]
    expr {180 - (atan($low / $first) + atan($low / $second)) * 180 / $pi}
}

test margin-two-pole {a two-pole loop matches its analytic margin} -body {
    lassign [two_pole 1000 10 1e4] frequencies reals imaginaries
    set margin [measure::phase_margin $frequencies $reals $imaginaries]
    list [near $margin [two_pole_margin 1000 10 1e4] 0.5] [expr {$margin > 40 && $margin < 60}]
} -result {1 1}

test margin-poles-swapped {the order of the two poles does not matter} -body {
    lassign [two_pole 1000 1e4 10] frequencies reals imaginaries
    near [measure::phase_margin $frequencies $reals $imaginaries] [two_pole_margin 1000 10 1e4] 0.5
} -result 1

test margin-wide {poles far apart leave almost 90 degrees} -body {
    lassign [two_pole 1000 10 1e7] frequencies reals imaginaries
    near [measure::phase_margin $frequencies $reals $imaginaries] [two_pole_margin 1000 10 1e7] 0.5
} -result 1

test margin-sign {a loop of the wrong sign fails} -body {
    lassign [two_pole -1000 10 1e5] frequencies reals imaginaries
    measure::phase_margin $frequencies $reals $imaginaries
} -returnCodes error -match glob -result {*positive*}

test margin-no-crossing {a loop that stays above one fails} -body {
    measure::phase_margin {1 10 100} {1000 500 200} {0 -10 -20}
} -returnCodes error -match glob -result {*never falls*}

test margin-below-one {a loop below one from the start fails} -body {
    measure::phase_margin {1 10 100} {0.5 0.4 0.3} {0 0 0}
} -returnCodes error -match glob -result {*below one*}

# folded margin

# gain over a product of (1 + j f / p), 100 points a decade from 1 Hz to 100 MHz; a negative
# p is a right-half-plane pole, whose phase climbs
proc pole_gain {gain poles frequency} {
    set real 1.0
    set imaginary 0.0
    foreach pole $poles {
        set ratio [expr {$frequency / $pole}]
        lassign [list [expr {$real - $imaginary * $ratio}] [expr {$imaginary + $real * $ratio}]] real imaginary
    }
    set size [expr {$real * $real + $imaginary * $imaginary}]
    list [expr {$gain * $real / $size}] [expr {-$gain * $imaginary / $size}]
}

proc pole_loop {gain poles} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set step 0} {$step <= 800} {incr step} {
        set frequency [expr {10 ** ($step / 100.0)}]
        lassign [pole_gain $gain $poles $frequency] real imaginary
        lappend frequencies $frequency
        lappend reals $real
        lappend imaginaries $imaginary
    }
    list $frequencies $reals $imaginaries
}

proc degrees {radians} {
    expr {$radians * 180 / acos(-1)}
}

test folded-single-pole {A = 100, pole 1 kHz: crossing at 99.995 kHz, margin 90.57 deg} -body {
    lassign [measure::unity_crossing {*}[pole_loop 100 {1e3}]] unity phase
    list [near [expr {$unity / (1e3 * sqrt(9999.0))}] 1 0.001] \
        [near [measure::folded_margin $phase] [expr {180 - [degrees [expr {atan(sqrt(9999.0))}]]}] 0.05]
} -result {1 1}

test folded-past {three poles at 1 kHz, A = 100: the phase is -232.7 deg at 4.53 kHz, margin -52.7 deg} -body {
    set ratio [expr {sqrt(pow(100, 2 / 3.0) - 1)}]
    lassign [measure::unity_crossing {*}[pole_loop 100 {1e3 1e3 1e3}]] unity phase
    list [near [expr {$unity / (1e3 * $ratio)}] 1 0.001] \
        [near [measure::folded_margin $phase] [expr {180 - 3 * [degrees [expr {atan($ratio)}]]}] 0.05]
} -result {1 1}

test folded-climbing {two right-half-plane poles at 1 kHz, A = 100: the phase climbs to +168.5 deg, margin -11.5 deg} -body {
    lassign [measure::unity_crossing {*}[pole_loop 100 {-1e3 -1e3}]] unity phase
    list [near [expr {$unity / (1e3 * sqrt(99.0))}] 1 0.001] [near $phase 168.52 0.05] \
        [near [measure::folded_margin $phase] [expr {2 * [degrees [expr {atan(sqrt(99.0))}]] - 180}] 0.05]
} -result {1 1 1}

test folded-known {phases of +102, -200, 0 and -420 deg give margins of -78, -20, 180 and -240 deg} -body {
    list [measure::folded_margin 102] [measure::folded_margin -200] [measure::folded_margin 0] [measure::folded_margin -420]
} -result {-78.0 -20.0 180.0 -240.0}

test folded-garbled {a phase that is no number fails} -body {
    measure::folded_margin abc
} -returnCodes error -match glob -result {*not a number*}

test folded-empty {an empty phase fails} -body {
    measure::folded_margin {}
} -returnCodes error -match glob -result {*not a number*}

test folded-nan {a phase of nan fails} -body {
    measure::folded_margin nan
} -returnCodes error -match glob -result {*not a number*}

# saturation margin

test saturation-hand {the pair's least V_DS - V_DSAT and its device} -body {
    lassign [measure::saturation_margin {{m1 0.5 0.1} {m2 0.3 0.12}}] margin name
    list [near $margin 0.18 1e-12] $name
} -result {1 m2}

test saturation-either-order {the smaller margin wins in both orders} -body {
    lassign [measure::saturation_margin {{m2 0.3 0.12} {m1 0.5 0.1}}] margin name
    list [near $margin 0.18 1e-12] $name
} -result {1 m2}

test saturation-pfet {a pfet's negative V_DS and V_DSAT give a positive margin} -body {
    near [lindex [measure::saturation_margin {{mp -0.4 -0.15}}] 0] 0.25 1e-12
} -result 1

test saturation-triode {a device in triode gives a negative margin} -body {
    near [lindex [measure::saturation_margin {{m1 0.05 0.1} {m2 0.3 0.1}}] 0] -0.05 1e-12
} -result 1

test saturation-unlike-sign {V_DS and V_DSAT of unlike sign fail} -body {
    measure::saturation_margin {{m1 -0.05 0.1}}
} -returnCodes error -match glob -result {*unlike sign*}

test saturation-garbled {a value that is no number fails} -body {
    measure::saturation_margin {{m1 0.3 no}}
} -returnCodes error -match glob -result {*not a number*}

test saturation-short {a device without its V_DSAT fails} -body {
    measure::saturation_margin {{m1 0.3}}
} -returnCodes error -match glob -result {*needs a name*}

test saturation-empty {no devices fail} -body {
    measure::saturation_margin {}
} -returnCodes error -match glob -result {*no devices*}

# reading tables

test read-missing {a missing file fails} -body {
    measure::read_columns [file join [temporaryDirectory] nothing.txt] 2
} -returnCodes error -match glob -result {*no file*}

test read-garbled {a short line fails} -body {
    measure::read_columns [write_table short.txt {{1 2} {3}}] 2
} -returnCodes error -match glob -result {*1 fields*}

test read-nan {a nan field fails} -body {
    measure::read_columns [write_table nan.txt {{1 nan}}] 2
} -returnCodes error -match glob -result {*not a number*}

test read-empty {an empty file fails} -body {
    measure::read_columns [write_table empty.txt {}] 2
} -returnCodes error -match glob -result {*no rows*}

# bench scripts

test linearity-bow {half a millivolt of bow on the 866 mV span} -body {
    set printed [run_script linearity.tcl [file join $here cases linearity_bow]]
    regexp {inl_pct = ([0-9.e+-]+)} $printed -> inl
    regexp {span_mv = ([0-9.e+-]+)} $printed -> span
    list [near $inl [expr {100 * 0.0005 / (3.8 * 0.228)}] 1e-5] [near $span 228 1e-6]
} -result {1 1}

test linearity-short {twelve points fail} -body {
    run_script linearity.tcl [file join $here cases linearity_short]
} -returnCodes error -match glob -result {*13 expected*}

# a wake run: the output settles exponentially from settle_start, en and ready are steps
proc wake_run {name wake enable ready tau from to settle_start stop} {
    set folder [makeDirectory $name]
    lassign [exponential $tau $from $to $settle_start $stop 1e-7] times values
    set rows {}
    foreach time $times value $values {
        set en_level [expr {$time >= $enable ? 1.0 : 0.0}]
        set ready_level [expr {$time >= $ready ? 1.0 : 0.0}]
        lappend rows "$time $value $ready_level $en_level"
    }
    write_table $name/wake.txt $rows
    write_table $name/marks.txt [list $wake]
    return $folder
}

proc printed {text name} {
    if {![regexp "$name = (\\S+)" $text -> value]} {
        error "no $name printed"
    }
    return $value
}

# en rises over one 0.1 us sample, so its half point lies 0.05 us early
test wake-ready-later {ready decides when the output settles first} -body {
    set text [run_script wake.tcl [wake_run wake_ready 10e-6 12e-6 52e-6 2e-6 0.5 1.0 12e-6 200e-6]]
    list [near [printed $text wake_us] 42 0.1] [near [printed $text ready_us] 42 0.1] \
        [near [printed $text settle_us] [expr {2 + 2 * log(100)}] 0.01] \
        [near [printed $text en_settle_us] [expr {2 * log(100)}] 0.06] [near [printed $text en_us] 2 0.1]
} -result {1 1 1 1 1}

test wake-settle-later {slow settling decides when it ends after ready} -body {
    set text [run_script wake.tcl [wake_run wake_slow 10e-6 12e-6 22e-6 10e-6 1.5 1.0 12e-6 300e-6]]
    list [near [printed $text wake_us] [expr {2 + 10 * log(100)}] 0.01] [near [printed $text ready_us] 12 0.1]
} -result {1 1}

test wake-no-marks {a run without its marks fails} -body {
    set folder [makeDirectory wake_bare]
    write_table wake_bare/wake.txt {{0 1 0 0} {1 1 1 1}}
    run_script wake.tcl $folder
} -returnCodes error -match glob -result {*no file*}

test wake-garbled {a waveform without its ready and en columns fails} -body {
    set folder [makeDirectory wake_short]
    write_table wake_short/wake.txt {{0 1} {1 1}}
    write_table wake_short/marks.txt {0}
    run_script wake.tcl $folder
} -returnCodes error -match glob -result {*not 4*}

test wake-never-ready {a run whose ready never rises after the wake fails} -body {
    run_script wake.tcl [wake_run wake_stuck 10e-6 12e-6 1 2e-6 0.5 1.0 12e-6 100e-6]
} -returnCodes error -match glob -result {*never rises*}

# A diffamp loop run: node values of both injections at each end of the input window. Voltage
# and current ratios that both equal 2T + 1 combine to T, so the load side of the voltage run
# is 1 / (2T + 2) and the current that flows on into the drive side is one less it.
proc loop_run {name ends} {
    set folder [makeDirectory $name]
    foreach {side gain poles} $ends {
        set voltage_rows {}
        set current_rows {}
        foreach frequency [lindex [pole_loop $gain $poles] 0] {
            lassign [pole_gain $gain $poles $frequency] real imaginary
            set a [expr {2 * $real + 2}]
            set b [expr {2 * $imaginary}]
            set size [expr {$a * $a + $b * $b}]
            set load_real [expr {$a / $size}]
            set load_imaginary [expr {-$b / $size}]
            lappend voltage_rows [format "%.10e %.10e %.10e %.10e %.10e" $frequency \
                [expr {$load_real - 1}] $load_imaginary $load_real $load_imaginary]
            lappend current_rows [format "%.10e %.10e %.10e" $frequency [expr {1 - $load_real}] [expr {-$load_imaginary}]]
        }
        write_table $name/${side}_voltage.txt $voltage_rows
        write_table $name/${side}_current.txt $current_rows
    }
    return $folder
}

proc loop_failure {folder} {
    list [catch {run_script diffamp_loop.tcl $folder} message] [lindex $::errorCode 0] $message
}

# single pole: 90.57 deg at 99.995 kHz; two climbing poles: -11.48 deg at 9.95 kHz
set single_margin [expr {180 - [degrees [expr {atan(sqrt(9999.0))}]]}]
set climbing_margin [expr {2 * [degrees [expr {atan(sqrt(99.0))}]] - 180}]

test diffamp-loop-high-worse {a climbing phase at the top is reported negative and is the worse} -body {
    set text [run_script diffamp_loop.tcl [loop_run loop_high {low 100 {1e3} high 100 {-1e3 -1e3}}]]
    list [near [printed $text phase_margin_low_deg] $single_margin 0.05] \
        [near [printed $text phase_margin_high_deg] $climbing_margin 0.05] \
        [near [printed $text phase_margin_deg] $climbing_margin 0.05] \
        [near [expr {[printed $text unity_gain_hz] / (1e3 * sqrt(99.0))}] 1 0.001] \
        [near [printed $text loop_gain_low_db] 40 0.001]
} -result {1 1 1 1 1}

test diffamp-loop-low-worse {the same ends swapped give the same worse end} -body {
    set text [run_script diffamp_loop.tcl [loop_run loop_low {low 100 {-1e3 -1e3} high 100 {1e3}}]]
    list [near [printed $text phase_margin_low_deg] $climbing_margin 0.05] \
        [near [printed $text phase_margin_high_deg] $single_margin 0.05] \
        [near [printed $text phase_margin_deg] $climbing_margin 0.05] \
        [near [expr {[printed $text unity_gain_hz] / (1e3 * sqrt(99.0))}] 1 0.001]
} -result {1 1 1 1}

test diffamp-loop-missing {a run without the top end's files exits non-zero} -body {
    set folder [loop_run loop_missing {low 100 {1e3}}]
    lassign [loop_failure $folder] failed how message
    list $failed $how [string match {*no file*high_voltage.txt*} $message]
} -result {1 CHILDSTATUS 1}

test diffamp-loop-garbled {a current line with a field missing exits non-zero} -body {
    set folder [loop_run loop_garbled {low 100 {1e3} high 100 {1e3}}]
    write_table loop_garbled/low_current.txt {{1 0.99 0} {10 0.98}}
    lassign [loop_failure $folder] failed how message
    list $failed $how [string match {*line 2 has 2 fields*} $message]
} -result {1 CHILDSTATUS 1}

test diffamp-loop-no-crossing {a loop still above one at 100 MHz exits non-zero} -body {
    lassign [loop_failure [loop_run loop_high_gain {low 100 {1e3} high 1e6 {1e3}}]] failed how message
    list $failed $how [string match {*never falls*} $message]
} -result {1 CHILDSTATUS 1}

# first rise

test rise-ramp {a ramp from 0 to 1 over 10 s crosses a quarter at 2.5 s} -body {
    set times {0 2 4 6 8 10}
    set values {0 0.2 0.4 0.6 0.8 1.0}
    list [near [measure::first_rise $times $values 0.25 0] 2.5 1e-12] [near [measure::first_rise $times $values 0.5 0] 5.0 1e-12]
} -result {1 1}

test rise-not-fall {a fall through the level is passed over for the rise after it} -body {
    near [measure::first_rise {0 1 2 3 4 5 6 7} {1 1 0 0 0 0 1 1} 0.5 0] 5.5 1e-12
} -result 1

test rise-after-start {a rise before the start mark does not count} -body {
    near [measure::first_rise {0 1 2 3 4 5 6 7 8 9} {0 0 1 1 0 0 0 0 1 1} 0.5 4] 7.5 1e-12
} -result 1

test rise-never {a signal that stays low fails} -body {
    measure::first_rise {0 1 2} {0 0.2 0.4} 0.5 0
} -returnCodes error -match glob -result {*never rises*}

test rise-unmatched {unmatched lists fail} -body {
    measure::first_rise {0 1 2} {0 1} 0.5 0
} -returnCodes error -match glob -result {*matching*}

test rise-backwards {time running backwards fails} -body {
    measure::first_rise {0 2 1} {0 0 1} 0.5 0
} -returnCodes error -match glob -result {*backwards*}

test crossing-single-pole {A = 10, pole 100 Hz: crossing at 100 Hz times sqrt(99), phase -84.26 deg} -body {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set exponent 0} {$exponent <= 80} {incr exponent} {
        set frequency [expr {10 ** ($exponent / 20.0)}]
        set ratio [expr {$frequency / 100.0}]
        lappend frequencies $frequency
        lappend reals [expr {10 / (1 + $ratio * $ratio)}]
        lappend imaginaries [expr {-10 * $ratio / (1 + $ratio * $ratio)}]
    }
    lassign [measure::unity_crossing $frequencies $reals $imaginaries] frequency phase
    list [near [expr {$frequency / (100 * sqrt(99))}] 1 0.01] [near $phase [expr {-atan(sqrt(99)) * 180 / acos(-1)}] 0.2]
} -result {1 1}

test run-folder-argument {the argument wins over SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /from/environment
    set chosen [list [measure::run_folder {/from/argument}] [measure::run_folder {}]]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    set chosen
} -result {/from/argument /from/environment}

test run-folder-none {no argument and no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {measure::run_folder {}} message]
    array set ::env $saved
    list $code [string match {*no run folder*} $message]
} -result {1 1}

# values table and text tables

test values-quoted {a place with a quoted comma stays one field} -body {
    measure::values "row,where,value,unit,netlist\noffset,\"tt, 3sigma of 20 samples\",-9.6,mV,schematic\ngain,ff,3.70,V/V,schematic"
} -result {{offset {tt, 3sigma of 20 samples} -9.6} {gain ff 3.70}}

test values-header {a table without signoff's header fails} -body {
    measure::values "gain,tt,3.7,V/V,schematic"
} -returnCodes error -result {measure: values table starts with 'gain,tt,3.7,V/V,schematic'}

test values-short {a line with a missing field fails} -body {
    measure::values "row,where,value,unit,netlist\ngain,tt,3.7"
} -returnCodes error -result {measure: values line 'gain,tt,3.7' is not five fields}

test values-garbled {a value that is not a number fails} -body {
    measure::values "row,where,value,unit,netlist\ngain,tt,nan,V/V,schematic"
} -returnCodes error -result {measure: gain at tt is 'nan', not a number}

test table-known {columns take the width of their widest cell} -body {
    measure::table {Row Value} {{gain 3.7} {nonlinearity 0.04}}
} -result "============ =====\nRow          Value\n============ =====\ngain         3.7\nnonlinearity 0.04\n============ ====="

# ngspice runs

test ngspice-known {a deck runs in its own folder and its log is returned} -setup {
    set here [pwd]
    file mkdir [file join $scratch deckrun]
    cd [file join $scratch deckrun]
    measure::write_text .spiceinit "set num_threads=1"
} -body {
    set log [measure::ngspice divider "divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end"]
    list [regexp {v\(b\) = 1\.35} $log] [file exists [file join divider divider.sp]]
} -cleanup {
    cd $here
    file delete -force [file join $scratch deckrun]
} -result {1 1}

test ngspice-fault {a fault in the log fails the run} -setup {
    set here [pwd]
    file mkdir [file join $scratch deckrun]
    cd [file join $scratch deckrun]
    measure::write_text .spiceinit "set num_threads=1"
} -body {
    measure::ngspice missing "missing\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nmeas op x find v(nowhere)\n.endc\n.end"
} -cleanup {
    cd $here
    file delete -force [file join $scratch deckrun]
} -returnCodes error -match glob -result {measure: ngspice reported * in missing, see *}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
