# Figures from ngspice results, shared by the benches' post scripts

namespace eval measure {
    namespace export *
}

# "name = number" lines of an ngspice log, as a dict; a name printed twice keeps its last value
proc measure::values {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# Whether a word is a finite number
proc measure::finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}
}

# One value that must be a finite number
proc measure::need {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    set value [dict get $values $name]
    if {![finite $value]} {
        error "$name is not a finite number: $value"
    }
    return [expr {double($value)}]
}

# Columns of a wrdata file, as a list of lists of numbers
proc measure::table {path {columns 0}} {
    set stream [open $path]
    set rows {}
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set row {}
        foreach word $line {
            if {![finite $word]} {
                close $stream
                error "$path line $number: $word is not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns && [llength $row] != $columns} {
            close $stream
            error "$path line $number: [llength $row] columns, $columns expected"
        }
        lappend rows $row
    }
    close $stream
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# The entry with the largest magnitude
proc measure::worst_abs {numbers} {
    if {![llength $numbers]} {
        error "no values to choose from"
    }
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {abs($number) > abs($worst)} {
            set worst $number
        }
    }
    return $worst
}

# Figures in the form that ngspice prints and signoff reads
proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Crossings of a level as {time direction} pairs, direction 1 rising and -1 falling
proc measure::crossings {times values level} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set current [expr {$value - $level}]
        if {($previous < 0) != ($current < 0)} {
            set at [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $current)}]
            lappend found [list $at [expr {$current > $previous ? 1 : -1}]]
        }
        set previous_time $time
        set previous $current
    }
    return $found
}

# Index of the last sample at or before a time
proc measure::index_at {times at} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$at >= [lindex $times $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Linear interpolation of a waveform at one time inside it
proc measure::sample {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at is outside the waveform"
    }
    set low [index_at $times $at]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Time after which a waveform stays within band of its value at stop, searched from start
proc measure::settled_at {times values start stop band} {
    set final [sample $times $values $stop]
    set first [index_at $times $start]
    set last [index_at $times $stop]
    set outside ""
    for {set index $first} {$index <= $last} {incr index} {
        if {abs([lindex $values $index] - $final) > $band} {
            set outside $index
        }
    }
    if {$outside eq ""} {
        return $start
    }
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set d0 [expr {abs([lindex $values $outside] - $final) - $band}]
    set d1 [expr {abs([lindex $values $outside+1] - $final) - $band}]
    return [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
}

# Table: wrdata with wr_singlescale and no vector names, time first, the other columns by index.
# At each rising clk edge from the start time on where some enable changes state, the margin is
# the first switch closing (g rising or gb falling through vdd/2) before the falling clk edge, less
# the time at which the last changing enable is within 10 % of vdd of its final level. Returns the
# least margin in seconds, the clk edge it belongs to and the number of edges measured.
proc measure::enable_margin {path vdd clk enables gates bars {from 0}} {
    if {!([string is double -strict $vdd] && $vdd > 0)} {
        error "supply $vdd is not a positive number"
    }
    set rows [table $path]
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$path: rows of [llength $row] and $width columns"
        }
    }
    foreach {name indices} [list clk $clk enables $enables gates $gates bars $bars] {
        if {![llength $indices]} {
            error "no $name columns given"
        }
        foreach index $indices {
            if {![string is integer -strict $index] || $index < 1 || $index >= $width} {
                error "$name column $index is not in a table of $width columns"
            }
        }
    }
    if {[llength $clk] != 1} {
        error "one clk column expected, [llength $clk] given"
    }

    set times [lmap row $rows {lindex $row 0}]
    set previous [lindex $times 0]
    foreach time $times {
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
    }
    set column [dict create]
    foreach index [lsort -unique -integer [concat $clk $enables $gates $bars]] {
        dict set column $index [lmap row $rows {lindex $row $index}]
    }
    set half [expr {$vdd / 2}]
    set band [expr {0.1 * $vdd}]
    set clk_edges [crossings $times [dict get $column $clk] $half]
    set closings {}
    foreach index $gates {
        foreach crossing [crossings $times [dict get $column $index] $half] {
            if {[lindex $crossing 1] > 0} {
                lappend closings [lindex $crossing 0]
            }
        }
    }
    foreach index $bars {
        foreach crossing [crossings $times [dict get $column $index] $half] {
            if {[lindex $crossing 1] < 0} {
                lappend closings [lindex $crossing 0]
            }
        }
    }
    set closings [lsort -real $closings]

    set least ""
    set least_edge ""
    set measured 0
    foreach crossing $clk_edges {
        lassign $crossing edge sense
        if {$sense < 0 || $edge < $from} {
            continue
        }
        set stop [lindex $times end]
        foreach other $clk_edges {
            if {[lindex $other 1] < 0 && [lindex $other 0] > $edge} {
                set stop [lindex $other 0]
                break
            }
        }
        set settled ""
        foreach index $enables {
            set values [dict get $column $index]
            if {abs([sample $times $values $stop] - [sample $times $values $edge]) < $half} {
                continue
            }
            set at [settled_at $times $values $edge $stop $band]
            if {$settled eq "" || $at > $settled} {
                set settled $at
            }
        }
        if {$settled eq ""} {
            continue
        }
        set closed ""
        foreach at $closings {
            if {$at > $edge} {
                set closed $at
                break
            }
        }
        if {$closed eq "" || $closed >= $stop} {
            continue
        }
        incr measured
        set margin [expr {$closed - $settled}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set least_edge $edge
        }
    }
    if {!$measured} {
        error "$path: no clk edge with a changing enable and a closing switch"
    }
    return [dict create margin $least edge $least_edge edges $measured]
}
