package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches supply.tcl]
set cases [file join [file dirname [info script]] cases]

test rejection-known {1 V of ripple giving 5 mV at the output is 46.02 dB} -body {
    format %.2f [dict get [supply::figures [measure::values [file join $cases supply_run.log]]] rejection_db]
} -result 46.02

test rejection-not-inverted {the figure is input over output, so a larger output is less rejection} -body {
    set values [measure::values [file join $cases supply_run.log]]
    dict set values ripple_out 0.01
    format %.2f [dict get [supply::figures $values] rejection_db]
} -result 40.00

test rejection-zero {a zero output magnitude fails instead of giving infinite rejection} -body {
    set values [measure::values [file join $cases supply_run.log]]
    dict set values ripple_out 0
    supply::figures $values
} -returnCodes error -match glob -result {ripple magnitudes must be positive*}

test rejection-missing {a run without the output reading fails} -body {
    supply::figures [dict create ripple_in 1.0]
} -returnCodes error -result {no value ripple_out}

cleanupTests
