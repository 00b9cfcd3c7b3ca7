package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts results_doc.tcl]

set table [string trim {
| Row | Limit | Worst | Status |
|---|---|---|---|
| Gain | at least 3.496 | 3.7024 | met |
| Model gain error | at most 2 |  | not measured |
}]

test table-known {rows are read cell by cell} -body {
    lindex [results::read_table $table] 1
} -result {{Gain {at least 3.496} 3.7024 met} {{Model gain error} {at most 2} {} {not measured}}}

test table-short-row {a row with a missing cell fails} -body {
    results::read_table "| Row | Status |\n|---|---|\n| Gain |"
} -returnCodes error -result {results: row 'Gain' has 1 cells, not 2}

test table-garbled {a line outside the table fails} -body {
    results::read_table "| Row | Status |\n|---|---|\nTraceback (most recent call last):"
} -returnCodes error -result {results: unread line 'Traceback (most recent call last):'}

test table-header {a table without its header fails} -body {
    results::read_table "| Gain | 3.7 |\n|---|---|\n| Gain | 3.7 |"
} -returnCodes error -result {results: table has no header}

test table-empty {a table without rows fails} -body {
    results::read_table "| Row | Status |\n|---|---|"
} -returnCodes error -result {results: table has no rows}

test list-table-empty-cell {an empty cell is written as none} -body {
    lassign [results::read_table $table] header body
    lrange [split [results::list_table T $header $body] \n] end-3 end
} -result {{   * - Model gain error} {     - at most 2} {     - none} {     - not measured}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
