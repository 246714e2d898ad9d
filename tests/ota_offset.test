package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches ota_offset.tcl]
set cases [file join [file dirname [info script]] cases]

test offset-figures {offset in mV with its sign, CM error against vcm} -body {
    lassign [ota_offset::figures [measure::values [file join $cases ota_offset_log.txt]]] offset common
    list [format %.3f $offset] [format %.3f $common]
} -result {-1.500 5.000}

test offset-missing {a log without the offset fails} -body {
    ota_offset::figures [measure::values [file join $cases ota_offset_missing.txt]]
} -returnCodes error -result {no value offset_v}

test offset-failed {a failed measure fails} -body {
    ota_offset::figures [measure::values [file join $cases ota_offset_failed.txt]]
} -returnCodes error -match glob -result {offset_v is not a finite number*}

cleanupTests
