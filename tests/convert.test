package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches convert.tcl]
set cases [file join [file dirname [info script]] cases]

test code-weights {bit 0 is the LSB} -body {
    list [convert::code {1 0 0 0 0 0 0 0 0 0}] [convert::code {0 0 0 0 0 0 0 0 0 1}] [convert::code {1 0 0 0 0 1 1 1 0 0}]
} -result {1 512 225}

test code-middle {a reading between the levels fails} -body {
    convert::code {1 0 0.5 0 0 0 0 0 0 0}
} -returnCodes error -result {bit reading 0.5 is neither 0 nor 1}

test code-short {nine readings fail} -body {
    convert::code {1 0 0 0 0 0 0 0 0}
} -returnCodes error -result {9 bit readings, 10 expected}

test ideal-inputs {the four test inputs} -body {
    lmap vin {-0.75 -0.21 0.09 0.62} {convert::ideal $vin}
} -result {32 377 569 909}

test ideal-edges {a quarter LSB below an integer point is a code edge, and the range clips} -body {
    list [convert::ideal [expr {(10 - 0.26) * 1.5625e-3}]] [convert::ideal [expr {(10 - 0.24) * 1.5625e-3}]] \
        [convert::ideal -0.9] [convert::ideal 0.9]
} -result {521 522 0 1023}

test figures-run {a log with a known answer: code 567 at 0.09 V, 0.5 mW, CM 3 mV high} -body {
    set figures [convert::figures [measure::values [file join $cases convert_run.log]]]
    list [dict get $figures code] [dict get $figures code_error_lsb] \
        [format %.4f [dict get $figures power_mw]] [format %.2f [dict get $figures hold_cm_error_mv]]
} -result {567 2 0.5000 3.00}

test figures-error-sign {a code above the ideal one gives the same error as one below} -body {
    set values [measure::values [file join $cases convert_run.log]]
    dict set values bit2 0.0
    dict set values bit3 1.0
    set figures [convert::figures $values]
    list [dict get $figures code] [dict get $figures code_error_lsb]
} -result {571 2}

test figures-missing {a run whose valid never rose fails} -body {
    convert::figures [measure::values [file join $cases convert_failed.log]]
} -returnCodes error -match glob -result {bit0 is not a finite number*}

cleanupTests
