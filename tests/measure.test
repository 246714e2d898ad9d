package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]
set cases [file join [file dirname [info script]] cases]

test values-read {name = number lines, later ones win} -body {
    set values [measure::values [file join $cases measure_log.txt]]
    list [measure::need $values tvalid] [measure::need $values avg_idd]
} -result {9.1e-6 -0.00025}

test need-missing {a value that was never printed fails} -body {
    measure::need [measure::values [file join $cases measure_log.txt]] nothere
} -returnCodes error -match glob -result {no value nothere}

test need-failed {a measure that failed fails} -body {
    measure::need [measure::values [file join $cases measure_log.txt]] tfail
} -returnCodes error -match glob -result {tfail is not a finite number*}

test table-garbled {a word that is no number fails} -body {
    measure::table [file join $cases measure_garbled.txt]
} -returnCodes error -match glob -result {*line 2: x1 is not a number}

test table-nan {a nan in a table fails with its place} -body {
    measure::table [file join $cases measure_nan.txt]
} -returnCodes error -match glob -result {*line 2: nan is not a number}

test table-columns {rows of the wrong width fail} -body {
    measure::table [file join $cases measure_table.txt] 3
} -returnCodes error -match glob -result {*2 columns, 3 expected}

test table-read {numbers come back by row} -body {
    measure::table [file join $cases measure_table.txt] 2
} -result {{1.0 2.0} {3.0 -4.0}}

test worst-both-orders {the largest magnitude wins in either order} -body {
    list [measure::worst_abs {0.1 -0.3 0.2}] [measure::worst_abs {0.2 -0.3 0.1}] [measure::worst_abs {-0.1 0.3}]
} -result {-0.3 -0.3 0.3}

test worst-empty {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -result {no values to choose from}

cleanupTests
