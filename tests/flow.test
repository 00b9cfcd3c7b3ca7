package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]

# route report

test route-clean {an empty route report has no violation} -body {
    flow::route_violations ""
} -result 0

test route-two {each violation of the report is counted once} -body {
    flow::route_violations [join {
        "violation type: Short"
        "    srcs: net12 net40"
        "    bbox = ( 10.5, 20.1 ) - ( 10.7, 20.3 ) on Layer met1"
        "violation type: Metal Spacing"
        "    srcs: net7 PIN/VPWR"
        "    bbox = ( 3.1, 4.0 ) - ( 3.2, 4.2 ) on Layer met2"
    } \n]
} -result 2

test route-garbled {an unread line in the route report fails} -body {
    flow::route_violations "violation type: Short\nsegmentation fault"
} -returnCodes error -match glob -result {flow: unread line*}

test metric-count {the final route error count is read} -body {
    flow::metric_violations "{\"detailedroute__route__drc_errors__iter:0\": 46, \"detailedroute__route__drc_errors\": 3}"
} -result 3

test metric-missing {metrics without the final count fail} -body {
    flow::metric_violations "{\"detailedroute__route__drc_errors__iter:0\": 46}"
} -returnCodes error -result {flow: no final route error count in the metrics}

# worst slack

test slack-setup {the setup slack is read with its sign} -body {
    flow::worst_slack "OpenROAD 26Q2\nworst slack max -1.2500\nworst slack min 0.1066" max
} -result -1.2500

test slack-hold {the hold slack is not taken for the setup one} -body {
    flow::worst_slack "worst slack max 797.5786\nworst slack min 0.1066" min
} -result 0.1066

test slack-missing {a run that printed no slack fails} -body {
    flow::worst_slack "Error: t.tcl, 10 STA-0562" max
} -returnCodes error -result {flow: 0 worst max slack lines, not one}

test slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack "worst slack max INF" max
} -returnCodes error -result {flow: worst max slack 'INF' is not a number}

test slack-twice {two slack lines of one kind fail} -body {
    flow::worst_slack "worst slack max 1.0\nworst slack max 2.0" max
} -returnCodes error -result {flow: 2 worst max slack lines, not one}

# worst corner

test worst-first {the smaller slack wins when it comes first} -body {
    flow::worst_of {slow -0.3 fast 0.8}
} -result {slow -0.3}

test worst-second {the smaller slack wins when it comes second} -body {
    flow::worst_of {slow 0.8 fast 0.1}
} -result {fast 0.1}

test worst-none {no corner timed fails} -body {
    flow::worst_of {}
} -returnCodes error -result {flow: no corner timed}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
