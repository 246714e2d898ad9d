package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches loop.tcl]
set cases [file join [file dirname [info script]] cases]

# T = 1e4 / ((1 + jf/1 kHz)(1 + jf/10 MHz)) crosses 1 at 7.8615 MHz with 51.83 degrees
test margin-two-poles {margin and crossover of a known two-pole loop} -body {
    lassign [loop::margin [loop::gain [file join $cases loop_two_poles.txt]]] margin crossover
    list [expr {abs($margin - 51.835) < 0.2}] [expr {abs($crossover / 7.8615e6 - 1) < 0.01}]
} -result {1 1}

test margin-rows {rows come back as frequency, real, imaginary} -body {
    lindex [loop::gain [file join $cases loop_two_poles.txt]] 0
} -match glob -result {1000.0 * -*}

test margin-positive {a loop gain negative at low frequency fails} -body {
    loop::margin [loop::gain [file join $cases loop_positive.txt]]
} -returnCodes error -match glob -result {*so the feedback is not negative}

test margin-low {a loop gain below 1 at low frequency fails} -body {
    loop::margin [loop::gain [file join $cases loop_low_gain.txt]]
} -returnCodes error -match glob -result {loop gain * is not above 1}

test margin-no-crossing {a loop gain that stays above 1 fails} -body {
    loop::margin [loop::gain [file join $cases loop_no_crossing.txt]]
} -returnCodes error -result {loop gain never falls through 1}

test margin-garbled {a value that is no number fails} -body {
    loop::gain [file join $cases loop_garbled.txt]
} -returnCodes error -match glob -result {*line 2: nan is not a number}

test margin-frequencies {rows whose two frequency columns differ fail} -body {
    loop::gain [file join $cases loop_frequencies.txt]
} -returnCodes error -match glob -result {*frequencies 1100.0 and 1200.0 differ in one row}

test margin-missing {a missing file fails} -body {
    loop::gain [file join $cases loop_none.txt]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
