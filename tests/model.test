package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts fit.tcl]
source [file join $here .. scripts records.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a parabola y = 2 + 3 u (1 + c u) through three points
proc parabola {xs bend} {
    set ys {}
    foreach x $xs {
        lappend ys [expr {2 + 3 * $x * (1 + $bend * $x)}]
    }
    return $ys
}

# numbers

test number-plain {a number passes} -body {
    fit::number x 1.5e-3
} -result 1.5e-3

test number-garbled {a garbled number fails} -body {
    fit::number x 1.5e-3x
} -returnCodes error -result {fit: x is '1.5e-3x', not a number}

test number-nan {nan fails} -body {
    fit::number x nan
} -returnCodes error -result {fit: x is 'nan', not a number}

# curvature

test curvature-known {a parabola gives its curvature} -body {
    near [fit::curvature {-0.1 0 0.1} [parabola {-0.1 0 0.1} 0.5]] 0.5 1e-9
} -result 1

test curvature-sign {a parabola bent down gives a negative curvature} -body {
    near [fit::curvature {-0.1 0 0.1} [parabola {-0.1 0 0.1} -0.5]] -0.5 1e-9
} -result 1

test curvature-unequal-steps {unequal steps give the same curvature} -body {
    near [fit::curvature {-0.05 0 0.2} [parabola {-0.05 0 0.2} 0.5]] 0.5 1e-9
} -result 1

test curvature-straight {a straight line has no curvature} -body {
    near [fit::curvature {0.4 0.5 0.6} {1.0 1.1 1.2}] 0.0 1e-9
} -result 1

test curvature-swapped {points that do not rise fail} -body {
    fit::curvature {0.1 0 -0.1} {1 2 3}
} -returnCodes error -result {fit: the points must rise in x}

test curvature-flat {a flat curve fails} -body {
    fit::curvature {0 1 2} {1 1 1}
} -returnCodes error -result {fit: the curve is flat at its middle point}

test curvature-short {two points fail} -body {
    fit::curvature {0 1} {1 2}
} -returnCodes error -result {fit: a curvature needs three points}

test curvature-garbled {a garbled value fails} -body {
    fit::curvature {0 1 2} {1 x 3}
} -returnCodes error -result {fit: y is 'x', not a number}

# first-order time constant

test time-constant-rising {a rising step gives its time constant} -body {
    near [fit::time_constant [expr {1e-6 * log(200)}] 0 1 0.005] 1e-6 1e-15
} -result 1

test time-constant-falling {a falling step gives its time constant} -body {
    near [fit::time_constant [expr {2e-6 * log(200)}] 2 1 0.005] 2e-6 1e-15
} -result 1

test time-constant-band {the band is a fraction of the final value, not of the step} -body {
    near [fit::time_constant [expr {1e-6 * log(100)}] 0.5 1 0.005] 1e-6 1e-15
} -result 1

test time-constant-no-step {a step within the band fails} -body {
    fit::time_constant 1e-6 0.999 1 0.005
} -returnCodes error -match glob -result {fit: the step of * is within the band of *}

test time-constant-negative {a negative settling time fails} -body {
    fit::time_constant -1e-6 0 1 0.005
} -returnCodes error -result {fit: settling time -1e-6 is not positive}

test time-constant-garbled {a missing value fails} -body {
    fit::time_constant {} 0 1 0.005
} -returnCodes error -result {fit: settle is '', not a number}

# two lags in cascade

test cascade-single {a negligible second lag leaves the first lag's settling} -body {
    near [fit::cascade_settle 1e-6 1e-12 0.005] [expr {1e-6 * log(200)}] 1e-11
} -result 1

test cascade-equal {equal lags settle as (1 + t/tau) exp(-t/tau)} -body {
    set time [fit::cascade_settle 1e-6 1e-6 0.005]
    near [expr {(1 + $time / 1e-6) * exp(-$time / 1e-6)}] 0.005 1e-9
} -result 1

test cascade-order {the order of two unequal lags does not matter} -body {
    near [fit::cascade_settle 3e-6 1e-6 0.005] [fit::cascade_settle 1e-6 3e-6 0.005] 1e-15
} -result 1

test cascade-slower {a second lag makes the settling longer} -body {
    expr {[fit::cascade_settle 1e-6 0.5e-6 0.005] > 1e-6 * log(200)}
} -result 1

test cascade-ratio {a band ratio of one or more fails} -body {
    fit::cascade_settle 1e-6 1e-6 1
} -returnCodes error -result {fit: band ratio 1 is outside 0 to 1}

test start-inverse {the start lag is found back from the cascade's settling} -body {
    near [fit::start_constant [fit::cascade_settle 2e-6 1e-6 0.005] 1e-6 0.005] 2e-6 1e-12
} -result 1

test start-inverse-short {a start lag shorter than the loop's is found back} -body {
    near [fit::start_constant [fit::cascade_settle 0.25e-6 1e-6 0.005] 1e-6 0.005] 0.25e-6 1e-12
} -result 1

test start-too-quick {a wake quicker than the loop alone fails} -body {
    fit::start_constant 1e-6 1e-6 0.005
} -returnCodes error -match glob -result {fit: a wake of 1e-6 s is quicker than the loop alone allows *}

# difference amplifier

test amplifier-ideal {a large open-loop gain gives the array's ratio} -body {
    lassign [fit::amplifier_gains 1e12 0.8 0.8 0.2] sensing reference
    list [near $sensing 4 1e-9] [near $reference 4 1e-9]
} -result {1 1}

test amplifier-finite {a finite open-loop gain lowers both gains} -body {
    lassign [fit::amplifier_gains 1000 0.8 0.8 0.2] sensing reference
    list [near $sensing [expr {800.0 / 201}] 1e-12] [near $reference [expr {800.0 / 201}] 1e-12]
} -result {1 1}

test amplifier-order {unequal shares keep their sides} -body {
    lassign [fit::amplifier_gains 1e12 0.8 0.7 0.2] sensing reference
    list [near $sensing 4 1e-9] [near $reference 3.5 1e-9]
} -result {1 1}

test amplifier-level {equal inputs give the Thevenin level of the legs} -body {
    near [fit::amplifier_output 1e12 0.8 0.8 0.2 0.18 0 0 1.1 1.1] 0.9 1e-9
} -result 1

test amplifier-sign {a rise of S raises the output and a rise of R lowers it} -body {
    list [near [fit::amplifier_output 1e12 0.8 0.8 0.2 0.18 0 0 1.11 1.1] 0.94 1e-9] \
        [near [fit::amplifier_output 1e12 0.8 0.8 0.2 0.18 0 0 1.1 1.11] 0.86 1e-9]
} -result {1 1}

test amplifier-offset {an input offset reaches the output times the noise gain} -body {
    near [fit::amplifier_output 1e12 0.8 0.8 0.2 0.18 0 0.001 1.1 1.1] 0.905 1e-9
} -result 1

test amplifier-no-feedback {no feedback fails} -body {
    fit::amplifier_gains 1000 0.8 0.8 0
} -returnCodes error -result {fit: open-loop gain 1000 and feedback share 0 must be positive}

test amplifier-garbled {a missing coefficient fails} -body {
    fit::amplifier_output 1000 0.8 {} 0.2 0.18 0 0 1.1 1.1
} -returnCodes error -result {fit: d is '', not a number}

# coupling

test coupling-known {the stack over the gate's whole capacitance} -body {
    near [fit::coupling 200e-15 211e-15] [expr {200.0 / 211}] 1e-12
} -result 1

test coupling-swapped {a stack larger than the gate's capacitance fails} -body {
    fit::coupling 211e-15 200e-15
} -returnCodes error -result {fit: the stack of 211e-15 F exceeds the gate's 200e-15 F}

test coupling-zero {a zero capacitance fails} -body {
    fit::coupling 0 200e-15
} -returnCodes error -result {fit: capacitances 0 and 200e-15 must be positive}

# gain error

test gain-error-high {a model above the transistors} -body {
    near [fit::gain_error 3.8 3.7] [expr {10.0 / 3.7}] 1e-12
} -result 1

test gain-error-low {a model below the transistors, against the transistors' gain} -body {
    near [fit::gain_error 3.7 3.8] [expr {10.0 / 3.8}] 1e-12
} -result 1

test gain-error-zero {transistors with no gain fail} -body {
    fit::gain_error 3.7 0
} -returnCodes error -result {fit: the transistors give no gain}

test gain-error-missing {a missing gain fails} -body {
    fit::gain_error {} 3.7
} -returnCodes error -result {fit: model is '', not a number}

# loss rates of a hold run

set hold_csv {row,where,value,unit,netlist
hold_cm_loss,tt refe=0.6 temp=37,-0.54635,mV,schematic
hold_cm_loss,tt refe=0.6 temp=70,-1.1833,mV,schematic
hold_cm_loss,tt refe=1.2 temp=37,-0.4156,mV,schematic
hold_differential_loss,tt refe=0.6 temp=37,-0.081581,mV,schematic
hold_differential_loss,tt refe=0.6 temp=70,-0.155685,mV,schematic
hold_differential_loss,tt refe=1.2 temp=37,0.23186,mV,schematic
hold_t_cal,tt refe=0.6 temp=70,29.5783,s,schematic}

test hold-rates-pick {the rates at one temperature and electrode level} -body {
    fit::hold_rates $hold_csv tt 37 0.6
} -result {-0.54635 -0.081581}

test hold-rates-other {another electrode level gives its own rates} -body {
    fit::hold_rates $hold_csv tt 37 1.2
} -result {-0.4156 0.23186}

test hold-rates-missing {a missing case fails} -body {
    fit::hold_rates $hold_csv tt 70 1.2
} -returnCodes error -result {fit: no hold_cm_loss at tt, 70 C and electrode 1.2 V}

test hold-rates-corner {another corner's rows are not taken} -body {
    fit::hold_rates $hold_csv ff 37 0.6
} -returnCodes error -result {fit: no hold_cm_loss at ff, 37 C and electrode 0.6 V}

test hold-rates-header {a file that is not a values table fails} -body {
    fit::hold_rates "name,value\nx,1" tt 37 0.6
} -returnCodes error -result {measure: values table starts with 'name,value'}

test hold-rates-garbled {a garbled value fails} -body {
    fit::hold_rates [string map {-0.54635 -0.5x} $hold_csv] tt 37 0.6
} -returnCodes error -result {measure: hold_cm_loss at tt refe=0.6 temp=37 is '-0.5x', not a number}

test hold-rates-twice {a row given twice fails} -body {
    fit::hold_rates "$hold_csv\nhold_cm_loss,tt refe=0.6 temp=37,-0.5,mV,schematic" tt 37 0.6
} -returnCodes error -result {fit: row hold_cm_loss at 'tt refe=0.6 temp=37' is given twice}

# largest error

test worst-error-positive {the largest error above} -body {
    fit::worst_error {1 2 3} {1.1 2.5 3}
} -result {0.5 1}

test worst-error-negative {the largest error below keeps its sign} -body {
    lassign [fit::worst_error {1 2 3} {1.1 2 2.4}] difference index
    list [near $difference -0.6 1e-12] $index
} -result {1 2}

test worst-error-order {unequal errors in the other order} -body {
    lassign [fit::worst_error {1 2 3} {0.4 2.1 3}] difference index
    list [near $difference -0.6 1e-12] $index
} -result {1 0}

test worst-error-lengths {lists of unequal length fail} -body {
    fit::worst_error {1 2} {1}
} -returnCodes error -result {fit: 2 expected values against 1}

test worst-error-garbled {a garbled value fails} -body {
    fit::worst_error {1 2} {1 two}
} -returnCodes error -result {fit: actual is 'two', not a number}

# parameters of the model bench

test parameters-read {a parameter line reads as a dict} -body {
    records::parameters "gain=3.72 offset=0.0012 tau=1.2e-07 tau_start=4.1e-07 c_hold=1e-12"
} -result {gain 3.72 offset 0.0012 tau 1.2e-07 tau_start 4.1e-07 c_hold 1e-12}

test parameters-missing {a line without the gain fails} -body {
    records::parameters "offset=0.0012 tau=1.2e-07 tau_start=4.1e-07 c_hold=1e-12"
} -returnCodes error -result {records: the parameters lack gain}

test parameters-garbled {a word that is no setting fails} -body {
    records::parameters "gain=3.72 offset"
} -returnCodes error -result {records: 'offset' is not a parameter setting}

test parameters-value {a setting that is no number fails} -body {
    records::parameters "gain=3.7x offset=0 tau=1 tau_start=1 c_hold=1"
} -returnCodes error -result {fit: gain is '3.7x', not a number}

# rows of a long table at sample times

proc table_file {name rows} {
    makeFile [join $rows \n] $name
}

test samples-pick {the rows at the sample times, the last of two at one time} -setup {
    set path [table_file samples.txt {
        "0 1.0 5" "1e-6 1.1 6" "2e-6 1.2 7" "2e-6 1.25 7.5" "3e-6 1.3 8" "4e-6 1.4 9"}]
} -body {
    records::samples $path {2e-6 4e-6}
} -result {{2e-6 1.25 7.5} {4e-6 1.4 9}}

test samples-first {a sample at the first row} -setup {
    set path [table_file samples.txt {"0 1.0 5" "1e-6 1.1 6"}]
} -body {
    records::samples $path {0 1e-6}
} -result {{0 1.0 5} {1e-6 1.1 6}}

test samples-between {a time with no row of its own fails} -setup {
    set path [table_file samples.txt {"0 1.0 5" "1e-6 1.1 6" "2e-6 1.2 7"}]
} -body {
    records::samples $path {1.5e-6}
} -returnCodes error -match glob -result {records: *samples.txt has no row at 1.5e-6 s}

test samples-beyond {a time after the last row fails} -setup {
    set path [table_file samples.txt {"0 1.0 5" "1e-6 1.1 6"}]
} -body {
    records::samples $path {1e-6 2e-6}
} -returnCodes error -match glob -result {records: *samples.txt has no row at 2e-6 s}

test samples-backwards {a table that runs backwards fails} -setup {
    set path [table_file samples.txt {"0 1.0 5" "2e-6 1.1 6" "1e-6 1.2 7"}]
} -body {
    records::samples $path {2e-6 3e-6}
} -returnCodes error -match glob -result {records: *samples.txt runs backwards at line 3}

test samples-garbled {a garbled field fails} -setup {
    set path [table_file samples.txt {"0 1.0 5" "1e-6 nan 6"}]
} -body {
    records::samples $path {1e-6}
} -returnCodes error -match glob -result {records: *samples.txt line 2 holds 'nan', not a number}

test samples-missing {a missing table fails} -body {
    records::samples [file join $scratch absent.txt] {1e-6}
} -returnCodes error -match glob -result {records: no file *absent.txt}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
