package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches ota_gain.tcl]
set cases [file join [file dirname [info script]] cases]

test gain-minimum {the lowest of nine points, at the top of the swing} -body {
    ota_gain::minimum [ota_gain::points [file join $cases ota_gain_log.txt]]
} -result 68.5

test gain-points {points keep their target, swing and gain in order} -body {
    set points [ota_gain::points [file join $cases ota_gain_log.txt]]
    list [llength $points] [lindex $points 0] [lindex $points 4 2]
} -result {9 {-0.856 -0.8559982037 71.2} 74.4}

test gain-both-orders {the lowest wins whichever end of the swing it is at} -body {
    set points [ota_gain::points [file join $cases ota_gain_log.txt]]
    list [ota_gain::minimum $points] [ota_gain::minimum [lreverse $points]]
} -result {68.5 68.5}

test gain-low-first {a low point first is still found} -body {
    set points [ota_gain::points [file join $cases ota_gain_log.txt]]
    lset points 0 2 60.0
    ota_gain::minimum $points
} -result 60.0

test gain-missing {a point without its gain fails} -body {
    ota_gain::points [file join $cases ota_gain_missing.txt]
} -returnCodes error -match glob -result {point 0.856 has no gain}

test gain-garbled {a gain that is no number fails} -body {
    ota_gain::points [file join $cases ota_gain_garbled.txt]
} -returnCodes error -match glob -result {gain_db is not a finite number*}

test gain-off-target {an output the servo did not reach fails} -body {
    ota_gain::minimum [ota_gain::points [file join $cases ota_gain_off_target.txt]]
} -returnCodes error -match glob -result {output at 0.39 V missed its target 0.428 V}

test gain-short {fewer points than the sweep has fail} -body {
    ota_gain::minimum [lrange [ota_gain::points [file join $cases ota_gain_log.txt]] 1 end]
} -returnCodes error -result {8 gain points, 9 expected}

test gain-narrow {a sweep that stops at +-0.85 V, short of the swing, fails} -body {
    ota_gain::minimum [ota_gain::points [file join $cases ota_gain_narrow.txt]]
} -returnCodes error -result {sweep from -0.85 to 0.85 V does not reach +-0.856 V}

test gain-one-end-short {a sweep that reaches only one end of the swing fails} -body {
    set points [ota_gain::points [file join $cases ota_gain_log.txt]]
    lset points 8 0 0.85
    lset points 8 1 0.85
    ota_gain::minimum $points
} -returnCodes error -result {sweep from -0.856 to 0.85 V does not reach +-0.856 V}

cleanupTests
