# Supply rejection at 1 MHz from one run of benches/supply.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval supply {}

proc supply::figures {values} {
    set ripple_in [measure::need $values ripple_in]
    set ripple_out [measure::need $values ripple_out]
    if {$ripple_in <= 0 || $ripple_out <= 0} {
        error "ripple magnitudes must be positive: in $ripple_in, out $ripple_out"
    }
    dict set figures rejection_db [expr {20 * log10($ripple_in / $ripple_out)}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [supply::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
