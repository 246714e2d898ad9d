package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches phasegen.tcl]
set cases [file join [file dirname [info script]] cases]

# Synthetic run of 9 periods with 0.1 ns ramps, so every level crosses mid-rail 0.05 ns after its event
proc ramp_signal {levels} {
    set points [list [list 0.0 [lindex $levels 0 1]]]
    set value [lindex $levels 0 1]
    foreach change [lrange $levels 1 end] {
        lassign $change at level
        if {$level != $value} {
            lappend points [list $at $value] [list [expr {$at + 0.1e-9}] $level]
            set value $level
        }
    }
    return $points
}

proc sample {points at} {
    set previous [lindex $points 0]
    foreach point $points {
        if {[lindex $point 0] >= $at} {
            lassign $previous t0 v0
            lassign $point t1 v1
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# Changes replace the gate events of one switch in one period, keyed by "switch period". The strobe
# rises 0.5 ns after each falling clk edge of an enabled period, or of every period with stray set,
# and falls after that edge by the entry of strobe_end that the period picks in turn, over the entry
# of strobe_ramp picked the same way.
proc synthetic {folder {changes {}} {strobe_end 8e-9} {stray 0} {strobe_ramp 0.1e-9}} {
    set vdd 1.8
    set switches [concat {*}$phasegen::steps]
    set opening {0.3e-9 0.7e-9 1.1e-9}
    set signals [dict create]
    set clk {{0.0 0}}
    set sequencer {{0.0 0}}
    set p1 {{0.0 0}}
    set p2 {{0.0 0}}
    set strobe {{0.0 0}}
    set enable_strobe {{0.0 0}}
    for {set period 0} {$period < 9} {incr period} {
        set edge [expr {10e-9 + 100e-9 * $period}]
        set fall [expr {$edge + 50e-9}]
        lappend clk [list $edge $vdd] [list $fall 0]
        lappend sequencer [list [expr {$edge + 1.4e-9}] $vdd] [list [expr {$fall + 1.4e-9}] 0]
        lappend p2 [list [expr {$edge + 0.3e-9}] 0] [list [expr {$fall + 1.5e-9}] $vdd]
        lappend p1 [list [expr {$edge + 5.5e-9}] $vdd] [list [expr {$fall + 0.3e-9}] 0]
        set on [expr {$period % 3 != 1}]
        lappend enable_strobe [list [expr {$edge + 2e-9}] [expr {$on * $vdd}]]
        if {$on || $stray} {
            set end [lindex $strobe_end [expr {$period % [llength $strobe_end]}]]
            set ramp [lindex $strobe_ramp [expr {$period % [llength $strobe_ramp]}]]
            lappend strobe [list [expr {$fall + 0.5e-9}] 0] [list [expr {$fall + 0.6e-9}] $vdd] \
                [list [expr {$fall + $end}] $vdd] [list [expr {$fall + $end + $ramp}] 0]
        }
    }
    set step 0
    foreach group $phasegen::steps {
        set open [lindex $opening $step]
        incr step
        foreach name $group {
            set index [lsearch -exact $switches $name]
            set gate {{0.0 0}}
            set enable {{0.0 0}}
            for {set period 0} {$period < 9} {incr period} {
                set edge [expr {10e-9 + 100e-9 * $period}]
                set level [expr {($period + $index) % 2}]
                lappend enable [list [expr {$edge + 2e-9}] [expr {$level * $vdd}]]
                if {[dict exists $changes "$name $period"]} {
                    foreach event [dict get $changes "$name $period"] {
                        lassign $event offset value
                        lappend gate [list [expr {$edge + $offset}] $value]
                    }
                } else {
                    lappend gate [list [expr {$edge + $open}] 0]
                    lappend gate [list [expr {$edge + 5e-9}] [expr {$level * $vdd}]]
                }
            }
            set gate [ramp_signal $gate]
            dict set signals v(g_$name) $gate
            set complement {}
            foreach point $gate {
                lappend complement [list [lindex $point 0] [expr {$vdd - [lindex $point 1]}]]
            }
            dict set signals v(gb_$name) $complement
            dict set signals v(en_$name) [ramp_signal $enable]
        }
    }
    dict set signals v(clk) [ramp_signal $clk]
    dict set signals v(clk_seq) [ramp_signal $sequencer]
    dict set signals v(strobe) $strobe
    dict set signals v(en_strobe) [ramp_signal $enable_strobe]
    set p1 [ramp_signal $p1]
    set p2 [ramp_signal $p2]
    foreach {name points} [list p1 $p1 p2 $p2] {
        dict set signals v(cmfb_$name) $points
        set complement {}
        foreach point $points {
            lappend complement [list [lindex $point 0] [expr {$vdd - [lindex $point 1]}]]
        }
        dict set signals v(cmfb_${name}b) $complement
    }
    dict set signals v(vdd) [list [list 0.0 $vdd] [list 1e-6 $vdd]]

    set times {}
    dict for {name points} $signals {
        foreach point $points {
            lappend times [lindex $point 0]
        }
    }
    set times [lsort -real -unique $times]
    set gate_names [list v(clk) v(clk_seq) v(strobe) v(cmfb_p1) v(cmfb_p1b) v(cmfb_p2) v(cmfb_p2b) v(vdd)]
    foreach name $switches {
        lappend gate_names v(g_$name) v(gb_$name)
    }
    set enable_names {}
    foreach name [concat $switches strobe] {
        lappend enable_names v(en_$name)
    }
    set margin_names [concat v(clk) $enable_names]
    foreach side {g gb} {
        foreach name $switches {
            lappend margin_names v(${side}_$name)
        }
    }
    foreach {file names header} [list gates.txt $gate_names 1 enables.txt $enable_names 1 margin.txt $margin_names 0] {
        set stream [open [file join $folder $file] w]
        if {$header} {
            puts $stream "time [join $names]"
        }
        foreach at $times {
            set row [list $at]
            foreach name $names {
                lappend row [sample [dict get $signals $name] $at]
            }
            puts $stream $row
        }
        close $stream
    }
}

proc run_synthetic {{changes {}} {strobe_end 8e-9} {stray 0} {strobe_ramp 0.1e-9}} {
    set folder [makeDirectory synthetic]
    synthetic $folder $changes $strobe_end $stray $strobe_ramp
    set figures [phasegen::analyse [phasegen::waves [file join $folder gates.txt]] [phasegen::waves [file join $folder enables.txt]]]
    removeDirectory synthetic
    return $figures
}

# Enable margin of the synthetic run from its margin table, from the fifth rising edge on
proc synthetic_margin {{changes {}}} {
    set folder [makeDirectory synthetic]
    synthetic $folder $changes
    set result [phasegen::enable_margin [file join $folder margin.txt] 1.8 400e-9]
    removeDirectory synthetic
    return [format %.4g [expr {[dict get $result margin] * 1e9}]]
}

proc rounded {figures names} {
    set found {}
    foreach name $names {
        lappend found [format %.4g [dict get $figures $name]]
    }
    return $found
}

# Reading
test waves-read {columns come back by name} -body {
    set waves [phasegen::waves [file join $cases phasegen_waves.txt]]
    list [dict get $waves time] [dict get $waves v(b)]
} -result {{0.000000e+00 1.000000e-09 2.000000e-09 3.000000e-09} {1.800000e+00 0.000000e+00 1.800000e+00 1.800000e+00}}

test waves-garbled {a word that is no number fails} -body {
    phasegen::waves [file join $cases phasegen_garbled.txt]
} -returnCodes error -match glob -result {*line 3: x1 is not a number}

test waves-header {a file without its header line fails} -body {
    phasegen::waves [file join $cases phasegen_noheader.txt]
} -returnCodes error -match glob -result {*has no header line}

test waves-columns {a short row fails} -body {
    phasegen::waves [file join $cases phasegen_columns.txt]
} -returnCodes error -match glob -result {*line 3: 2 columns, 3 expected}

test column-missing {a vector that was not written fails} -body {
    phasegen::column [phasegen::waves [file join $cases phasegen_waves.txt]] v(c)
} -returnCodes error -result {no column v(c)}

# Crossings and edges
test crossings-both-ways {rising and falling crossings are interpolated} -body {
    set waves [phasegen::waves [file join $cases phasegen_waves.txt]]
    set found {}
    foreach crossing [phasegen::crossings [dict get $waves time] [dict get $waves v(a)] 0.9] {
        lappend found [format %.3g [lindex $crossing 0]] [lindex $crossing 1]
    }
    set found
} -result {5e-10 1 1.5e-09 -1 2.5e-09 1}

test transitions-ramp {a 1 ns full-swing ramp has 0.8 ns from 10 to 90 %} -body {
    lmap value [phasegen::transitions {0 1e-9 2e-9 3e-9} {0 1.8 1.8 0} 1.8] {format %.3g $value}
} -result {8e-10 8e-10}

test value-between {a sample between two points is interpolated} -body {
    format %.3f [measure::sample {0 1e-9 2e-9} {0 1.8 0.6} 1.5e-9]
} -result 1.200

test value-outside {a sample outside the waveform fails} -body {
    measure::sample {0 1e-9} {0 1} 2e-9
} -returnCodes error -match glob -result {time * is outside the waveform}

# Step order
test order-clean {steps in order give no violation and the gaps between them} -body {
    set opened [dict create]
    foreach name [concat {*}$phasegen::steps] {
        dict set opened $name 3.0
    }
    foreach name [lindex $phasegen::steps 0] {
        dict set opened $name 1.0
    }
    foreach name [lindex $phasegen::steps 1] {
        dict set opened $name 2.0
    }
    dict set opened svcm3 1.25
    phasegen::order $opened
} -result {0 {0.75 1.0}}

test order-early {a step-3 gate ahead of step 1 counts once and makes the gap negative} -body {
    set opened [dict create]
    foreach name [concat {*}$phasegen::steps] {
        dict set opened $name 3.0
    }
    foreach name [lindex $phasegen::steps 0] {
        dict set opened $name 1.0
    }
    foreach name [lindex $phasegen::steps 1] {
        dict set opened $name 2.0
    }
    dict set opened dout2 0.5
    phasegen::order $opened
} -result {1 {1.0 -1.5}}

test order-step-skipped {with no step-2 opening, step 3 is held against step 1} -body {
    set opened [dict create]
    foreach name [concat {*}$phasegen::steps] {
        dict set opened $name ""
    }
    dict set opened svcm1 2.0
    dict set opened dcm1 1.0
    dict set opened rout 3.0
    phasegen::order $opened
} -result {1 -1.0}

test reclosures-count {a closing undone later counts, a final closing does not} -body {
    list [phasegen::reclosures {{1 -1} {2 1} {3 -1} {4 1}} 0 10] [phasegen::reclosures {{1 -1} {4 1}} 0 10]
} -result {1 0}

# Whole analysis on the synthetic run
test analyse-clean {known steps, window, clk_seq, strobe and phases} -body {
    set figures [run_synthetic]
    concat [rounded $figures {order_violations reclosures missed_openings enable_errors strobe_errors cmfb_errors}] \
        [rounded $figures {step_min_ns window_end_min_ns window_end_max_ns clk_seq_delay_ns clk_seq_margin_ns gate_skew_ns gate_edge_ns strobe_width_ns strobe_lead_ns cmfb_gap_ns}]
} -result {0 0 0 0 0 0 0.4 5 5 1.4 0.3 0 0.08 7.5 42 1.2}

test analyse-early {a step-3 gate that opens first is counted and shortens the step spacing} -body {
    set figures [run_synthetic {{dout1 5} {{0.2e-9 0} {5e-9 1.8}}}]
    rounded $figures {order_violations step_min_ns window_end_min_ns}
} -result {1 -0.5 5}

test analyse-warmup {faults before the fifth edge are warm-up} -body {
    set figures [run_synthetic {{dout1 2} {{0.2e-9 0} {2.5e-9 1.8}}}]
    rounded $figures {order_violations reclosures step_min_ns}
} -result {0 0 0.4}

test analyse-reclosure {a gate that closes inside the window and opens again} -body {
    set figures [run_synthetic {{ssum2 6} {{0.7e-9 0} {2.5e-9 1.8} {3e-9 0} {5e-9 1.8}}}]
    rounded $figures {reclosures window_end_min_ns window_end_max_ns}
} -result {1 2.5 5}

test analyse-late-window {a gate closing late raises the largest window end} -body {
    set figures [run_synthetic {{rsum 7} {{0.7e-9 0} {6.5e-9 1.8}}}]
    rounded $figures {window_end_min_ns window_end_max_ns enable_errors}
} -result {5 6.5 0}

test analyse-enable {a gate left open against its enable is an error} -body {
    set figures [run_synthetic {{dlo3 6} {{1.1e-9 0}}}]
    rounded $figures {enable_errors missed_openings}
} -result {1 0}

test analyse-missed {a closed gate that never opens is counted} -body {
    set figures [run_synthetic {{din2 6} {{6e-9 1.8}}}]
    rounded $figures {missed_openings enable_errors}
} -result {1 1}

test analyse-strobe-late {a strobe held past the next rising edge ends a negative time before it} -body {
    rounded [run_synthetic {} 50.3e-9] {strobe_errors strobe_width_ns strobe_lead_ns}
} -result {0 49.8 -0.3}

test analyse-strobe-short {a shorter strobe gives its width and ends longer before the next edge} -body {
    rounded [run_synthetic {} 3e-9] {strobe_errors strobe_width_ns strobe_lead_ns}
} -result {0 2.5 47}

test analyse-strobe-orders {the shortest strobe and the least time to the next edge win in either order of the periods} -body {
    list [rounded [run_synthetic {} {8e-9 3e-9}] {strobe_width_ns strobe_lead_ns}] \
        [rounded [run_synthetic {} {3e-9 8e-9}] {strobe_width_ns strobe_lead_ns}]
} -result {{2.5 42} {2.5 42}}

test strobe-fall {the strobe's 0.1 ns ramp falls from 90 % to 10 % in 0.08 ns} -body {
    rounded [run_synthetic {} 3e-9] {strobe_fall_ns}
} -result 0.08

test strobe-fall-orders {the slowest strobe fall wins in either order of the periods} -body {
    list [rounded [run_synthetic {} 8e-9 0 {1e-9 0.1e-9}] {strobe_fall_ns strobe_width_ns}] \
        [rounded [run_synthetic {} 8e-9 0 {0.1e-9 1e-9}] {strobe_fall_ns strobe_width_ns}]
} -result {{0.8 7.5} {0.8 7.5}}

test fall-time {fall times of a 1 ns and a 0.2 ns edge, each found around its own mid-rail crossing} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 4.2e-9}
    set values {1.8 1.8 0 0 1.8 0}
    list [format %.3g [expr {1e9 * [phasegen::fall_time $times $values 1.5e-9 1.8]}]] \
        [format %.3g [expr {1e9 * [phasegen::fall_time $times $values 4.1e-9 1.8]}]]
} -result {0.8 0.16}

test fall-time-none {an edge that never falls through 10 % fails} -body {
    phasegen::fall_time {0 1e-9 2e-9} {1.8 1.8 0.9} 1.5e-9 1.8
} -returnCodes error -result {no whole falling edge around 1.5e-9}

test analyse-strobe-stray {a strobe pulse in each of the two measured periods whose enable is off is an error} -body {
    rounded [run_synthetic {} 8e-9 1] {strobe_errors strobe_width_ns}
} -result {2 7.5}

test analyse-short {a run without enough edges fails} -body {
    set folder [makeDirectory short]
    set stream [open [file join $folder gates.txt] w]
    puts $stream "time v(clk) v(vdd)"
    puts $stream "0 0 1.8"
    puts $stream "1e-9 1.8 1.8"
    close $stream
    set waves [phasegen::waves [file join $folder gates.txt]]
    removeDirectory short
    phasegen::analyse $waves $waves
} -returnCodes error -match glob -result {1 rising clk edges, more than 4 needed}

# Enable margin, with enables settled 2.09 ns after each edge and gates closing at 5.05 ns
test margin-clean {the margin table's layout gives the known margin} -body {
    synthetic_margin
} -result 2.96

test margin-reclosure {a gate that closes again before its enable settles makes the margin negative} -body {
    synthetic_margin {{ssum2 6} {{0.7e-9 0} {1.5e-9 1.8} {3e-9 0} {5e-9 1.8}}}
} -result -0.54

test margin-bar {a gb line closing with its g line held open still counts} -body {
    set folder [makeDirectory synthetic]
    synthetic $folder {{rsum 6} {{0.7e-9 0} {3e-9 1.8}}}
    set rows [measure::table [file join $folder margin.txt]]
    set stream [open [file join $folder margin.txt] w]
    foreach row $rows {
        if {[lindex $row 0] > 600e-9 && [lindex $row 0] < 700e-9} {
            lset row 58 0.0
        }
        puts $stream $row
    }
    close $stream
    set result [phasegen::enable_margin [file join $folder margin.txt] 1.8 400e-9]
    removeDirectory synthetic
    format %.3g [expr {[dict get $result margin] * 1e9}]
} -result 0.96

# Energy
test energy-period {the integral over five periods gives one period} -body {
    format %.4g [expr {[phasegen::energy [file join $cases phasegen_log.txt] 100e-9] * 1e12}]
} -result 10

test energy-failed {a failed integral fails} -body {
    phasegen::energy [file join $cases phasegen_log_failed.txt] 100e-9
} -returnCodes error -match glob -result {no period_energy in *}

cleanupTests
