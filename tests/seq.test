package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] seq-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join $here .. scripts sequence.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_list {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values want $expected {
        if {![near $value $want $tolerance]} {
            return 0
        }
    }
    return 1
}

# a pulse of 1.8 V from 2 to 5 with edges of 1, as times and values
set pulse_times {0 1 2 4 5 6 8}
set pulse_values {0 0 1.8 1.8 1.8 0 0}

# edges

test edges-pulse {a pulse rises and falls halfway up its edges} -body {
    set edges [sequence::edges $pulse_times $pulse_values 0.9]
    list [lmap edge $edges {lindex $edge 1}] [near_list [lmap edge $edges {lindex $edge 0}] {1.5 5.5} 1e-12]
} -result {{rise fall} 1}

test edges-threshold {a threshold a quarter of the way up moves both edges by a quarter} -body {
    set edges [sequence::edges $pulse_times $pulse_values 0.45]
    near_list [lmap edge $edges {lindex $edge 0}] {1.25 5.75} 1e-12
} -result 1

test edges-inverted {an inverted pulse falls first} -body {
    set edges [sequence::edges $pulse_times [lmap value $pulse_values {expr {1.8 - $value}}] 0.9]
    lmap edge $edges {lindex $edge 1}
} -result {fall rise}

test edges-none {a flat trace has no edges} -body {
    sequence::edges {0 1 2} {0.1 0.1 0.1} 0.9
} -result {}

test edges-garbled {a value that is no number fails} -body {
    sequence::edges {0 1 2} {0 x 1.8} 0.9
} -returnCodes error -result {sequence: 'x' is not a number}

test edges-nan {a nan value fails} -body {
    sequence::edges {0 1 2} {0 nan 1.8} 0.9
} -returnCodes error -result {sequence: 'nan' is not a number}

test edges-unmatched {a value list shorter than its times fails} -body {
    sequence::edges {0 1 2} {0 1.8} 0.9
} -returnCodes error -match glob -result {sequence: a trace needs matching*}

test edges-backwards {time running backwards fails} -body {
    sequence::edges {0 2 1} {0 1.8 1.8} 0.9
} -returnCodes error -result {sequence: time runs backwards at 1}

test first-edge {the first edge of a direction at or after a time} -body {
    set edges {{1 rise} {3 fall} {5 rise} {7 fall}}
    list [sequence::first_edge $edges rise 0] [sequence::first_edge $edges rise 2] \
        [sequence::first_edge $edges fall 3] [sequence::first_edge $edges fall 8]
} -result {1 5 3 {}}

test first-edge-direction {an unknown direction fails} -body {
    sequence::first_edge {{1 rise}} up 0
} -returnCodes error -result {sequence: edge direction 'up' is neither rise nor fall}

# intervals

test intervals-pulse {the pulse is high from 1.5 to 5.5} -body {
    set intervals [sequence::high_intervals $pulse_times $pulse_values 0.9]
    list [llength $intervals] [near_list [lindex $intervals 0] {1.5 5.5} 1e-12]
} -result {1 1}

test intervals-open-ends {a trace high at both ends is closed at its first and last time} -body {
    sequence::high_intervals {0 1 2 3 4} {1.8 1.8 0 1.8 1.8} 0.9
} -result {{0 1.5} {2.5 4}}

test overlap-known {a high from 1 to 3 and b high from 2 to 5 overlap from 2 to 3} -body {
    sequence::overlap {{1 3}} {{2 5}}
} -result {{2 3}}

test overlap-either-order {the overlap is the same in both orders} -body {
    list [sequence::overlap {{1 3} {6 9}} {{2 7}}] [sequence::overlap {{2 7}} {{1 3} {6 9}}]
} -result {{{2 3} {6 7}} {{2 3} {6 7}}}

test overlap-touching {intervals that only touch do not overlap} -body {
    sequence::overlap {{1 3}} {{3 5}}
} -result {}

test longest-either-order {the longer of two unequal intervals wins in both orders} -body {
    list [sequence::longest {{1 2} {4 7}}] [sequence::longest {{4 7} {1 2}}]
} -result {{3 4} {3 4}}

test longest-none {no intervals give length zero} -body {
    sequence::longest {}
} -result {0 {}}

test longest-backwards {an interval that ends before it starts fails} -body {
    sequence::longest {{3 1}}
} -returnCodes error -result {sequence: interval 3 1 ends before it starts}

test high-while-low-known {FG_RST high from 1.5 to 5.5, EN falling at 3.5: 2 of overlap from 3.5} -body {
    set reset [list $pulse_times $pulse_values]
    set enable [list {0 1 3 4 8} {0 1.8 1.8 0 0}]
    near_list [sequence::high_while_low $reset $enable 0.9 0 8] {2 3.5} 1e-12
} -result 1

test high-while-low-swapped {with the roles swapped, EN high from 0.5 and FG_RST low until 1.5 give 1 from 0.5} -body {
    set reset [list $pulse_times $pulse_values]
    set enable [list {0 1 3 4 8} {0 1.8 1.8 0 0}]
    near_list [sequence::high_while_low $enable $reset 0.9 0 8] {1 0.5} 1e-12
} -result 1

test high-while-low-window {only the window counts} -body {
    set reset [list $pulse_times $pulse_values]
    set enable [list {0 1 3 4 8} {0 1.8 1.8 0 0}]
    near_list [sequence::high_while_low $reset $enable 0.9 0 4.5] {1 3.5} 1e-12
} -result 1

test high-while-low-gated {FG_RST inside EN gives nothing} -body {
    set reset [list {0 2 3 4 5 8} {0 0 1.8 1.8 0 0}]
    set enable [list {0 1 2 6 7 8} {0 0 1.8 1.8 0 0}]
    sequence::high_while_low $reset $enable 0.9 0 8
} -result {0 {}}

test high-while-low-garbled {a garbled EN trace fails} -body {
    sequence::high_while_low [list $pulse_times $pulse_values] [list {0 1 2} {0 - 1.8}] 0.9 0 2
} -returnCodes error -match glob -result {*}

# levels

test level-interpolated {a ramp from 0 at 1 to 1.8 at 2 is 0.45 at 1.25} -body {
    near [sequence::level_at {0 1 2 3} {0 0 1.8 1.8} 1.25] 0.45 1e-12
} -result 1

test level-falling {a falling ramp is 1.35 a quarter of the way down} -body {
    near [sequence::level_at {0 1 2 3} {1.8 1.8 0 0} 1.25] 1.35 1e-12
} -result 1

test level-sample {a sample time gives the sample} -body {
    sequence::level_at {0 1 2 3} {0 0.5 1.8 1.8} 1
} -result 0.5

test level-outside {a time after the trace fails} -body {
    sequence::level_at {0 1 2} {0 0 1} 2.5
} -returnCodes error -result {sequence: time 2.5 is outside the trace}

test level-garbled {a time that is no number fails} -body {
    sequence::level_at {0 1 2} {0 0 1} late
} -returnCodes error -result {sequence: time late is outside the trace}

test extremes-window {the pulse from 3 to 7 ranges from 0 to 1.8} -body {
    near_list [sequence::extremes $pulse_times $pulse_values 3 7] {0 1.8} 1e-12
} -result 1

test extremes-ends {the window's ends are interpolated, 0.9 to 1.8 from 1.5 to 3} -body {
    set range [sequence::extremes $pulse_times $pulse_values 1.5 3]
    near_list $range {0.9 1.8} 1e-12
} -result 1

test extremes-either-order {a peak before a dip and a dip before a peak give the same range} -body {
    list [sequence::extremes {0 1 2 3 4} {0.5 1.2 0.5 -0.3 0.5} 0 4] \
        [sequence::extremes {0 1 2 3 4} {0.5 -0.3 0.5 1.2 0.5} 0 4]
} -result {{-0.3 1.2} {-0.3 1.2}}

test extremes-backwards {a window that runs backwards fails} -body {
    sequence::extremes $pulse_times $pulse_values 5 3
} -returnCodes error -result {sequence: window from 5 to 3 runs backwards}

# settling against READY

test ready-margin-known {tau 1.5 settles to 0.5 % in 1.5 ln 200 after the enable; READY at 16 leaves the rest} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.01}]
        lappend times $time
        lappend values [expr {$time < 2 ? 0.0 : 0.9 * (1 - exp(-($time - 2) / 1.5))}]
    }
    near [sequence::ready_margin $times $values 2 18 40 0.005] [expr {16 - 1.5 * log(200)}] 0.02
} -result 1

test ready-margin-early {READY before the output settles gives a negative margin} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.01}]
        lappend times $time
        lappend values [expr {$time < 2 ? 0.0 : 0.9 * (1 - exp(-($time - 2) / 3.0))}]
    }
    near [sequence::ready_margin $times $values 2 10 40 0.005] [expr {8 - 3.0 * log(200)}] 0.02
} -result 1

test ready-margin-falling {an output settling downwards gives the same margin} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 0.01}]
        lappend times $time
        lappend values [expr {$time < 2 ? 1.8 : 0.9 + 0.9 * exp(-($time - 2) / 1.5)}]
    }
    near [sequence::ready_margin $times $values 2 18 40 0.005] [expr {16 - 1.5 * log(200)}] 0.02
} -result 1

test ready-margin-empty {no samples between the enable and the final time fail} -body {
    sequence::ready_margin {0 1 2} {0 0.5 0.9} 1.2 1.5 1.4 0.005
} -returnCodes error -match glob -result {sequence: no output samples*}

# READY's due time

test ready-due-known {EN at 2 with 25, ENP at 30 with 15, SEL at 41 with 6: SEL's count binds at 47} -body {
    sequence::ready_due {2 25 30 15 41 6}
} -result 47

test ready-due-each-binds {each wait binds when it ends last, in either order} -body {
    list [sequence::ready_due {0 25 0 15 0 6}] [sequence::ready_due {0 6 0 15 0 25}] \
        [sequence::ready_due {28 15 37 6}] [sequence::ready_due {37 6 28 15}] \
        [sequence::ready_due {0.5 25 30.5 15}] [sequence::ready_due {30.5 15 0.5 25}]
} -result {25 25 43 43 45.5 45.5}

test ready-due-missing {a missing edge gives nothing} -body {
    list [sequence::ready_due {{} 25 30 15}] [sequence::ready_due {30 15 {} 6}]
} -result {{} {}}

test ready-due-garbled-edge {an edge that is no time fails} -body {
    sequence::ready_due {2 25 x 15}
} -returnCodes error -result {sequence: edge 'x' is not a time}

test ready-due-garbled-count {a count that is no whole number of cycles fails} -body {
    list [catch {sequence::ready_due {2 2.5}} first] $first [catch {sequence::ready_due {2 0}} second] $second
} -result {1 {sequence: '2.5' is not a count of cycles} 1 {sequence: '0' is not a count of cycles}}

test ready-due-unpaired {an edge without its count fails} -body {
    sequence::ready_due {2 25 30}
} -returnCodes error -result {sequence: READY waits need edge and count pairs, not '2 25 30'}

test ready-due-empty {no waits fail} -body {
    sequence::ready_due {}
} -returnCodes error -match glob -result {sequence: READY waits need*}

# printed figures and parameters

test parameters-read {the reset test's parameters are read by name} -body {
    sequence::parameters "parameter N_LEAD = 10\nparameter N_RST = 20\nparameter N_SETTLE = 16\nunknown_outputs = 0" {N_LEAD N_RST N_SETTLE}
} -result {N_LEAD 10 N_RST 20 N_SETTLE 16}

test parameters-missing {a parameter that is not printed fails} -body {
    sequence::parameters "parameter N_LEAD = 10\nparameter N_RST = 20" {N_LEAD N_RST N_SETTLE}
} -returnCodes error -result {sequence: parameter N_SETTLE is printed 0 times}

test parameters-twice {a parameter printed twice fails} -body {
    sequence::parameters "parameter N_RST = 20\nparameter N_RST = 21" {N_RST}
} -returnCodes error -result {sequence: parameter N_RST is printed 2 times}

test parameters-garbled {a parameter that is no count fails} -body {
    sequence::parameters "parameter N_RST = 2x" {N_RST}
} -returnCodes error -result {sequence: parameter N_RST is '2x', not a count}

test printed-read {a count printed once is read} -body {
    sequence::printed "unknown: EN is x\nunknown_outputs = 3" unknown_outputs
} -result 3

test printed-missing {a count that is not printed fails} -body {
    sequence::printed "parameter N_RST = 20" unknown_outputs
} -returnCodes error -result {sequence: unknown_outputs is printed 0 times}

test printed-negative {a negative count fails} -body {
    sequence::printed "unknown_outputs = -1" unknown_outputs
} -returnCodes error -result {sequence: unknown_outputs is '-1', not a count}

# wrdata traces

test traces-read {two traces in wrdata's pairs of columns} -body {
    set path [makeFile "0 0 0 1.8\n1e-6 1.8 1e-6 0\n2e-6 1.8 2e-6 0" pair.txt]
    set traces [sequence::traces $path {en fg_rst}]
    list [dict get $traces en] [dict get $traces fg_rst]
} -cleanup {
    removeFile pair.txt
} -result {{{0 1e-6 2e-6} {0 1.8 1.8}} {{0 1e-6 2e-6} {1.8 0 0}}}

test traces-own-times {a trace with its own time points fails} -body {
    set path [makeFile "0 0 0 1.8\n1e-6 1.8 2e-6 0" own.txt]
    sequence::traces $path {en fg_rst}
} -cleanup {
    removeFile own.txt
} -returnCodes error -match glob -result {sequence: fg_rst in * has its own time points}

test traces-columns {a file with fewer columns than names fails} -body {
    set path [makeFile "0 0 0 1.8\n1e-6 1.8 1e-6 0" short.txt]
    sequence::traces $path {en fg_rst ready}
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {measure: * line 1 has 4 fields, not 6}

test traces-missing {a missing file fails} -body {
    sequence::traces [file join $scratch absent.txt] {en}
} -returnCodes error -match glob -result {measure: no file *absent.txt}

test last-rise-window {the last rise inside the window, falls and outside edges ignored} -body {
    sequence::last_rise {{1.0 rise} {1.5 fall} {2.0 rise} {2.5 fall} {3.0 rise}} 0.5 2.8
} -result 2.0

test last-rise-none {no rise inside the window gives nothing} -body {
    sequence::last_rise {{1.0 rise} {1.5 fall}} 1.2 3.0
} -result {}

# value-change dumps

set dump [join {
    {$date December 1 $end}
    {$timescale 1 ps $end}
    {$var wire 1 ! en_d $end}
    {$var wire 1 " ready_d $end}
    {$enddefinitions $end}
    {$dumpvars}
    {0!}
    {x"}
    {$end}
    {#2000000}
    {1!}
    {0"}
    {#19500000}
    {1"}
    {#21500000}
    {0"}
    {0!}
} \n]

test vcd-read {two nets of a dump, in us from ps} -body {
    set events [sequence::vcd $dump]
    list [dict get $events en_d] [dict get $events ready_d]
} -result {{{0.0 0} {2.0 1} {21.5 0}} {{0.0 x} {2.0 0} {19.5 1} {21.5 0}}}

test vcd-scale {a timescale of 1 ns makes the same stamps a thousand times longer} -body {
    set events [sequence::vcd [string map {{1 ps} {1 ns}} $dump]]
    lindex [dict get $events en_d] 1
} -result {2000.0 1}

test vcd-garbled {an unread line fails} -body {
    sequence::vcd "$dump\nsegmentation fault"
} -returnCodes error -result {sequence: unread line in the dump: segmentation fault}

test vcd-unknown-code {a change of a net that is not defined fails} -body {
    sequence::vcd "$dump\n#22000000\n1#"
} -returnCodes error -result {sequence: unread line in the dump: 1#}

test vcd-no-timescale {a dump without a timescale fails} -body {
    sequence::vcd [string map {{$timescale 1 ps $end} {}} $dump]
} -returnCodes error -result {sequence: the dump has no timescale}

test vcd-wide {a net of more than one bit fails} -body {
    sequence::vcd [string map {{wire 1 "} {wire 3 "}} $dump]
} -returnCodes error -result {sequence: ready_d is 3 bits wide, not one}

test vcd-truncated {a dump cut inside its header fails} -body {
    sequence::vcd [join [lrange [split $dump \n] 0 3] \n]
} -returnCodes error -result {sequence: the dump has no definitions}

test vcd-no-value {a net that never takes a value fails} -body {
    sequence::vcd [string map {{x"} {}} [join [lrange [split $dump \n] 0 8] \n]]
} -returnCodes error -result {sequence: ready_d has no value in the dump}

test vcd-backwards {time running backwards fails} -body {
    sequence::vcd "$dump\n#1000000\n1!"
} -returnCodes error -result {sequence: the dump's time runs backwards at 1.0 us}

# event lists

set ready_events {{0.0 x} {2.0 0} {19.5 1} {21.5 0} {30.0 1}}

test value-at-known {the last event at or before a time holds} -body {
    list [sequence::value_at $ready_events 0.5] [sequence::value_at $ready_events 19.5] \
        [sequence::value_at $ready_events 21.4] [sequence::value_at $ready_events 40]
} -result {x 1 1 1}

test value-at-before {a time before the first event fails} -body {
    sequence::value_at {{2.0 0}} 1.0
} -returnCodes error -result {sequence: no value at 1.0, before the first event}

test event-edges-known {rises to 1 and falls from 1, x to 0 no edge} -body {
    sequence::event_edges $ready_events
} -result {{19.5 rise} {21.5 fall} {30.0 rise}}

test event-edges-unknown {x to 1 is a rise and 1 to x a fall} -body {
    sequence::event_edges {{0 x} {1 1} {2 x} {3 0}}
} -result {{1 rise} {2 fall}}

test event-intervals-high {high intervals, the open one closed at the end} -body {
    sequence::event_intervals $ready_events 40
} -result {{19.5 21.5} {30.0 40}}

test event-intervals-low {low intervals leave the unknown start out} -body {
    sequence::event_intervals $ready_events 40 0
} -result {{2.0 19.5} {21.5 30.0}}

test most-high-known {three lists, two of them high at once from 3 to 4 and three from 5 to 6} -body {
    sequence::most_high {{{1 4} {5 9}} {{3 6}} {{5 6}}} 0.001
} -result {3 5}

test most-high-either-order {the same lists in the other order give the same} -body {
    sequence::most_high {{{5 6}} {{3 6}} {{1 4} {5 9}}} 0.001
} -result {3 5}

test most-high-touching {an interval that ends where another starts is not counted with it} -body {
    sequence::most_high {{{1 3}} {{3 5}}} 0.001
} -result {1 1}

test most-high-short {an overlap no longer than the shortest counted is left out} -body {
    sequence::most_high {{{1 3}} {{2.9995 5}}} 0.001
} -result {1 1}

test most-high-none {no intervals give zero} -body {
    sequence::most_high {{} {}} 0.001
} -result {0 {}}

test most-high-backwards {an interval that ends before it starts fails} -body {
    sequence::most_high {{{3 1}}} 0.001
} -returnCodes error -result {sequence: interval 3 1 ends before it starts}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
