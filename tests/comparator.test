package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches comparator.tcl]
set cases [file join [file dirname [info script]] cases]

proc rows {name {columns 0}} {
    measure::table [file join $::cases comparator_$name.txt] $columns
}

test edges-ramp {strobe edges are found halfway up each rising edge} -body {
    set edges [comparator::rising_edges [rows ramp 4] 1 0.9]
    list [llength $edges] [format %.4g [lindex $edges 0]] [format %.4g [lindex $edges end]]
} -result {6 5.01e-08 5.501e-07}

test decisions-ramp {input at the edge, q read later} -body {
    set found [comparator::decisions [rows ramp 4] 0.9]
    list [format %.4f [lindex $found 2 0]] [lindex $found 2 1] [format %.4f [lindex $found 3 0]] [lindex $found 3 1]
} -result {0.1980 0 0.2020 1}

test threshold-ramp {the ramp crosses 200 mV between the third and fourth strobes} -body {
    format %.4f [comparator::threshold [comparator::decisions [rows ramp 4] 0.9]]
} -result 0.2000

test threshold-both-orders {unsorted and non-monotonic decisions give the same answer} -body {
    list [comparator::threshold {{0.21 1} {0.19 0} {0.2 1} {0.195 0}}] \
        [comparator::threshold {{0.195 0} {0.2 1} {0.19 0} {0.21 1}}] \
        [comparator::threshold {{0.19 0} {0.195 1} {0.2 0} {0.21 1}}]
} -result {0.1975 0.1975 0.1975}

test threshold-outside {a ramp that never crosses fails} -body {
    comparator::threshold {{0.19 0} {0.2 0} {0.21 0}}
} -returnCodes error -result {the threshold lies outside the ramp}

test decision-times {rising and falling delays from the strobe edge} -body {
    set times {}
    foreach pair [comparator::decision_times [rows alternate 12] 0.9 0.2] {
        lappend times [format %.4f [expr {[lindex $pair 0] * 1e3}]] [format %.3g [lindex $pair 1]]
    }
    set times
} -result {1.0000 1.6e-09 -1.0000 2.6e-09 1.0000 1.6e-09 -1.0000 2.6e-09}

test slowest-both-orders {the slower direction wins whichever it is} -body {
    list [format %.3g [comparator::slowest_decision [rows alternate 12] 0.9 0.2]] \
        [format %.3g [comparator::slowest_decision [rows alternate_swapped 12] 0.9 0.2]]
} -result {2.6e-09 2.6e-09}

test slowest-overdrive {a threshold 0.7 mV off is refused} -body {
    comparator::slowest_decision [rows alternate 12] 0.9 0.2007
} -returnCodes error -match glob -result {overdrive * is not 1 mV}

test decision-wrong {a threshold on the wrong side reads the decisions as wrong} -body {
    comparator::decision_times [rows alternate 12] 0.9 0.1
} -returnCodes error -match glob -result {wrong decision after the strobe at *}

test decision-missing {a strobe with no change of q fails} -body {
    comparator::decision_times [rows ramp 4] 0.9 0.2
} -returnCodes error -match glob -result {q did not change after the strobe at *}

test kickback {peaks inside the strobe windows, settling outside them ignored} -body {
    set found [comparator::kickback [rows alternate 12] 0.9]
    list [format %.4f [dict get $found input]] [format %.4f [dict get $found differential]] [format %.4f [dict get $found reference]]
} -result {0.0100 0.0140 0.0020}

test kickback-none {clean pins give zero} -body {
    dict get [comparator::kickback [rows alternate_swapped 12] 0.9] input
} -result 0.0

test glitches {one strobe lets q jump and return} -body {
    list [comparator::glitches [rows glitch 4] 0.9] [comparator::glitches [rows alternate 12] 0.9]
} -result {1 0}

test wrong-decisions {decisions against the sign of the input are counted} -body {
    list [comparator::wrong_decisions {{0.85 1} {-0.85 0} {0.85 0}}] [comparator::wrong_decisions {{-0.85 1} {0.85 1}}]
} -result {1 1}

test no-strobe {data without a strobe edge fails} -body {
    comparator::decisions {{0 0 0 0.1} {1e-7 0 0 0.1}} 0.9
} -returnCodes error -result {no strobe in the data}

test garbled {a word that is no number fails} -body {
    rows garbled 4
} -returnCodes error -match glob -result {*line 2: nan is not a number}

test missing-file {a run without its data file fails} -body {
    rows nothere 4
} -returnCodes error -match glob -result {couldn't open*}

test failed-measure {a measure that failed is refused} -body {
    measure::need [measure::values [file join $cases comparator_log.txt]] idle_current
} -returnCodes error -match glob -result {idle_current is not a finite number*}

test log-values {charge and supply come back as numbers} -body {
    set values [measure::values [file join $cases comparator_log.txt]]
    list [measure::need $values supply] [measure::need $values charge]
} -result {1.8 8e-13}

cleanupTests
