package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches startup.tcl]
set cases [file join [file dirname [info script]] cases]

test settled-low {a common mode 12 mV low is an error of 12 mV, with its ripple peak} -body {
    set figures [startup::figures [measure::values [file join $cases startup_low.log]]]
    list [format %.1f [dict get $figures cm_error_mv]] [format %.1f [dict get $figures cm_ripple_peak_mv]]
} -result {12.0 20.0}

test settled-high {a common mode 30 mV high, peak above} -body {
    set figures [startup::figures [measure::values [file join $cases startup_high.log]]]
    list [format %.1f [dict get $figures cm_error_mv]] [format %.1f [dict get $figures cm_ripple_peak_mv]]
} -result {30.0 41.0}

test not-settled {a run that stopped early fails} -body {
    startup::figures [measure::values [file join $cases startup_cut.log]]
} -returnCodes error -match glob -result {cm_offset_avg is not a finite number*}

cleanupTests
