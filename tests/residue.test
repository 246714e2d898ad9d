package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches residue.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures {name} {
    residue::figures [measure::values [file join $::cases $name]]
}

test error-scale {errors are in percent of the 0.8 V full-scale residue, with their sign} -body {
    list [format %.4f [residue::error_pct 0.7992 0.8]] [format %.4f [residue::error_pct -0.7992 -0.8]] \
        [format %.4f [residue::error_pct 0.4008 0.4]]
} -result {-0.1000 0.1000 0.1000}

test ideal {a run on its ideal values has no error and reads the hold common mode in mV} -body {
    set result [figures residue_ideal.log]
    list [format %.4f [dict get $result error_pct]] [format %.2f [dict get $result hold_cm_error_mv]] \
        [format %.4f [expr {abs([dict get $result error_neg06_a1a_pct])}]] [format %.4f [expr {abs([dict get $result error_neg06_a2b_pct])}]]
} -result {0.0000 2.00 0.0000 0.0000}

test worst-first {the worst phase is found when it comes first, in pair A} -body {
    set result [figures residue_worst_first.log]
    list [format %.3f [dict get $result error_pct]] [format %.3f [dict get $result error_pair_a_pct]] \
        [format %.3f [dict get $result error_pair_b_pct]]
} -result {0.300 0.300 0.100}

test worst-last {the worst phase is found when it comes last, in pair B} -body {
    set result [figures residue_worst_last.log]
    list [format %.3f [dict get $result error_pct]] [format %.3f [dict get $result error_pair_a_pct]] \
        [format %.3f [dict get $result error_pair_b_pct]]
} -result {0.300 0.100 0.300}

test pair-b-ideal {pair B is held to what C3 and C4 sampled, not to 0.8 V} -body {
    set result [figures residue_sampled.log]
    list [format %.3f [dict get $result error_pair_a_pct]] [format %.3f [dict get $result error_pair_b_pct]] \
        [format %.3f [dict get $result error_pos06_a1b_pct]]
} -result {0.250 0.000 0.000}

test missing-phase {a run without the last pair B residue fails} -body {
    figures residue_missing.log
} -returnCodes error -result {no value neg06_a2b}

test garbled-phase {a residue that is not a number fails} -body {
    figures residue_garbled.log
} -returnCodes error -match glob -result {neg04_a2a is not a finite number*}

test stuck {a frame that held nothing fails instead of reading as exact} -body {
    figures residue_stuck.log
} -returnCodes error -match glob -result {pos04_held is 0.0 V where about 0.4 V was expected}

cleanupTests
