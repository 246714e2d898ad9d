package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]
set cases [file join [file dirname [info script]] cases]

test values-read {name = number lines, later ones win} -body {
    set values [measure::values [file join $cases measure_log.txt]]
    list [measure::need $values tvalid] [measure::need $values avg_idd]
} -result {9.1e-6 -0.00025}

test need-missing {a value that was never printed fails} -body {
    measure::need [measure::values [file join $cases measure_log.txt]] nothere
} -returnCodes error -match glob -result {no value nothere}

test need-failed {a measure that failed fails} -body {
    measure::need [measure::values [file join $cases measure_log.txt]] tfail
} -returnCodes error -match glob -result {tfail is not a finite number*}

test table-garbled {a word that is no number fails} -body {
    measure::table [file join $cases measure_garbled.txt]
} -returnCodes error -match glob -result {*line 2: x1 is not a number}

test table-nan {a nan in a table fails with its place} -body {
    measure::table [file join $cases measure_nan.txt]
} -returnCodes error -match glob -result {*line 2: nan is not a number}

test table-columns {rows of the wrong width fail} -body {
    measure::table [file join $cases measure_table.txt] 3
} -returnCodes error -match glob -result {*2 columns, 3 expected}

test table-read {numbers come back by row} -body {
    measure::table [file join $cases measure_table.txt] 2
} -result {{1.0 2.0} {3.0 -4.0}}

test worst-both-orders {the largest magnitude wins in either order} -body {
    list [measure::worst_abs {0.1 -0.3 0.2}] [measure::worst_abs {0.2 -0.3 0.1}] [measure::worst_abs {-0.1 0.3}]
} -result {-0.3 -0.3 0.3}

test worst-empty {an empty list fails} -body {
    measure::worst_abs {}
} -returnCodes error -result {no values to choose from}

# Enable margin on tables built from straight lines, vdd 1.8 V, columns time, clk, two enables,
# two g and their two gb lines
proc piecewise {points at} {
    lassign [lindex $points 0] t0 v0
    foreach point $points {
        lassign $point t1 v1
        if {$t1 >= $at} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# Each signal is a start level and {time level} corners; levels ramp over 0.1 ns
proc ramps {start changes} {
    set points [list [list 0.0 $start]]
    set level $start
    foreach change $changes {
        lassign $change at next
        lappend points [list $at $level] [list [expr {$at + 0.1e-9}] $next]
        set level $next
    }
    lappend points [list 300e-9 $level]
    return $points
}

proc margin_table {name signals} {
    set times {}
    foreach points $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set lines {}
    foreach at [lsort -real -unique $times] {
        set row [list $at]
        foreach points $signals {
            lappend row [piecewise $points $at]
        }
        lappend lines $row
    }
    return [makeFile [join $lines \n] $name]
}

proc clock {edges} {
    set changes {}
    foreach edge $edges {
        lappend changes [list $edge 1.8] [list [expr {$edge + 50e-9}] 0.0]
    }
    return [ramps 0.0 $changes]
}

proc bar {points} {
    lmap point $points {list [lindex $point 0] [expr {1.8 - [lindex $point 1]}]}
}

proc margin_of {signals {from 0}} {
    set path [margin_table margin.txt $signals]
    set result [measure::enable_margin $path 1.8 1 {2 3} {4 5} {6 7} $from]
    removeFile margin.txt
    list [format %.4g [expr {[dict get $result margin] * 1e9}]] [format %.4g [expr {[dict get $result edge] * 1e9}]] [dict get $result edges]
}

# A 0.2 ns enable ramp from 14 ns is within 10 % at 14.18 ns and g_x crosses mid-rail at 16.05 ns.
# The other signals ramp in 0.1 ns and settle 0.09 ns after they start.
set rising_a {{0.0 0.0} {14e-9 0.0} {14.2e-9 1.8} {300e-9 1.8}}
set steady {{0.0 1.8} {300e-9 1.8}}
set open {{0.0 0.0} {300e-9 0.0}}
set g_x [ramps 1.8 {{10.3e-9 0.0} {16e-9 1.8}}]

test margin-known {the closing less the settling of the changing enable} -body {
    margin_of [list [clock 10e-9] $rising_a $steady $g_x $open [bar $g_x] [bar $open]]
} -result {1.87 10.05 1}

test margin-falling {a falling enable settles at 10 % of vdd} -body {
    set falling {{0.0 1.8} {14e-9 1.8} {14.4e-9 0.0} {300e-9 0.0}}
    margin_of [list [clock 10e-9] $falling $steady $g_x $open [bar $g_x] [bar $open]]
} -result {1.69 10.05 1}

test margin-bar-first {a gb falling ahead of every g is the first closing} -body {
    set late_g [ramps 1.8 {{10.3e-9 0.0} {17e-9 1.8}}]
    set bar_y [ramps 1.8 {{15e-9 0.0}}]
    margin_of [list [clock 10e-9] $rising_a $steady $late_g $open [bar $late_g] $bar_y]
} -result {0.87 10.05 1}

test margin-last-enable {the later of two changing enables counts, in either column} -body {
    set falling_b {{0.0 1.8} {15e-9 1.8} {15.2e-9 0.0} {300e-9 0.0}}
    list [margin_of [list [clock 10e-9] $rising_a $falling_b $g_x $open [bar $g_x] [bar $open]]] \
        [margin_of [list [clock 10e-9] $falling_b $rising_a $g_x $open [bar $g_x] [bar $open]]]
} -result {{0.87 10.05 1} {0.87 10.05 1}}

test margin-negative {a switch closing before the enable settles gives a negative margin} -body {
    set early [ramps 1.8 {{10.3e-9 0.0} {13e-9 1.8}}]
    margin_of [list [clock 10e-9] $rising_a $steady $early $open [bar $early] [bar $open]]
} -result {-1.13 10.05 1}

test margin-least-both-orders {the least margin over the edges wins, whichever edge comes first} -body {
    set wide_then_narrow [ramps 0.0 {{14e-9 1.8} {114e-9 0.0}}]
    set g_two [ramps 1.8 {{10.3e-9 0.0} {16e-9 1.8} {110.3e-9 0.0} {114.6e-9 1.8}}]
    set narrow_then_wide [ramps 0.0 {{14.8e-9 1.8} {112e-9 0.0}}]
    list [margin_of [list [clock {10e-9 110e-9}] $wide_then_narrow $steady $g_two $open [bar $g_two] [bar $open]]] \
        [margin_of [list [clock {10e-9 110e-9}] $narrow_then_wide $steady $g_two $open [bar $g_two] [bar $open]]]
} -result {{0.56 110.1 2} {1.16 10.05 2}}

test margin-steady-edge {an edge at which no enable changes is left out} -body {
    set g_early_first [ramps 1.8 {{10.3e-9 0.0} {10.6e-9 1.8} {110.3e-9 0.0} {116e-9 1.8}}]
    set rising_late [ramps 0.0 {{114e-9 1.8}}]
    margin_of [list [clock {10e-9 110e-9}] $rising_late $steady $g_early_first $open [bar $g_early_first] [bar $open]]
} -result {1.96 110.1 1}

test margin-from {edges before the start time are left out} -body {
    set g_two [ramps 1.8 {{10.3e-9 0.0} {13e-9 1.8} {110.3e-9 0.0} {116e-9 1.8}}]
    set both [ramps 0.0 {{14e-9 1.8} {114e-9 0.0}}]
    margin_of [list [clock {10e-9 110e-9}] $both $steady $g_two $open [bar $g_two] [bar $open]] 100e-9
} -result {1.96 110.1 1}

test margin-no-change {a run whose enables never change fails} -body {
    margin_of [list [clock 10e-9] $steady $steady $g_x $open [bar $g_x] [bar $open]]
} -cleanup {
    removeFile margin.txt
} -returnCodes error -match glob -result {*no clk edge with a changing enable and a closing switch}

test margin-column {a column outside the table fails} -body {
    set path [margin_table margin.txt [list [clock 10e-9] $rising_a $steady $g_x $open [bar $g_x] [bar $open]]]
    measure::enable_margin $path 1.8 1 {2 3} {4 5} {6 8}
} -cleanup {
    removeFile margin.txt
} -returnCodes error -result {bars column 8 is not in a table of 8 columns}

test margin-garbled {a word that is no number fails} -body {
    measure::enable_margin [file join $cases measure_garbled.txt] 1.8 1 {2} {3} {4}
} -returnCodes error -match glob -result {*line 2: x1 is not a number}

test margin-ragged {rows of unequal width fail} -body {
    measure::enable_margin [makeFile "0 0 0 0 0\n1e-9 0 0 0" ragged.txt] 1.8 1 {2} {3} {4}
} -cleanup {
    removeFile ragged.txt
} -returnCodes error -match glob -result {*rows of 4 and 5 columns}

test margin-backwards {time that runs backwards fails} -body {
    measure::enable_margin [makeFile "0 0 0 0 0\n2e-9 0 0 0 0\n1e-9 0 0 0 0" backwards.txt] 1.8 1 {2} {3} {4}
} -cleanup {
    removeFile backwards.txt
} -returnCodes error -match glob -result {*time runs backwards at 1e-*}

test margin-supply {a supply that is no positive number fails} -body {
    measure::enable_margin [file join $cases measure_table.txt] 0 1 {1} {1} {1}
} -returnCodes error -result {supply 0 is not a positive number}

# Rows around the 520 ns edge of a phasegen bench run (schematic) on the earlier window end, step 4
# through a 20 um resistor: ff_hot, enables 4 ns after clk_seq. Columns: time, clk, en_svcm1,
# en_svcm3, en_ssum1, en_strobe, then g and gb of svcm3, ssum1 and dhi1. ssum1 and dhi1 close again
# in their old state at 4.70 and 4.74 ns, 0.77 ns before the enables have settled.
test margin-race-ff-hot {the race on the earlier window end gives a negative margin} -body {
    set result [measure::enable_margin [file join $cases phasegen_race_ff_hot.txt] 1.9 1 {2 3 4 5} {6 7 8} {9 10 11}]
    format %.3f [expr {[dict get $result margin] * 1e9}]
} -result -0.768

# The same circuit and columns at ff, -20 C, 1.9 V with enables 3 ns after clk_seq: no reclosure,
# but 0.2 ns where 1 ns is needed, a miss kept as it was measured.
test margin-race-ff-cold {the earlier window end leaves 0.2 ns at the fastest crossing} -body {
    set result [measure::enable_margin [file join $cases phasegen_race_ff_cold.txt] 1.9 1 {2 3 4 5} {6 7 8} {9 10 11}]
    format %.3f [expr {[dict get $result margin] * 1e9}]
} -result 0.198

cleanupTests
