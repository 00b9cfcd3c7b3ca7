package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopgain-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loopgain.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# complex helpers of the tests' own, {real imaginary}
proc c_add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc c_sub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc c_mul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc c_div {a b} {
    lassign $a p q
    lassign $b r s
    set size [expr {$r * $r + $s * $s}]
    list [expr {($p * $r + $q * $s) / $size}] [expr {($q * $r - $p * $s) / $size}]
}
proc c_abs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc c_degrees {a} {expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)}}

# A transconductance gm behind a pole f1 sinks gm v(load) from the drive node, which has
# Ro and Co to ground; the load node has RL and CL. The true loop gain is G / (Yo + YL).
set hand {gm 3e-3 f1 1e4 ro 1e5 co 1.59e-12 rl 5e4 cl 3.18e-12}

proc hand_admittances {hand frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set g [c_div [list [dict get $hand gm] 0] [list 1 [expr {$frequency / [dict get $hand f1]}]]]
    set yo [list [expr {1 / [dict get $hand ro]}] [expr {$omega * [dict get $hand co]}]]
    set yl [list [expr {1 / [dict get $hand rl]}] [expr {$omega * [dict get $hand cl]}]]
    list $g $yo $yl
}

proc hand_true {hand frequency} {
    lassign [hand_admittances $hand $frequency] g yo yl
    c_div $g [c_add $yo $yl]
}

# node values of both runs: 1 V between load and drive, then 1 A into the load
proc hand_rows {hand frequencies} {
    set voltage_rows {}
    set current_rows {}
    foreach frequency $frequencies {
        lassign [hand_admittances $hand $frequency] g yo yl
        set total [c_add [c_add $yo $yl] $g]
        set load [c_div $yo $total]
        set drive [c_sub $load {1 0}]
        set through [c_div [c_add $yo $g] $total]
        lappend voltage_rows [concat $frequency $drive $load]
        lappend current_rows [concat $frequency $through]
    }
    list $voltage_rows $current_rows
}

proc sweep {start stop per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend frequencies [expr {$start * pow(10, double($k) / $per_decade)}]
    }
    return $frequencies
}

# crossing and margin of the hand loop, by bisection on the exact expression
proc hand_margin {hand} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        if {[c_abs [hand_true $hand $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low [expr {180 + [c_degrees [hand_true $hand $low]]}]
}

# combination

test middlebrook-hand {gm 1 mS, Ro 100 k, RL 50 k: Tv 102, Ti 50.5, T 33.33} -body {
    lassign [loopgain::middlebrook {102 0} {50.5 0}] real imaginary
    list [near $real [expr {100.0 / 3}] 1e-9] [near $imaginary 0 1e-12]
} -result {1 1}

test ratios-hand {node values of the resistive loop give Tv 102 and Ti 50.5} -body {
    set load [expr {1.0 / 103}]
    set drive [expr {$load - 1}]
    set through [expr {1.01e-3 / 1.03e-3}]
    set voltage [loopgain::voltage_ratio [list $drive 0] [list $load 0]]
    set current [loopgain::current_ratio [list $through 0] {1 0}]
    list [near [lindex $voltage 0] 102 1e-9] [near [lindex $current 0] 50.5 1e-9]
} -result {1 1}

test middlebrook-complex {the combination of complex ratios equals G / (Yo + YL)} -body {
    set results {}
    foreach frequency {1e3 3e5 2e6} {
        lassign [hand_admittances $hand $frequency] g yo yl
        set voltage [c_div [c_add $yl $g] $yo]
        set current [c_div [c_add $yo $g] $yl]
        set expected [hand_true $hand $frequency]
        set combined [loopgain::middlebrook $voltage $current]
        lappend results [expr {[c_abs [c_sub $combined $expected]] <= 1e-9 * [c_abs $expected]}]
    }
    set results
} -result {1 1 1}

test middlebrook-not-voltage-alone {the voltage ratio alone is a factor of 3 off, so the test can tell} -body {
    lassign [hand_admittances $hand 1.0] g yo yl
    set voltage [c_div [c_add $yl $g] $yo]
    relative [c_abs $voltage] [c_abs [hand_true $hand 1.0]] 0.5
} -result 0

test table-hand {loop table from node values matches the true loop gain in magnitude and phase} -body {
    lassign [hand_rows $hand {1 1e4 1e6 1e8}] voltage_rows current_rows
    lassign [loopgain::loop_table $voltage_rows $current_rows] frequencies reals imaginaries
    set results {}
    foreach frequency $frequencies real $reals imaginary $imaginaries {
        set expected [hand_true $hand $frequency]
        lappend results [relative [c_abs [list $real $imaginary]] [c_abs $expected] 1e-9] \
            [near [c_degrees [list $real $imaginary]] [c_degrees $expected] 1e-6]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test table-margin {margin and crossing of the two-pole hand loop on a 20 per decade sweep} -body {
    lassign [hand_margin $hand] crossing margin
    lassign [hand_rows $hand [sweep 1 1e9 20]] voltage_rows current_rows
    lassign [loopgain::loop_table $voltage_rows $current_rows] frequencies reals imaginaries
    set measured [measure::phase_margin $frequencies $reals $imaginaries]
    set unity [lindex [measure::unity_crossing $frequencies $reals $imaginaries] 0]
    list [expr {$margin > 30 && $margin < 80}] [near $measured $margin 0.3] [relative $unity $crossing 0.01]
} -result {1 1 1}

test table-current-other-way {the current taken the other way round misses the margin} -body {
    lassign [hand_margin $hand] crossing margin
    lassign [hand_rows $hand [sweep 1 1e9 20]] voltage_rows current_rows
    set flipped {}
    foreach row $current_rows {
        lassign $row frequency real imaginary
        lappend flipped [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    lassign [loopgain::loop_table $voltage_rows $flipped] frequencies reals imaginaries
    if {[catch {measure::phase_margin $frequencies $reals $imaginaries} measured]} {
        set measured none
    }
    expr {$measured eq "none" || abs($measured - $margin) > 5}
} -result 1

# single pole

test unity-single-pole {A = 100, pole 1 kHz: crossing at 1 kHz times sqrt(A^2 - 1), margin 90.57 deg} -body {
    set frequencies [sweep 1 1e9 20]
    set reals {}
    set imaginaries {}
    foreach frequency $frequencies {
        lassign [c_div {100 0} [list 1 [expr {$frequency / 1e3}]]] real imaginary
        lappend reals $real
        lappend imaginaries $imaginary
    }
    set unity [lindex [measure::unity_crossing $frequencies $reals $imaginaries] 0]
    set margin [measure::phase_margin $frequencies $reals $imaginaries]
    set expected [expr {180 - atan(sqrt(9999.0)) * 180 / acos(-1)}]
    list [relative $unity [expr {1e3 * sqrt(9999.0)}] 0.01] [near $margin $expected 0.05]
} -result {1 1}

test low-frequency-gain {a loop gain of -1000 at the first point is 60 dB} -body {
    near [loopgain::low_frequency_db {-1000 5} {0 1}] 60 1e-4
} -result 1

# worst case

test worst-either-order {the smaller margin wins in both orders} -body {
    list [lindex [loopgain::worst {{61.5 a} {48.2 b}}] 1] [lindex [loopgain::worst {{48.2 b} {61.5 a}}] 1]
} -result {b b}

test worst-empty {nothing to choose from fails} -body {
    loopgain::worst {}
} -returnCodes error -match glob -result {*nothing*}

test worst-garbled {a margin that is no number fails} -body {
    loopgain::worst {{50 a} {x b}}
} -returnCodes error -match glob -result {*not a number*}

# missing or garbled input

test table-lengths {runs of different length fail} -body {
    loopgain::loop_table {{1 0 0 1 0} {2 0 0 1 0}} {{1 0.5 0}}
} -returnCodes error -match glob -result {*same frequencies*}

test table-frequencies {runs at different frequencies fail} -body {
    loopgain::loop_table {{1 -0.9 0 0.1 0} {2 -0.9 0 0.1 0}} {{1 0.9 0} {3 0.9 0}}
} -returnCodes error -match glob -result {*differ in frequency*}

test table-short-row {a row with a field missing fails} -body {
    loopgain::loop_table {{1 -0.9 0 0.1} {2 -0.9 0 0.1 0}} {{1 0.9 0} {2 0.9 0}}
} -returnCodes error -match glob -result {*5 fields*}

test table-garbled {a field that is no number fails} -body {
    loopgain::loop_table {{1 -0.9 0 abc 0} {2 -0.9 0 0.1 0}} {{1 0.9 0} {2 0.9 0}}
} -returnCodes error -match glob -result {*not a complex number*}

test table-nan {nan fails} -body {
    loopgain::loop_table {{1 -0.9 0 0.1 0} {2 -0.9 0 0.1 0}} {{1 nan 0} {2 0.9 0}}
} -returnCodes error -match glob -result {*not a complex number*}

test table-zero-load {a load voltage of zero fails} -body {
    loopgain::loop_table {{1 -0.9 0 0 0} {2 -0.9 0 0.1 0}} {{1 0.9 0} {2 0.9 0}}
} -returnCodes error -match glob -result {*division by zero*}

test table-empty-file {a voltage run file with no rows fails on reading} -body {
    measure::read_columns [makeFile "" empty_voltage.txt] 5
} -returnCodes error -match glob -result {*no rows*}

test table-no-file {a missing run file fails} -body {
    measure::read_columns [file join $scratch missing_voltage.txt] 5
} -returnCodes error -match glob -result {*no file*}

test unity-never {a loop gain that never falls to one fails} -body {
    measure::unity_crossing {1 10 100} {10 9 8} {0 0 0}
} -returnCodes error -match glob -result {*never falls*}

test unity-starts-low {a loop gain below one at the start fails} -body {
    measure::unity_crossing {1 10 100} {0.5 0.4 0.3} {0 0 0}
} -returnCodes error -match glob -result {*below one*}

test unity-falling-frequency {frequencies out of order fail} -body {
    measure::unity_crossing {1 10 5} {10 5 0.5} {0 0 0}
} -returnCodes error -match glob -result {*must rise*}

# subcircuit copy

set follower {* cells
.subckt other A B
R1 A B 1k
.ends
.subckt phr_follower VDD VSS EN G OUT IB
XM1 D1 G OUT OUT sky130_fd_pr__pfet_01v8 l=0.25 w=100
XM2 X LS D1 OUT sky130_fd_pr__pfet_01v8_lvt l=0.5
+ w=20 nf=2
XM3 OUT
+ X VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 ad='int((nf+1)/2) * W/nf * 0.29'
XC3 X VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends phr_follower
}

test probe-copy {the copy gains two ports and the shunt gate moves to the second} -body {
    set probe [loopgain::probe_subcircuit $follower phr_follower phr_follower_probe XM3 X SHUNT_GATE]
    set lines [split $probe \n]
    list [lindex $lines 0] [lindex $lines 3] [lindex $lines end] [llength $lines] [string match *other* $probe]
} -result {{.subckt phr_follower_probe VDD VSS EN G OUT IB X SHUNT_GATE} {XM3 OUT SHUNT_GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 ad='int((nf+1)/2) * W/nf * 0.29'} {.ends phr_follower_probe} 6 0}

test probe-case {device and net names match in either case} -body {
    set probe [loopgain::probe_subcircuit [string tolower $follower] PHR_FOLLOWER phr_follower_probe XM3 X SHUNT_GATE]
    lindex [split $probe \n] 3
} -result {xm3 out SHUNT_GATE vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 ad='int((nf+1)/2) * w/nf * 0.29'}

test probe-no-cell {a missing subcircuit fails} -body {
    loopgain::probe_subcircuit $follower phr_opamp probe XM3 X SHUNT_GATE
} -returnCodes error -match glob -result {*no subcircuit phr_opamp*}

test probe-no-device {a missing device fails} -body {
    loopgain::probe_subcircuit [string map {XM3 XM30} $follower] phr_follower probe XM3 X SHUNT_GATE
} -returnCodes error -match glob -result {*no device XM3*}

test probe-other-net {a gate on another net fails} -body {
    loopgain::probe_subcircuit $follower phr_follower probe XM2 X SHUNT_GATE
} -returnCodes error -match glob -result {*gate of XM2*on LS*}

test probe-no-ends {a subcircuit without .ends fails} -body {
    loopgain::probe_subcircuit [string map {".ends phr_follower" ""} $follower] phr_follower probe XM3 X SHUNT_GATE
} -returnCodes error -match glob -result {*no .ends*}

test probe-taken-name {a port name already in use fails} -body {
    loopgain::probe_subcircuit $follower phr_follower probe XM3 X LS
} -returnCodes error -match glob -result {*already has a net named LS*}

test probe-twice {a subcircuit defined twice fails} -body {
    loopgain::probe_subcircuit "$follower\n$follower" phr_follower probe XM3 X SHUNT_GATE
} -returnCodes error -match glob -result {*defined twice*}

test probe-lone-net {a net that reaches only the gate fails} -body {
    loopgain::probe_subcircuit [string map {"XM2 X" "XM2 Y" "XC3 X" "XC3 Y"} $follower] phr_follower probe XM3 X SHUNT_GATE
} -returnCodes error -match glob -result {*reaches nothing but*}

# the break in ngspice, on the hand loop

test ngspice-hand-loop {both injections in ngspice give the hand loop's margin and gain} -body {
    set folder [file join $scratch hand]
    file mkdir $folder
    set deck [list "hand loop" \
        "einner inner_source 0 load 0 1" "rinner inner_source inner 1k" \
        "cinner inner 0 [expr {1 / (2 * acos(-1) * 1e3 * [dict get $hand f1])}]" \
        "gamp drive 0 inner 0 [dict get $hand gm]" \
        "rout drive 0 [dict get $hand ro]" "cout drive 0 [dict get $hand co]" \
        "rload load 0 [dict get $hand rl]" "cload load 0 [dict get $hand cl]"]
    lappend deck {*}[loopgain::break_lines hand drive load]
    lappend deck ".control" "set num_threads=1" "set wr_singlescale"
    lappend deck {*}[loopgain::sweep_lines hand drive load "dec 20 1 1g" hand] ".endc" ".end"
    set channel [open [file join $folder hand.sp] w]
    puts $channel [join $deck \n]
    close $channel
    exec sh -c "cd '$folder' && ngspice -b hand.sp > hand.log 2>&1"
    set voltage [measure::read_columns [file join $folder hand_voltage.txt] 5]
    set current [measure::read_columns [file join $folder hand_current.txt] 3]
    lassign [loopgain::loop_table $voltage $current] frequencies reals imaginaries
    lassign [hand_margin $hand] crossing margin
    list [near [measure::phase_margin $frequencies $reals $imaginaries] $margin 0.3] \
        [near [loopgain::low_frequency_db $reals $imaginaries] [expr {20 * log10(3e-3 * 1e5 / 3)}] 0.01]
} -cleanup {
    file delete -force [file join $scratch hand]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
