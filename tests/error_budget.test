package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts error_budget.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set header "row,where,value,unit,netlist"

# a whole run's rows, one setting each, with round figures
proc run_values {} {
    budget::read_values [string trim {
        row,where,value,unit,netlist
        gain,tt,4.0,V/V,schematic
        gain,ff,3.8,V/V,schematic
        function,tt,4.0,V/V,schematic
        crossing_gain,ss,4.1,V/V,schematic
        hold_loss_gain,ff refe=0.6,4.0,V/V,schematic
        noise,tt,50,uV rms,schematic
        nonlinearity,ss,0.5,% of span,schematic
        rejection,ss sample 3,40,dB,schematic
        rejection_tt,tt temp=0 vdd=1.62 sample 1,60,dB,schematic
        supply_step,ff,-1.5,mV,schematic
        crossing_shift,ff,2.0,mV,schematic
        offset,"tt, 3sigma of 20 samples",-9.0,mV,schematic
        offset,"tt, 3sigma of 20 samples",9.5,mV,schematic
        hold_t_cal,ff refe=0.6 temp=70,30,s,schematic
        hold_t_cal,ff refe=1.2 temp=70,40,s,schematic
        hold_differential_loss,tt refe=1.2 temp=37,0.2,mV,schematic
        hold_differential_loss,ff refe=1.2 temp=70,-0.3,mV,schematic
        hold_differential_per_wake,tt refe=0.6 temp=37,0.001,mV,schematic
        hold_differential_per_wake,ff refe=0.6 temp=70,-0.002,mV,schematic
        drift_surface,tt hold_ph=4 temp=70,0.1,mV,schematic
        drift_surface,ss hold_ph=10 temp=70,0.25,mV,schematic
        drift_surface_low_supply,ff hold_ph=10 temp=70 vdd=1.62,0.2,mV,schematic
    }]
}

# values table

test values-quoted {a place with a comma in quotes is one field} -body {
    budget::span [budget::read_values "$header\noffset,\"tt, 3sigma of 20 samples\",-9.6,mV,schematic"] offset
} -result {{{tt, 3sigma of 20 samples} -9.6} {{tt, 3sigma of 20 samples} -9.6}}

test values-header {a table without its header fails} -body {
    budget::read_values "gain,tt,3.7,V/V,schematic"
} -returnCodes error -result {measure: values table starts with 'gain,tt,3.7,V/V,schematic'}

test values-garbled {a value that is not a number fails} -body {
    budget::read_values "$header\ngain,tt,nan,V/V,schematic"
} -returnCodes error -result {measure: gain at tt is 'nan', not a number}

test values-short {a line with a missing field fails} -body {
    budget::read_values "$header\ngain,tt,3.7"
} -returnCodes error -result {measure: values line 'gain,tt,3.7' is not five fields}

test values-missing-row {a row the run did not print fails} -body {
    budget::largest [budget::read_values "$header\ngain,tt,3.7,V/V,schematic"] noise
} -returnCodes error -result {budget: no row noise in the run}

# worst picks, both orders

test largest-first {the larger magnitude wins when it comes first, sign kept} -body {
    budget::largest [budget::read_values "$header\nx,ss,-3,mV,s\nx,ff,2,mV,s"] x
} -result {ss -3}

test largest-second {the larger magnitude wins when it comes second} -body {
    budget::largest [budget::read_values "$header\nx,ss,2,mV,s\nx,ff,-3,mV,s"] x
} -result {ff -3}

test least-both {the least entry is found in either order} -body {
    list [budget::least_of {{a 40} {b 30}}] [budget::least_of {{a 30} {b 40}}]
} -result {{b 30} {a 30}}

test value-at-missing {a row missing at a place fails} -body {
    budget::value_at [run_values] gain ss
} -returnCodes error -result {budget: no row gain at ss}

# error terms

test rejected-known {50 mV at 40 dB leaves 0.5 mV} -body {
    near [budget::rejected 50 40] 0.5 1e-9
} -result 1

test gain-error-orders {the larger gain error wins in either order} -body {
    list [budget::gain_error 4.0 {4.2 3.9} 100] [budget::gain_error 4.0 {3.9 4.2} 100]
} -match glob -result {5.0* 5.0*}

test gain-error-nominal {a nominal gain of zero fails} -body {
    budget::gain_error 0 {3.7} 100
} -returnCodes error -result {budget: nominal gain 0}

test to-ph-known {38 mV is one pH at 38 mV/pH, sign kept} -body {
    list [budget::to_ph 38 38] [budget::to_ph -19 38]
} -result {1.0 -0.5}

test totals-known {sum of magnitudes and root sum of squares} -body {
    budget::totals {3 -4}
} -result {7.0 5.0}

test terms-run {every term from a known run} -body {
    set found {}
    foreach term [budget::terms [run_values]] {
        lassign $term name source where surface kind
        lappend found [format %.4g $surface]
    }
    set found
} -result {0.2121 5.7 1.14 0.5 -1.5 2 6 -9 7.5 -0.06}

test terms-drift-missing {a run without the 37 C hold fails} -body {
    budget::terms [budget::read_values [string trim {
        row,where,value,unit,netlist
        gain,tt,4.0,V/V,s
        function,tt,4.0,V/V,s
        crossing_gain,ss,4.1,V/V,s
        hold_loss_gain,ff,4.0,V/V,s
        noise,tt,50,uV rms,s
        nonlinearity,ss,0.5,% of span,s
        rejection,ss,40,dB,s
        rejection_tt,tt,60,dB,s
        supply_step,ff,-1.5,mV,s
        crossing_shift,ff,2.0,mV,s
        hold_t_cal,ff temp=70,30,s,s
        hold_differential_loss,ff temp=70,-0.3,mV,s
    }]]
} -returnCodes error -result {budget: no row hold_differential_loss at temp=37\M}

test terms-span-missing {a run without the drift over the surface span fails} -body {
    set values [run_values]
    dict unset values drift_surface
    budget::terms $values
} -returnCodes error -result {budget: no row drift_surface in the run}

test terms-span-larger {the larger span drift sets the line, from either row} -body {
    set found {}
    foreach low {0.2 0.5} {
        set values [run_values]
        dict set values drift_surface_low_supply [list [list "ff hold_ph=4 temp=70 vdd=1.62" $low]]
        set term [lsearch -inline -glob [budget::terms $values] "{Differential drift*pH 4 or 10}*"]
        lappend found [lindex $term 2] [format %.4g [lindex $term 3]]
    }
    set found
} -result {{ss hold_ph=10 temp=70} 7.5 {ff hold_ph=4 temp=70 vdd=1.62} 15}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
