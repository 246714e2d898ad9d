# Lowest OTA DC gain over the output swing, from the ota_gain log
source [file join [file dirname [info script]] measure.tcl]

namespace eval ota_gain {
    # A point counts only when the servo put the output within this of its target
    variable tolerance 0.005
    variable expected 9
    # Differential swing that both ends of the sweep must reach: 2 x (0.4 V + 28 mV)
    variable reach 0.856
}

# {target swing gain_db} for every point of the log, in order
proc ota_gain::points {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set points {}
    set target ""
    foreach line [split $text \n] {
        if {[regexp {^gain_point_target\s+(\S+)} $line -> value]} {
            if {$target ne ""} {
                error "point $target has no gain"
            }
            set target [measure::need [dict create target $value] target]
            set swing ""
        } elseif {[regexp {^swing\s*=\s*(\S+)} $line -> value]} {
            if {$target eq ""} {
                error "swing without a target"
            }
            set swing [measure::need [dict create swing $value] swing]
        } elseif {[regexp {^gain_db\s*=\s*(\S+)} $line -> value]} {
            if {$target eq "" || $swing eq ""} {
                error "gain without a target and swing"
            }
            lappend points [list $target $swing [measure::need [dict create gain_db $value] gain_db]]
            set target ""
        }
    }
    if {$target ne ""} {
        error "point $target has no gain"
    }
    return $points
}

# The lowest gain; every expected point must be there and on its target, and the sweep
# must cover the whole swing in both directions
proc ota_gain::minimum {points} {
    variable tolerance
    variable expected
    variable reach
    if {[llength $points] != $expected} {
        error "[llength $points] gain points, $expected expected"
    }
    set targets [lsort -real [lmap point $points {lindex $point 0}]]
    if {[lindex $targets 0] > -$reach + $tolerance || [lindex $targets end] < $reach - $tolerance} {
        error "sweep from [lindex $targets 0] to [lindex $targets end] V does not reach +-$reach V"
    }
    set lowest ""
    foreach point $points {
        lassign $point target swing gain
        if {abs($swing - $target) > $tolerance} {
            error "output at $swing V missed its target $target V"
        }
        if {$lowest eq "" || $gain < $lowest} {
            set lowest $gain
        }
    }
    return $lowest
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set points [ota_gain::points [file join $env(SIGNOFF_DIR) run.log]]
    measure::report gain_min_db [ota_gain::minimum $points]
}
