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

# A table in the convert deck's layout: time, clk, 29 enables, 28 g and 28 gb lines. One enable
# rises 3.0 to 3.2 ns and one switch closes at 5.1 ns (g) or, in the racing case, at 2.1 ns.
proc enable_table {close_at} {
    set times {0 0.2e-9 0.5e-9 0.7e-9 2.0e-9 2.2e-9 3.0e-9 3.2e-9 5.0e-9 5.2e-9 50e-9 50.2e-9 100e-9}
    set path [makeFile {} enables_[string map {. _ - _} $close_at].txt]
    set stream [open $path w]
    foreach time $times {
        set clk [expr {$time >= 0.2e-9 && $time <= 50e-9 ? 1.8 : 0.0}]
        set enable [expr {$time >= 3.2e-9 ? 1.8 : 0.0}]
        set gate [expr {$time <= 0.5e-9 || $time >= $close_at + 0.1e-9 ? 1.8 : 0.0}]
        set row [list $time $clk $enable]
        for {set index 3} {$index <= 30} {incr index} {
            lappend row 0.0
        }
        lappend row $gate
        for {set index 2} {$index <= 28} {incr index} {
            lappend row 0.0
        }
        for {set index 1} {$index <= 28} {incr index} {
            lappend row 1.8
        }
        puts $stream $row
    }
    close $stream
    return $path
}

test enable-margin {the deck's columns give the margin from the settled enable to the closing g} -body {
    format %.2f [convert::enable_margin_ns [enable_table 5.0e-9] {vdd_v 1.8 release_s 0}]
} -result 1.92

test enable-margin-race {a switch closing before its enable settles gives a negative margin} -body {
    format %.2f [convert::enable_margin_ns [enable_table 2.0e-9] {vdd_v 1.8 release_s 0}]
} -result -1.08

test enable-margin-missing {a run without its table fails} -body {
    convert::enable_margin_ns [file join $cases no_such_table.txt] {vdd_v 1.8 release_s 0}
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
