# Phase margins from the loop gains that the loop deck writes
source [file join [file dirname [info script]] measure.tcl]

namespace eval loop {
    variable pi [expr {acos(-1.0)}]
}

# {frequency real imaginary} rows of a wrdata file of one complex loop gain
proc loop::gain {path} {
    set rows {}
    foreach row [measure::table $path 4] {
        lassign $row frequency real again imaginary
        if {$frequency != $again} {
            error "$path: frequencies $frequency and $again differ in one row"
        }
        if {$frequency <= 0} {
            error "$path: frequency $frequency is not positive"
        }
        lappend rows [list $frequency $real $imaginary]
    }
    return $rows
}

# Phase margin in degrees at the first fall of |T| through 1. The phase is unwrapped
# from the lowest frequency, where a negative-feedback loop gain must be positive real.
proc loop::margin {rows} {
    variable pi
    if {[llength $rows] < 2} {
        error "too few points for a crossover"
    }
    set previous ""
    set unwrapped {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set phase [expr {atan2($imaginary, $real)}]
        if {$previous ne ""} {
            while {$phase - $previous > $pi} {
                set phase [expr {$phase - 2 * $pi}]
            }
            while {$phase - $previous < -$pi} {
                set phase [expr {$phase + 2 * $pi}]
            }
        }
        lappend unwrapped $phase
        set previous $phase
    }
    lassign [lindex $rows 0] frequency real imaginary
    if {hypot($real, $imaginary) <= 1} {
        error "loop gain [expr {hypot($real, $imaginary)}] at $frequency Hz is not above 1"
    }
    if {abs([lindex $unwrapped 0]) >= $pi / 2} {
        error "loop gain at $frequency Hz has phase [expr {[lindex $unwrapped 0] * 180 / $pi}] degrees, so the feedback is not negative"
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] low_frequency low_real low_imaginary
        lassign [lindex $rows $index] high_frequency high_real high_imaginary
        set low [expr {log(hypot($low_real, $low_imaginary))}]
        set high [expr {log(hypot($high_real, $high_imaginary))}]
        if {$low >= 0 && $high < 0} {
            set fraction [expr {$low / ($low - $high)}]
            set phase [expr {[lindex $unwrapped [expr {$index - 1}]] + $fraction * ([lindex $unwrapped $index] - [lindex $unwrapped [expr {$index - 1}]])}]
            set crossover [expr {exp(log($low_frequency) + $fraction * (log($high_frequency) - log($low_frequency)))}]
            return [list [expr {180 + $phase * 180 / $pi}] $crossover]
        }
    }
    error "loop gain never falls through 1"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder $env(SIGNOFF_DIR)
    foreach {name file} {phase_margin_deg loop_amplify.txt hold_phase_margin_deg loop_hold.txt cm_phase_margin_deg loop_cm.txt} {
        lassign [loop::margin [loop::gain [file join $folder $file]]] margin crossover
        measure::report $name $margin
        measure::report [string map {phase_margin_deg crossover_mhz} $name] [expr {$crossover / 1e6}]
    }
}
