package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches model_blocks.tcl]
set cases [file join [file dirname [info script]] cases]

proc case {name} {
    file join $::cases $name
}

# A step of height from 0 at start: a ramp of rate until it gets there, or with tau given an
# exponential from start, sampled every 0.05 ns for 100 ns
proc step_rows {height {rate ""} {tau ""} {start 10e-9}} {
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set elapsed [expr {max(0.0, $time - $start)}]
        if {$tau ne ""} {
            set value [expr {$height * (1 - exp(-$elapsed / $tau))}]
        } else {
            set value [expr {$height * min(1.0, $rate * $elapsed / abs($height))}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

proc waveform_of {rows} {
    model_blocks::waveform $rows
}

proc ff {value} {
    format %.2f [expr {$value * 1e15}]
}

# Capacitors

test capacitors-known {two 125 fF units plus each capacitor's own plate parasitics, both sides averaged} -body {
    set capacitors [model_blocks::capacitors [model_blocks::capacitor_layout [case model_blocks_core.spice]] 125e-15]
    lmap name {c1 c2 c3 c4} {ff [dict get $capacitors $name]}
} -result {262.00 260.00 260.50 250.00}

test capacitors-units {units are counted from the netlist} -body {
    set part [dict get [model_blocks::capacitor_layout [case model_blocks_core.spice]] c3_n]
    list [dict get $part units] [ff [dict get $part plates]]
} -result {2 12.00}

test capacitors-missing-unit {a capacitor with one unit missing on one side still counts what is there} -body {
    set capacitors [model_blocks::capacitors [model_blocks::capacitor_layout [case model_blocks_core_missing.spice]] 125e-15]
    ff [dict get $capacitors c4]
} -result 187.50

test capacitors-size {a unit of another size fails} -body {
    model_blocks::capacitor_layout [case model_blocks_core_size.spice]
} -returnCodes error -match glob -result {*a unit of C3 on side p is not 7.75 um square*}

test capacitors-absent {a missing netlist fails} -body {
    model_blocks::capacitor_layout [case model_blocks_absent.spice]
} -returnCodes error -match glob -result {couldn't open*}

test capacitance-figures {islands less both capacitors and the coupling, and the coupling in F} -body {
    set values [dict create temp_c 27 unit_cap_f 125e-15 \
        island_a_p_f 900e-15 island_a_n_f 902e-15 island_a_p_deg -89.9 island_a_n_deg -89.8 \
        island_b_p_f 880e-15 island_b_n_f 880e-15 island_b_p_deg -89.9 island_b_n_deg -89.9]
    set coupling [dict create pair_a_p_ff 0.01 pair_a_n_ff 0.03 pair_b_p_ff 0.02 pair_b_n_ff 0.02]
    set figures [model_blocks::capacitance_figures $values [model_blocks::capacitor_layout [case model_blocks_core.spice]] $coupling]
    list [ff [dict get $figures cp_a]] [ff [dict get $figures cp_b]] [format %.3f [expr {1e15 * [dict get $figures cc_a]}]]
} -result {378.98 369.48 0.020}

test capacitance-not-capacitive {an island whose phase is not -90 degrees fails, naming the block and figure} -body {
    set values [dict create temp_c 27 unit_cap_f 125e-15 \
        island_a_p_f 900e-15 island_a_n_f 902e-15 island_a_p_deg -60 island_a_n_deg -89.8]
    set coupling [dict create pair_a_p_ff 0.01 pair_a_n_ff 0.03 pair_b_p_ff 0.02 pair_b_n_ff 0.02]
    model_blocks::capacitance_figures $values [model_blocks::capacitor_layout [case model_blocks_core.spice]] $coupling
} -returnCodes error -result {model block capacitance, cp_a: the island on side p is not a capacitance (phase -60.00 degrees)}

test capacitance-missing-value {a run without pair B's island fails, naming the block and figure} -body {
    set values [dict create temp_c 27 unit_cap_f 125e-15 \
        island_a_p_f 900e-15 island_a_n_f 902e-15 island_a_p_deg -89.9 island_a_n_deg -89.8]
    set coupling [dict create pair_a_p_ff 0.01 pair_a_n_ff 0.03 pair_b_p_ff 0.02 pair_b_n_ff 0.02]
    model_blocks::capacitance_figures $values [model_blocks::capacitor_layout [case model_blocks_core.spice]] $coupling
} -returnCodes error -result {model block capacitance, island_b_p_deg: no value island_b_p_deg}

test range-low {a capacitor under 200 fF fails, naming the block and figure} -body {
    model_blocks::check_range capacitance c2 150e-15
} -returnCodes error -result {model block capacitance, c2: 1.5e-13 is outside 2e-13 to 3.2e-13}

test range-nan {a figure that is not a number fails} -body {
    model_blocks::check_range noise ota_noise_v nan
} -returnCodes error -result {model block noise, ota_noise_v: nan is not a finite number}

# Transfer

test transfer-sorted {points come back sorted by VO, whatever the order of the sweep} -body {
    set pairs [model_blocks::transfer [measure::table [case model_blocks_transfer.txt] 3]]
    list [llength $pairs] [format "%.4f %.3e" {*}[lindex $pairs 0]] [format "%.4f %.3e" {*}[lindex $pairs 8]] [format "%.4f %.3e" {*}[lindex $pairs end]]
} -result {17 {-0.9000 9.200e-05} {0.0000 2.000e-06} {0.9000 -8.800e-05}}

test transfer-gain {gain of the case's table, 80 dB, and its finite-gain error at +0.8 V} -body {
    lassign [model_blocks::transfer_gain [model_blocks::transfer [measure::table [case model_blocks_transfer.txt] 3]]] lowest centre error
    list [format %.1f [expr {20 * log10($lowest)}]] [format %.1f [expr {20 * log10($centre)}]] [format %.5f [expr {100 * $error}]]
} -result {80.0 80.0 0.00975}

# Transfer of 80 dB with one interval of 74 dB, at the low or the high end of the residue's range
proc dipped_transfer {dip} {
    set rows {}
    set vx 9e-5
    for {set index 0} {$index <= 16} {incr index} {
        set vo [expr {-0.9 + 0.1125 * $index}]
        lappend rows [list $vo $vo $vx]
        set gain [expr {$index == $dip ? 5000.0 : 10000.0}]
        set vx [expr {$vx - 0.1125 / $gain}]
    }
    return $rows
}

test transfer-gain-dip {the least gain is found at either end of the range} -body {
    lmap dip {1 14} {format %.1f [expr {20 * log10([lindex [model_blocks::transfer_gain [model_blocks::transfer [dipped_transfer $dip]]] 0])}]}
} -result {74.0 74.0}

test transfer-not-monotonic {a point out of order fails} -body {
    model_blocks::transfer [measure::table [case model_blocks_transfer_bump.txt] 3]
} -returnCodes error -result {transfer is not monotonic between VO = -0.1125 and 0.0000 V}

test transfer-rising {VX rising with VO, a swapped sign, fails} -body {
    model_blocks::transfer [lmap row [measure::table [case model_blocks_transfer.txt] 3] {lreplace $row 2 2 [expr {-[lindex $row 2]}]}]
} -returnCodes error -match glob -result {transfer is not monotonic*}

test transfer-reach {a table that stops short of +0.9 V fails} -body {
    set rows [measure::table [case model_blocks_transfer.txt] 3]
    model_blocks::transfer [concat [lrange $rows 1 end] [list {0.1 0.05 -3e-6}]]
} -returnCodes error -result {transfer from -0.9000 to 0.7875 V does not reach -0.9 and +0.9 V}

test transfer-few {fewer than 15 points fail} -body {
    model_blocks::transfer [lrange [measure::table [case model_blocks_transfer.txt] 3] 0 13]
} -returnCodes error -result {14 transfer points, at least 15 expected}

test transfer-garbled {a table with a word that is not a number fails} -body {
    model_blocks::transfer [measure::table [case model_blocks_transfer_garbled.txt] 3]
} -returnCodes error -match glob -result {*line 6: nan is not a number}

test transfer-absent {a missing table fails} -body {
    model_blocks::transfer [measure::table [case model_blocks_absent.txt] 3]
} -returnCodes error -match glob -result {couldn't open*}

# Slew and time constant

test slew-ramp {a ramp of 50 V/us} -body {
    format %.4g [model_blocks::slew {*}[waveform_of [step_rows 0.8 50e6]]]
} -result 5e+07

test slew-falling {a falling ramp of 80 V/us gives a positive rate} -body {
    format %.4g [model_blocks::slew {*}[waveform_of [step_rows -0.8 80e6]]]
} -result 8e+07

test slew-kick {a fast kick against the step at its start does not count} -body {
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set elapsed [expr {max(0.0, $time - 10e-9)}]
        if {$elapsed < 0.2e-9} {
            set value [expr {-0.05 * $elapsed / 0.2e-9}]
        } else {
            set value [expr {min(0.8, -0.05 + 40e6 * ($elapsed - 0.2e-9))}]
        }
        lappend rows [list $time $value]
    }
    format %.4g [model_blocks::slew {*}[waveform_of $rows]]
} -result 4e+07

# Ramp at first for 5 ns, then at second up to 0.8 V
proc two_ramps {first second} {
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set elapsed [expr {max(0.0, $time - 10e-9)}]
        set value [expr {$elapsed < 5e-9 ? $first * $elapsed : min(0.8, $first * 5e-9 + $second * ($elapsed - 5e-9))}]
        lappend rows [list $time $value]
    }
    return $rows
}

test slew-fastest {the faster of two ramps, in either order} -body {
    list [format %.4g [model_blocks::slew {*}[waveform_of [two_ramps 60e6 30e6]]]] [format %.4g [model_blocks::slew {*}[waveform_of [two_ramps 30e6 60e6]]]]
} -result {6e+07 6e+07}

test slew-flat {a waveform that never moves fails} -body {
    model_blocks::slew {*}[waveform_of [lmap row [step_rows 0.8 1e6] {list [lindex $row 0] 0.1}]]
} -returnCodes error -result {the waveform never moves towards its final value}

test tau-known {an exponential with a 4 ns time constant} -body {
    format %.4f [expr {1e9 * [model_blocks::tau {*}[waveform_of [step_rows 0.8 "" 4e-9]]]}]
} -result 4.0000

test tau-falling {a falling exponential with a 2.5 ns time constant} -body {
    format %.4f [expr {1e9 * [model_blocks::tau {*}[waveform_of [step_rows -0.8 "" 2.5e-9]]]}]
} -result 2.5000

test tau-no-tail {a step with no tail fails} -body {
    model_blocks::tau {*}[waveform_of [step_rows 0.8 1e12]]
} -returnCodes error -match glob -result {the tail has too few points*}

test step-figures {slew and tau of a slewing then settling step agree} -body {
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set elapsed [expr {max(0.0, $time - 10e-9)}]
        if {$elapsed < 15e-9} {
            set value [expr {40e6 * $elapsed}]
        } else {
            set value [expr {0.8 - 0.2 * exp(-($elapsed - 15e-9) / 5e-9)}]
        }
        lappend rows [list $time $value]
    }
    set figures [model_blocks::step_figures $rows]
    list [format %.4g [dict get $figures slew_v_per_s]] [format %.2f [expr {1e9 * [dict get $figures tau_s]}]]
} -result {4e+07 5.00}

test step-linear-too-fast {a slew rate above step/tau cannot come from one pole, and fails} -body {
    set rows [lmap row [step_rows 0.8 "" 4e-9] {
        lassign $row time value
        list $time [expr {$time > 10e-9 && $time < 10.6e-9 ? 0.4 : $value}]
    }]
    model_blocks::step_figures $rows
} -returnCodes error -match glob -result {model block step, tau_s: slew * and tau * disagree*}

test step-short-step {a step of half the height fails} -body {
    model_blocks::step_figures [step_rows 0.4 "" 4e-9]
} -returnCodes error -result {model block step, slew_v_per_s: the output stepped by 0.4000 V, not 0.8 V}

test step-time-backwards {a table whose time does not rise fails} -body {
    model_blocks::step_figures [lreverse [step_rows 0.8 "" 4e-9]]
} -returnCodes error -match glob -result {model block step, slew_v_per_s: time does not rise*}

# Comparator thresholds

test threshold-rising {ones above the threshold, in either order of the decisions} -body {
    set decisions {{0.200 0} {0.201 0} {0.202 0} {0.203 1} {0.204 1} {0.205 1}}
    list [format %.4f [model_blocks::threshold $decisions]] [format %.4f [model_blocks::threshold [lreverse $decisions]]]
} -result {0.2025 0.2025}

test threshold-falling {ones below the threshold, in either order of the decisions} -body {
    set decisions {{-0.190 0} {-0.191 0} {-0.192 1} {-0.193 1} {-0.194 1}}
    list [format %.4f [model_blocks::threshold $decisions]] [format %.4f [model_blocks::threshold [lreverse $decisions]]]
} -result {-0.1915 -0.1915}

test threshold-never {a sweep without a change fails} -body {
    model_blocks::threshold {{0.1 0} {0.2 0} {0.3 0}}
} -returnCodes error -result {the decision never changes over the sweep}

test thresholds-waveform {both comparators from a run's table: high at 0.2047 V on a rising ramp, low at -0.1953 V on a falling one} -body {
    lmap value [model_blocks::thresholds [measure::table [case model_blocks_comparator.txt] 6] 0.9 case] {format %.4f $value}
} -result {0.2045 -0.1955}

test thresholds-stuck {a high comparator that never decides 1 fails, naming the figure} -body {
    model_blocks::thresholds [measure::table [case model_blocks_comparator_stuck.txt] 6] 0.9 case
} -returnCodes error -result {model block comparator, vth_hi: the decision never changes over the sweep (case ramp)}

test decisions-no-strobe {a table without a strobe edge fails} -body {
    model_blocks::decisions {{0 0 0 0.2} {1e-9 0 0 0.2} {2e-9 0 0 0.2}} 1 2 3 0.9 30e-9
} -returnCodes error -result {no strobe in the data}

test decisions-column {a column outside the table fails} -body {
    model_blocks::decisions [measure::table [case model_blocks_comparator.txt] 6] 1 6 3 0.9 30e-9
} -returnCodes error -result {column 6 is not in a table of 6 columns}

# Decks and the parameter file

test deck {a block deck gets a title, the header, the netlist and the caller's parameters, and relative includes from the root} -setup {
    set folder [makeDirectory model_blocks_deck]
} -body {
    set path [model_blocks::write_deck noise $folder /kit/header.spice /run/cells.spice {ramp 1}]
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    list [lrange $lines 0 3] [expr {[lsearch -exact $lines ".include [file join $model_blocks::root benches mdac_static.spice]"] >= 0}]
} -cleanup {
    removeDirectory model_blocks_deck
} -result {{{Areflip model block noise} {.include /kit/header.spice} {.include /run/cells.spice} {.param ramp=1}} 1}

test read-parameters {a parameter file with comments and transfer points} -body {
    set parameters [model_blocks::read_parameters [case model_blocks_params.txt]]
    list [dict get $parameters c1] [dict get $parameters vth_lo] [dict get $parameters transfer]
} -result {2.616e-13 -0.2055 {{-0.9 9.2e-05} {0 0} {0.9 -9.2e-05}}}

test read-parameters-garbled {a parameter that is not a number fails} -body {
    model_blocks::read_parameters [case model_blocks_params_garbled.txt]
} -returnCodes error -match glob -result {*line 5: many is not a number}

test environment {a missing corner variable fails} -body {
    unset -nocomplain env(SIGNOFF_MODEL_BLOCKS_ABSENT)
    model_blocks::environment SIGNOFF_MODEL_BLOCKS_ABSENT
} -returnCodes error -result {model blocks: SIGNOFF_MODEL_BLOCKS_ABSENT is not set}

cleanupTests
