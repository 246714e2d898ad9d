# OTA input offset of one mismatch sample, from the ota_offset log
source [file join [file dirname [info script]] measure.tcl]

namespace eval ota_offset {}

# Offset in mV (signed) and the output common-mode error in mV
proc ota_offset::figures {values} {
    set offset [measure::need $values offset_v]
    set common [measure::need $values output_cm]
    set vcm [measure::need $values vcm_level]
    if {$vcm <= 0} {
        error "vcm_level is not a supply level: $vcm"
    }
    return [list [expr {1000.0 * $offset}] [expr {1000.0 * ($common - $vcm)}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign [ota_offset::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] offset common
    measure::report offset_mv [expr {abs($offset)}]
    measure::report offset_signed_mv $offset
    measure::report cm_error_mv $common
}
