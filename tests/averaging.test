package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches averaging.tcl]
set cases [file join [file dirname [info script]] cases]

test averaged {a run with averaging: the second-cycle mean moves by 0.1 mV} -body {
    set figures [averaging::figures [measure::values [file join $cases averaging_exchanged.log]]]
    list [format %.3f [dict get $figures shift_mv]] [format %.3f [dict get $figures second_shift_signed_mv]]
} -result {0.100 -0.100}

test not-exchanged {C1 kept as feedback in both phases: both residues move together by 6 mV} -body {
    set figures [averaging::figures [measure::values [file join $cases averaging_kept.log]]]
    list [format %.3f [dict get $figures shift_mv]] [format %.3f [dict get $figures first_shift_signed_mv]]
} -result {6.000 6.000}

test missing-run {a log without the unequal run fails} -body {
    averaging::figures [measure::values [file join $cases averaging_one_run.log]]
} -returnCodes error -result {no value unequal_first_a1}

cleanupTests
