# Residue error of every amplify phase of both pairs, from one run of benches/residue.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval residue {
    variable full_scale 0.8
}

# Error in percent of the 0.8 V full-scale residue
proc residue::error_pct {measured ideal} {
    variable full_scale
    return [expr {100.0 * ($measured - $ideal) / $full_scale}]
}

# A reading must lie within 10 % of what the bench set out to make, or the frame did not run as written
proc residue::expect {name value nominal} {
    if {abs($value - $nominal) > 0.1 * abs($nominal)} {
        error "$name is $value V where about $nominal V was expected"
    }
    return $value
}

proc residue::figures {values} {
    set errors {a {} b {}}

    # pair A with D = 0: twice the held input
    foreach {case nominal} {pos04 0.4 neg04 -0.4} {
        set held [expect ${case}_held [measure::need $values ${case}_held] $nominal]
        foreach phase {a1a a2a} {
            set measured [expect ${case}_$phase [measure::need $values ${case}_$phase] [expr {2 * $nominal}]]
            set error [error_pct $measured [expr {2.0 * $held}]]
            dict set figures error_${case}_${phase}_pct $error
            dict lappend errors a $error
        }
    }

    # pair A with D = +1 or -1, then pair B from what C3 and C4 sampled, with D = 0
    foreach {case nominal digit} {pos06 0.6 1 neg06 -0.6 -1} {
        set held [expect ${case}_held [measure::need $values ${case}_held] $nominal]
        set reference [expect ${case}_vref [measure::need $values ${case}_vref] 0.8]
        set sampled 0.0
        foreach phase {a1a a2a} {
            set measured [expect ${case}_$phase [measure::need $values ${case}_$phase] [expr {2 * $nominal - $digit * 0.8}]]
            set error [error_pct $measured [expr {2.0 * $held - $digit * $reference}]]
            dict set figures error_${case}_${phase}_pct $error
            dict lappend errors a $error
            set sampled [expr {$sampled + $measured}]
        }
        foreach phase {a1b a2b} {
            set measured [expect ${case}_$phase [measure::need $values ${case}_$phase] [expr {4 * $nominal - 2 * $digit * 0.8}]]
            set error [error_pct $measured $sampled]
            dict set figures error_${case}_${phase}_pct $error
            dict lappend errors b $error
        }
    }

    dict set figures error_pair_a_pct [expr {abs([measure::worst_abs [dict get $errors a]])}]
    dict set figures error_pair_b_pct [expr {abs([measure::worst_abs [dict get $errors b]])}]
    dict set figures error_pct [expr {max([dict get $figures error_pair_a_pct], [dict get $figures error_pair_b_pct])}]
    dict set figures hold_cm_error_mv [expr {1e3 * [measure::need $values pos04_hold_cm]}]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [residue::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
