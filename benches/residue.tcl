# Residue error of the amplify phases from one run of benches/residue.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval residue {}

# Error of one residue against twice its input, in percent of the ideal residue
proc residue::error_pct {measured input} {
    set ideal [expr {2.0 * $input}]
    if {$ideal == 0} {
        error "an input of 0 V gives no residue to compare"
    }
    return [expr {100.0 * ($measured - $ideal) / abs($ideal)}]
}

proc residue::figures {values} {
    set errors {}
    foreach sign {pos neg} {
        set input [measure::need $values vin_$sign]
        foreach phase {a1 a2} {
            set error [error_pct [measure::need $values ${sign}_$phase] $input]
            dict set figures error_${sign}_${phase}_pct $error
            lappend errors $error
        }
    }
    dict set figures error_pct [expr {abs([measure::worst_abs $errors])}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [residue::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
