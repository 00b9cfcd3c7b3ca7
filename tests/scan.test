package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] scan-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. scripts scan.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# an exponential from one level to another, starting at start
proc exponential {tau from to start stop step} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        if {$time < $start} {
            lappend values $from
        } else {
            lappend values [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        }
    }
    list $times $values
}

# a scan of eight channels at a 10 us step: the output steps to channel k's level with time
# constant tau_k after each step start, the mux input s - r takes a kick of 20 mV from the
# next pair's wake that decays with 0.5 us, and pair k's outputs part by 50 mV with time
# constant 0.3 (k + 1) us from its enable
proc scan_case {folder} {
    file mkdir $folder
    set marks {}
    set levels {0.60 1.20 0.70 1.10 0.80 1.00 0.85 0.95}
    set step 1e-5
    for {set scan 1} {$scan <= 2} {incr scan} {
        set base [expr {($scan - 1) * 8 * $step}]
        for {set channel 0} {$channel < 8} {incr channel} {
            set start [expr {$base + $channel * $step}]
            set pair_rise [expr {$channel < 2 ? $base : $base + ($channel - 1) * $step}]
            set rises($scan,$channel) $pair_rise
            lappend marks [format "%d %d %.9g %.9g %.9g" $scan $channel $pair_rise $start [expr {$start + 0.9 * $step}]]
        }
    }
    set channel_out [open [file join $folder settle_marks.txt] w]
    puts $channel_out [join $marks \n]
    close $channel_out

    set channel_out [open [file join $folder settle.txt] w]
    for {set index 0} {$index <= 16 * 1000} {incr index} {
        set time [expr {$index * 1e-8}]
        set slot [expr {min(15, int($time / $step))}]
        set channel [expr {$slot % 8}]
        set start [expr {$slot * $step}]
        set from [expr {$slot == 0 ? 0.9 : [lindex $levels [expr {($slot - 1) % 8}]]}]
        set to [lindex $levels $channel]
        set tau [expr {0.2e-6 * ($channel + 1)}]
        set output [expr {$to + ($from - $to) * exp(-($time - $start) / $tau)}]
        set kick [expr {0.02 * exp(-($time - $start) / 0.5e-6)}]
        set row [format "%.9g %.9g %.9g %.9g" $time $output [expr {1.0 + $kick}] 0.9]
        set scan [expr {$time < 8 * $step ? 1 : 2}]
        for {set pair 0} {$pair < 8} {incr pair} {
            set since [expr {max(0.0, $time - $rises($scan,$pair))}]
            set part [expr {0.05 * (1 - exp(-$since / (0.3e-6 * ($pair + 1))))}]
            append row [format " %.9g %.9g" [expr {1.0 + $part}] 1.0]
        }
        puts $channel_out $row
    }
    close $channel_out
}

# interpolation and settling

test value-between {a value between two samples is interpolated} -body {
    scan::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-outside {a time outside the run fails} -body {
    scan::value_at {0 1 2} {0 10 30} 3
} -returnCodes error -match glob -result {*outside the run}

test settle-rising {a rising step settles after tau ln of step over band} -body {
    lassign [exponential 1e-6 0.0 1.0 2e-6 30e-6 1e-9] times values
    near [scan::settle $times $values 2e-6 30e-6 0.005] [expr {1e-6 * log(200)}] 2e-9
} -result 1

test settle-falling {a falling step settles alike} -body {
    lassign [exponential 1e-6 2.0 1.0 2e-6 30e-6 1e-9] times values
    near [scan::settle $times $values 2e-6 30e-6 0.005] [expr {1e-6 * log(200)}] 2e-9
} -result 1

test settle-from-start {time counts from the start mark} -body {
    lassign [exponential 1e-6 0.0 1.0 5e-6 30e-6 1e-9] times values
    near [scan::settle $times $values 3e-6 30e-6 0.005] [expr {2e-6 + 1e-6 * log(200)}] 2e-9
} -result 1

test settle-at-stop {the final value is taken at the stop mark, not at the end of the run} -body {
    lassign [exponential 1e-6 0.0 1.0 2e-6 30e-6 1e-9] times values
    lappend times 31e-6
    lappend values 5.0
    near [scan::settle $times $values 2e-6 30e-6 0.005] [expr {1e-6 * log(200)}] 2e-9
} -result 1

test settle-twice-tau {a band of 1 / 200 of a doubled tau settles twice as late} -body {
    lassign [exponential 2e-6 0.0 1.0 2e-6 40e-6 1e-9] times values
    near [scan::settle $times $values 2e-6 40e-6 0.005] [expr {2e-6 * log(200)}] 4e-9
} -result 1

test settle-empty {a window that ends at its start fails} -body {
    scan::settle {0 1 2} {0 1 1} 1 1 0.1
} -returnCodes error -match glob -result {*is empty}

test settle-band {a band of zero fails} -body {
    scan::settle {0 1 2} {0 1 1} 0 2 0
} -returnCodes error -result {scan: band must be positive}

# a whole run folder

test folder-figures {a synthetic scan gives each channel's own settling, in channel order} -setup {
    scan_case [file join $scratch known]
} -body {
    set figures [scan::settling [file join $scratch known]]
    set names [lsort -unique [lmap figure $figures {lindex $figure 0}]]
    set mux [lmap figure [lsearch -all -inline -index 0 $figures mux_settle_us] {lindex $figure 1}]
    set disturbance [lmap figure [lsearch -all -inline -index 0 $figures wake_disturbance_us] {lindex $figure 1}]
    set pair [lmap figure [lsearch -all -inline -index 0 $figures pair_wake_us] {lindex $figure 1}]

    # channel k steps by |level k - level k-1| with tau 0.2 (k + 1) us into a band of 0.5 % of
    # its value at ready's fall, 9 us after the step
    set levels {0.60 1.20 0.70 1.10 0.80 1.00 0.85 0.95}
    set expected {}
    for {set channel 1} {$channel < 8} {incr channel} {
        set to [lindex $levels $channel]
        set step [expr {$to - [lindex $levels [expr {$channel - 1}]]}]
        set tau [expr {0.2 * ($channel + 1)}]
        set residue [expr {exp(-9.0 / $tau)}]
        set final [expr {$to - $step * $residue}]
        lappend expected [expr {-$tau * log(0.005 * $final / abs($step) + $residue)}]
    }
    set good 1
    foreach value $mux target [concat $expected $expected] {
        if {![near $value $target 0.02]} {
            set good 0
        }
    }

    # the kick of 20 mV decays into a band of 0.5 % of the output over 4 after 0.5 ln (20 mV / band)
    set kicks {}
    for {set channel 1} {$channel < 7} {incr channel} {
        lappend kicks [expr {0.5 * log(0.02 / (0.005 * [lindex $levels $channel] / 4))}]
    }
    foreach value $disturbance target [concat $kicks $kicks] {
        if {![near $value $target 0.02]} {
            set good 0
        }
    }

    # pair k parts by 50 mV with tau 0.3 (k + 1) us into a band of 0.5 % of the output over 4,
    # its own reading taken 0.1 us before its step starts
    set settles [lmap figure [lsearch -all -inline -index 0 $figures pair_settle_us] {lindex $figure 1}]
    set expected {}
    for {set channel 1} {$channel < 8} {incr channel} {
        set tau [expr {0.3 * ($channel + 1)}]
        set length 9.9
        set to [lindex $levels $channel]
        set from [lindex $levels [expr {$channel - 1}]]
        set output [expr {$to + ($from - $to) * exp(-9.0 / (0.2 * ($channel + 1)))}]
        lappend expected [expr {-$tau * log(0.005 * $output / 4 / 0.05 + exp(-$length / $tau))}]
    }
    set pairs_good 1
    foreach value [lrange $settles 0 6] target $expected {
        if {![near $value $target 0.02]} {
            set pairs_good 0
        }
    }
    list $names [llength $pair] [llength $mux] [llength $disturbance] [llength $settles] $good $pairs_good \
        [near [lindex $pair 0] [expr {0.2 * log(0.3 / (0.005 * 0.6))}] 0.02]
} -result {{mux_settle_us pair_settle_us pair_wake_us wake_disturbance_us} 2 14 12 14 1 1 1}

test folder-script {the script prints its figures as name = number} -setup {
    scan_case [file join $scratch printed]
} -body {
    set lines [split [string trim [exec tclsh [file join $here .. scripts scan.tcl] [file join $scratch printed]]] \n]
    list [llength $lines] [regexp {^pair_wake_us = [0-9.e+-]+$} [lindex $lines 0]]
} -result {42 1}

test folder-missing {a folder without marks fails} -body {
    file mkdir [file join $scratch empty]
    scan::settling [file join $scratch empty]
} -returnCodes error -match glob -result {measure: no file *settle_marks.txt}

test folder-garbled {a garbled mark fails} -body {
    scan::settling [file join $here cases scan_garbled]
} -returnCodes error -match glob -result {*not a number}

test folder-short {fifteen marks fail} -setup {
    scan_case [file join $scratch short]
    set path [file join $scratch short settle_marks.txt]
    set lines [split [string trim [measure::read_text $path]] \n]
    measure::write_text $path [join [lrange $lines 0 14] \n]
} -body {
    scan::settling [file join $scratch short]
} -returnCodes error -match glob -result {*15 marks, not 16}

test folder-order {a ready that falls before its step starts fails} -setup {
    scan_case [file join $scratch order]
    set path [file join $scratch order settle_marks.txt]
    set lines [split [string trim [measure::read_text $path]] \n]
    lset lines 3 [lreplace [lindex $lines 3] 4 4 0]
    measure::write_text $path [join $lines \n]
} -body {
    scan::settling [file join $scratch order]
} -returnCodes error -match glob -result {*out of order}

test folder-repeated {a channel marked twice fails} -setup {
    scan_case [file join $scratch repeated]
    set path [file join $scratch repeated settle_marks.txt]
    set lines [split [string trim [measure::read_text $path]] \n]
    lset lines 2 [lreplace [lindex $lines 2] 1 1 1]
    measure::write_text $path [join $lines \n]
} -body {
    scan::settling [file join $scratch repeated]
} -returnCodes error -match glob -result {*names no new channel}

foreach folder {known printed empty short order repeated} {
    file delete -force [file join $scratch $folder]
}
cleanupTests
file delete -force $scratch
