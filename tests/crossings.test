package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings_doc.tcl]

set config {kind = "models"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[spec]]
name = "gain"
figure = "gain.gain_vv"
min = 3.496
max = 4.104
unit = "V/V"

[[spec]]
name = "supply_sleep"
figure = "sleep.sleep_ua"
max = 0.5
unit = "uA"
}

set values {row,where,value,unit,netlist
gain,slow_cold,3.8,V/V,schematic
gain,fast_hot_low,4.2,V/V,schematic
supply_sleep,slow_cold,0.01,uA,schematic
}

test limits-rows {rows and corners are read with their limits} -body {
    lassign [crossings::limits $config] rows corners
    list [dict keys $rows] [dict get $rows gain min] [dict get $rows gain max] [dict exists $rows supply_sleep min] \
        [llength $corners] [dict get [lindex $corners 1] vdd]
} -result {{gain supply_sleep} 3.496 4.104 0 2 1.62}

test limits-empty {a configuration without rows fails} -body {
    crossings::limits {kind = "models"}
} -returnCodes error -match glob -result {*no rows*}

test values-read {values by row and corner} -body {
    set read [crossings::values $values]
    list [dict get $read gain fast_hot_low] [dict exists $read supply_sleep fast_hot_low]
} -result {4.2 0}

test values-header {a file without signoff's header fails} -body {
    crossings::values "gain,slow_cold,3.8,V/V,schematic"
} -returnCodes error -match glob -result {*starts with*}

test values-garbled {a value that is not a number fails} -body {
    crossings::values "row,where,value,unit,netlist\ngain,slow_cold,x,V/V,schematic"
} -returnCodes error -match glob -result {*is 'x'*}

test status-window {below the minimum and above the maximum both miss} -body {
    set row {min 3.496 max 4.104}
    list [crossings::status 3.8 $row] [crossings::status 3.4 $row] [crossings::status 4.2 $row] [crossings::status "" $row]
} -result {met missed missed {no value}}

test status-max-only {a lone maximum judges only the top} -body {
    list [crossings::status 0.01 {max 0.5}] [crossings::status 0.6 {max 0.5}]
} -result {met missed}

test page-counts {one miss and one missing value are counted and the run is named} -body {
    set page [crossings::page $config $values "row gain, missed on the schematic: 4.2 V/V" "make it" 1a2b3c4]
    list [string match {*2 of 4 row and corner pairs*} $page] [string match {*``make it`` (make crossings) on revision 1a2b3c4*} $page] \
        [string match {*- row gain, missed*} $page] [regexp {supply_sleep\s+fast_hot_low\s+none\s+uA\s+at most 0.5\s+no value} $page]
} -result {1 1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
