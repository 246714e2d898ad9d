# Comparator figures from the ramps, the alternating strobes and the swing extremes
source [file join [file dirname [info script]] measure.tcl]

namespace eval comparator {
    # q is read this long after the strobe edge, just before the reset
    variable read_delay 45e-9
}

# Rising crossings of a column through a level, interpolated
proc comparator::rising_edges {rows column level} {
    set edges {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous last_time last_value
            if {$last_value < $level && $value >= $level} {
                lappend edges [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    return $edges
}

# A column at one time, interpolated between the rows around it
proc comparator::value_at {rows column time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows $low 0] || $time > [lindex $rows $high 0]} {
        error "time $time is outside the data"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# One {input bit} pair per strobe, with the input taken at the strobe edge
# Columns: time, strobe, q, differential input
proc comparator::decisions {rows level} {
    variable read_delay
    set found {}
    set last [lindex $rows end 0]
    foreach edge [rising_edges $rows 1 $level] {
        if {$edge + $read_delay > $last} {
            break
        }
        set input [value_at $rows 3 $edge]
        set bit [expr {[value_at $rows 2 [expr {$edge + $read_delay}]] > $level}]
        lappend found [list $input $bit]
    }
    if {![llength $found]} {
        error "no strobe in the data"
    }
    return $found
}

# Input at which the ones begin: as many ones lie below it as zeros above
proc comparator::threshold {decisions} {
    set sorted [lsort -real -index 0 $decisions]
    set zeros 0
    foreach pair $sorted {
        if {![lindex $pair 1]} {
            incr zeros
        }
    }
    if {$zeros == 0 || $zeros == [llength $sorted]} {
        error "the threshold lies outside the ramp"
    }
    set below [lindex $sorted [expr {$zeros - 1}] 0]
    set above [lindex $sorted $zeros 0]
    return [expr {($below + $above) / 2.0}]
}

# Strobe edge to the last crossing of q within the window, one {overdrive delay} per strobe
# The first strobe after the operating point decides about a millivolt off, and the second may then
# find q already right, so both are skipped.
proc comparator::decision_times {rows level threshold {window 50e-9}} {
    set found {}
    set edges [lrange [rising_edges $rows 1 $level] 2 end]
    foreach edge $edges {
        set overdrive [expr {[value_at $rows 3 $edge] - $threshold}]
        set crossing {}
        set previous {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $edge} {
                continue
            }
            if {$time > $edge + $window} {
                break
            }
            set value [lindex $row 2]
            if {$previous ne {}} {
                lassign $previous last_time last_value
                if {($last_value - $level) * ($value - $level) < 0} {
                    set crossing [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                }
            }
            set previous [list $time $value]
        }
        if {$crossing eq {}} {
            error [format "q did not change after the strobe at %.4g s" $edge]
        }
        if {($previous ne {}) && (([lindex $previous 1] > $level) != ($overdrive > 0))} {
            error [format "wrong decision after the strobe at %.4g s" $edge]
        }
        lappend found [list $overdrive [expr {$crossing - $edge}]]
    }
    if {![llength $found]} {
        error "no decision to time"
    }
    return $found
}

# Slowest decision of either direction at 1 mV overdrive
# The deck centres its steps on the first one of the fine ramp, while the threshold here is the middle of
# the ramp's decisions. At ss_cold these can be a few tenths of a millivolt apart, so 0.5 mV is allowed.
proc comparator::slowest_decision {rows level threshold} {
    set slowest {}
    foreach pair [decision_times $rows $level $threshold] {
        lassign $pair overdrive delay
        if {abs(abs($overdrive) - 1e-3) > 0.5e-3} {
            error [format "overdrive %.3g V is not 1 mV" $overdrive]
        }
        if {$slowest eq {} || $delay > $slowest} {
            set slowest $delay
        }
    }
    return $slowest
}

# Largest pin deviation from its source while the sources stand still
# Columns: time, strobe, q, differential input, then pin and source for inp, inn, refp and refn
proc comparator::kickback {rows level {before 2e-9} {after 70e-9}} {
    set windows {}
    foreach edge [rising_edges $rows 1 $level] {
        lappend windows [expr {$edge - $before}] [expr {$edge + $after}]
    }
    set input 0.0
    set differential 0.0
    set reference 0.0
    foreach row $rows {
        set time [lindex $row 0]
        set inside 0
        foreach {start stop} $windows {
            if {$time >= $start && $time <= $stop} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            continue
        }
        lassign [lrange $row 4 11] inp inp_source inn inn_source refp refp_source refn refn_source
        set input [expr {max($input, abs($inp - $inp_source), abs($inn - $inn_source))}]
        set differential [expr {max($differential, abs(($inp - $inn) - ($inp_source - $inn_source)))}]
        set reference [expr {max($reference, abs($refp - $refp_source), abs($refn - $refn_source))}]
    }
    if {![llength $windows]} {
        error "no strobe in the data"
    }
    return [dict create input $input differential $differential reference $reference]
}

# Strobes after which q crossed the level more often than its new value needs
proc comparator::glitches {rows level} {
    variable read_delay
    set edges [rising_edges $rows 1 $level]
    set count 0
    set previous {}
    foreach edge $edges {
        set crossings 0
        set last {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $edge} {
                continue
            }
            if {$time > $edge + $read_delay} {
                break
            }
            set high [expr {[lindex $row 2] > $level}]
            if {$last ne {} && $high != $last} {
                incr crossings
            }
            set last $high
        }
        if {$last eq {}} {
            break
        }
        if {$previous ne {} && $crossings > ($last != $previous)} {
            incr count
        }
        set previous $last
    }
    return $count
}

# Decisions whose sign disagrees with the input
proc comparator::wrong_decisions {decisions} {
    set wrong 0
    foreach pair $decisions {
        lassign $pair input bit
        if {$bit != ($input > 0)} {
            incr wrong
        }
    }
    return $wrong
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder $env(SIGNOFF_DIR)
    set values [measure::values [file join $folder run.log]]
    set supply [measure::need $values supply]
    set level [expr {$supply / 2.0}]

    # threshold from the fine ramp, checked against the coarse one
    set coarse [comparator::threshold [comparator::decisions [measure::table [file join $folder coarse.txt] 4] $level]]
    set fine [comparator::threshold [comparator::decisions [measure::table [file join $folder fine.txt] 4] $level]]
    if {abs($fine - $coarse) > 3e-3} {
        error [format "fine threshold %.4g V is not within the coarse bracket around %.4g V" $fine $coarse]
    }
    measure::report threshold_mv [expr {$fine * 1e3}]
    measure::report threshold_error_mv [expr {abs($fine * 1e3 - 200.0)}]

    # decision time, both directions at 1 mV
    set alternate [measure::table [file join $folder alternate.txt] 12]
    measure::report decision_ns [expr {[comparator::slowest_decision $alternate $level $fine] * 1e9}]

    # swing extremes
    set extreme [measure::table [file join $folder extreme.txt] 12]
    measure::report extreme_errors [comparator::wrong_decisions [comparator::decisions $extreme $level]]

    measure::report q_glitches [expr {[comparator::glitches $alternate $level] + [comparator::glitches $extreme $level]}]

    # kickback over both static runs
    set near [comparator::kickback $alternate $level]
    set far [comparator::kickback $extreme $level]
    foreach key {input differential reference} {
        measure::report kickback_${key}_mv [expr {max([dict get $near $key], [dict get $far $key]) * 1e3}]
    }

    # supply, eight decisions between 200 ns and 1 us
    measure::report energy_fj [expr {$supply * [measure::need $values charge] / 8 * 1e15}]
    measure::report idle_current_na [expr {[measure::need $values idle_current] * 1e9}]
}
