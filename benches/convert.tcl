# Conversion figures from one run of benches/convert.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval convert {
    variable lsb 1.5625e-3
}

# Code from the ten bit readings, LSB first (reading levels 0 and 1 V)
proc convert::code {bits} {
    if {[llength $bits] != 10} {
        error "[llength $bits] bit readings, 10 expected"
    }
    set code 0
    set weight 1
    foreach bit $bits {
        if {$bit > 0.9 && $bit < 1.1} {
            incr code $weight
        } elseif {$bit < -0.1 || $bit > 0.1} {
            error "bit reading $bit is neither 0 nor 1"
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# Ideal code of a differential input: edges a quarter LSB below the integer points
proc convert::ideal {vin} {
    variable lsb
    set code [expr {int(floor($vin / $lsb + 0.25)) + 512}]
    return [expr {min(max($code, 0), 1023)}]
}

proc convert::figures {values} {
    set bits {}
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        lappend bits [measure::need $values bit$index]
    }
    set vin [measure::need $values vin_v]
    set vdd [measure::need $values vdd_v]
    set code [code $bits]
    set cm [expr {([measure::need $values hold_outp] + [measure::need $values hold_outn]) / 2}]
    dict set figures code $code
    dict set figures ideal_code [ideal $vin]
    dict set figures code_error_lsb [expr {abs($code - [ideal $vin])}]
    dict set figures power_mw [expr {-[measure::need $values idd_avg] * $vdd * 1e3}]
    dict set figures hold_cm_v $cm
    dict set figures hold_cm_error_mv [expr {($cm - [measure::need $values hold_vcm]) * 1e3}]
    return $figures
}

# Least time from an enable settling to the first switch closing, over the frame after the
# release, from the deck's table of clk, 29 enables, 28 g and 28 gb lines
proc convert::enable_margin_ns {path values} {
    set enables {}
    set gates {}
    set bars {}
    for {set index 2} {$index <= 30} {incr index} {
        lappend enables $index
    }
    for {set index 31} {$index <= 58} {incr index} {
        lappend gates $index
        lappend bars [expr {$index + 28}]
    }
    set result [measure::enable_margin $path [measure::need $values vdd_v] 1 $enables $gates $bars \
        [measure::need $values release_s]]
    return [expr {1e9 * [dict get $result margin]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set values [measure::values [file join $env(SIGNOFF_DIR) run.log]]
    set figures [convert::figures $values]
    dict set figures enable_margin_ns [convert::enable_margin_ns [file join $env(SIGNOFF_DIR) enables.txt] $values]
    dict for {name value} $figures {
        measure::report $name $value
    }
}
