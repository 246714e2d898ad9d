# Output common-mode error 3 us after the supply ramp, from benches/startup.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval startup {}

proc startup::figures {values} {
    set average [measure::need $values cm_offset_avg]
    set peak [measure::worst_abs [list [measure::need $values cm_offset_max] [measure::need $values cm_offset_min]]]
    dict set figures cm_error_mv [expr {1e3 * abs($average)}]
    dict set figures cm_ripple_peak_mv [expr {1e3 * abs($peak)}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [startup::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
