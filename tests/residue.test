package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches residue.tcl]
set cases [file join [file dirname [info script]] cases]

test error-sign {a residue short of 0.8 V is a negative error, past -0.8 V a positive one} -body {
    list [format %.4f [residue::error_pct 0.7992 0.4]] [format %.4f [residue::error_pct -0.7992 -0.4]] \
        [format %.4f [residue::error_pct -0.8016 -0.4]]
} -result {-0.1000 0.1000 -0.2000}

test error-zero {an input of zero has no ideal residue} -body {
    residue::error_pct 0.001 0
} -returnCodes error -match glob -result {an input of 0 V*}

test worst-last {the worst phase is found when it comes last} -body {
    format %.3f [dict get [residue::figures [measure::values [file join $cases residue_worst_last.log]]] error_pct]
} -result 0.250

test worst-first {the worst phase is found when it comes first} -body {
    format %.3f [dict get [residue::figures [measure::values [file join $cases residue_worst_first.log]]] error_pct]
} -result 0.250

test missing-phase {a run without the negative a2 residue fails} -body {
    residue::figures [measure::values [file join $cases residue_missing.log]]
} -returnCodes error -match glob -result {neg_a2 is not a finite number*}

cleanupTests
