package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts compare_doc.tcl]

set header "row,where,value,unit,netlist"
set base [compare::run_values "$header\ngain,tt,3.80,V/V,extracted\ndrift,tt,0.100,mV,extracted\nwake,tt,19.5,us,extracted\n"]

# convergence

test convergence-tenth {5 % is converged, 20 % is not, and the change keeps its sign} -body {
    set half [compare::run_values "$header\ngain,tt,3.99,V/V,extracted\ndrift,tt,0.080,mV,extracted\nwake,tt,19.5,us,extracted\n"]
    lmap row [compare::convergence $base $half] { list [lindex $row 0] [lindex $row 4] [lindex $row 5] }
} -result {{drift -20.00 0} {gain 5.00 1} {wake 0.00 1}}

test convergence-order {the base run is the reference of the change} -body {
    set other [compare::run_values "$header\ngain,tt,4.56,V/V,extracted\ndrift,tt,0.100,mV,extracted\nwake,tt,19.5,us,extracted\n"]
    list [lindex [lsearch -inline -index 0 [compare::convergence $base $other] gain] 4] \
        [lindex [lsearch -inline -index 0 [compare::convergence $other $base] gain] 4]
} -result {20.00 -16.67}

test convergence-zero {a zero base converges only to zero} -body {
    set zero [compare::run_values "$header\nshift,tt,0,mV,extracted\n"]
    set moved [compare::run_values "$header\nshift,tt,0.01,mV,extracted\n"]
    list [lindex [compare::convergence $zero $zero] 0 5] [lindex [compare::convergence $zero $moved] 0 5]
} -result {1 0}

test convergence-missing {a figure missing from the run at half the tolerance fails} -body {
    compare::convergence $base [compare::run_values "$header\ngain,tt,3.80,V/V,extracted\n"]
} -returnCodes error -match glob -result {*missing from the run at half*}

test convergence-extra {a figure missing from the base run fails} -body {
    compare::convergence [compare::run_values "$header\ngain,tt,3.80,V/V,extracted\n"] $base
} -returnCodes error -match glob -result {*missing from the base run*}

test values-garbled {a value that is not a number fails} -body {
    compare::run_values "$header\ngain,tt,fast,V/V,extracted\n"
} -returnCodes error -match glob -result {*not a number*}

test values-empty {a run that printed nothing fails} -body {
    compare::run_values "$header\n"
} -returnCodes error -match glob -result {*no values*}

test convergence-page {a figure that moved is named on the page} -body {
    set half [compare::run_values "$header\ngain,tt,3.80,V/V,extracted\ndrift,tt,0.080,mV,extracted\nwake,tt,19.5,us,extracted\n"]
    set page [compare::convergence_page [compare::convergence $base $half] 1e-4 "make convergence" abc123]
    list [string match "*moved by a tenth or more: drift at tt.*" $page] [string match "*reltol 5e-05*" $page]
} -result {1 1}

# runs side by side

test ratio-page {each run gets a column, and a failed run is noted with its missing figure} -body {
    set low [compare::run_values "$header\nhold_t_cal,ff temp=70,31.2,s,extracted\n"]
    set page [compare::ratio_page "T_cal" "intro" [list 0.8 0 $low 1.2 1 {}] {hold_t_cal} "make junction" abc123]
    list [regexp {hold_t_cal\s+ff temp=70\s+31.2\s+no value} $page] [string match "*at 1.2 ended with status 1*" $page]
} -result {1 1}

test ratio-page-nothing {runs without any of the rows fail} -body {
    compare::ratio_page "T_cal" "intro" [list 0.8 0 $base] {hold_t_cal} "make junction" abc123
} -returnCodes error -match glob -result {*no run printed*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
