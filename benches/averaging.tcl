# Shift of the averaged residues when C2 and C4 are made larger, from benches/averaging.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval averaging {}

# Mean of the a1 and a2 residues of one cycle of one run
proc averaging::mean {values run cycle} {
    set a1 [measure::need $values ${run}_${cycle}_a1]
    set a2 [measure::need $values ${run}_${cycle}_a2]
    return [expr {($a1 + $a2) / 2.0}]
}

proc averaging::figures {values} {
    foreach cycle {first second} {
        set shift [expr {1e3 * ([mean $values unequal $cycle] - [mean $values equal $cycle])}]
        dict set figures ${cycle}_shift_signed_mv $shift
    }
    dict set figures shift_mv [expr {abs([dict get $figures second_shift_signed_mv])}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [averaging::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
