# Phasegen figures from the gate waveforms of one run

source [file join [file dirname [info script]] measure.tcl]

namespace eval phasegen {
    namespace import ::measure::crossings
    variable steps {
        {svcm1 svcm2 svcm3 svcm4}
        {ssum1 ssum2 ssum3 ssum4 rsum}
        {dout1 dout2 dout3 dout4 dhi1 dhi2 dhi3 dhi4 dcm1 dcm2 dcm3 dcm4 dlo1 dlo2 dlo3 dlo4 din1 din2 rout}
    }
    # The bench holds its enables still over the first four rising edges, which are skipped.
    variable warmup 4
    # Gate and strobe states are read this long after the rising and falling edges.
    variable settle 20e-9
}

# A wrdata file with a header line, as a dict of columns keyed by vector name
proc phasegen::waves {path} {
    set stream [open $path]
    set header [gets $stream]
    set names [lrange $header 0 end]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        close $stream
        error "$path has no header line"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set width [llength $names]
    set number 1
    while {[gets $stream line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $width} {
            close $stream
            error "$path line $number: [llength $line] columns, $width expected"
        }
        foreach name $names word $line {
            if {![string is double -strict $word]} {
                close $stream
                error "$path line $number: $word is not a number"
            }
            dict lappend columns $name $word
        }
    }
    close $stream
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path holds no data"
    }
    return $columns
}

proc phasegen::column {waves name} {
    if {![dict exists $waves $name]} {
        error "no column $name"
    }
    return [dict get $waves $name]
}


# Crossing times in one direction inside (start, stop)
proc phasegen::between {crossings direction start stop} {
    set found {}
    foreach crossing $crossings {
        lassign $crossing at sense
        if {$sense == $direction && $at > $start && $at < $stop} {
            lappend found $at
        }
    }
    return $found
}

proc phasegen::first_after {crossings direction start} {
    foreach crossing $crossings {
        lassign $crossing at sense
        if {$sense == $direction && $at > $start} {
            return $at
        }
    }
    return ""
}

# 10 to 90 % transition times of every edge
proc phasegen::transitions {times values vdd} {
    set low [crossings $times $values [expr {0.1 * $vdd}]]
    set high [crossings $times $values [expr {0.9 * $vdd}]]
    set found {}
    foreach crossing [crossings $times $values [expr {0.5 * $vdd}]] {
        lassign $crossing at sense
        set before [expr {$sense > 0 ? $low : $high}]
        set after [expr {$sense > 0 ? $high : $low}]
        set start ""
        foreach other $before {
            if {[lindex $other 0] <= $at && [lindex $other 1] == $sense} {
                set start [lindex $other 0]
            }
        }
        set stop [first_after $after $sense $at]
        if {$start ne "" && $stop ne ""} {
            lappend found [expr {$stop - $start}]
        }
    }
    return $found
}

# Order violations and step spacings at one rising edge, from the first g fall of each switch (empty if none)
proc phasegen::order {opened} {
    variable steps
    set violations 0
    set spacings {}
    set latest ""
    set previous_last ""
    foreach group $steps {
        set times {}
        foreach name $group {
            set at [dict get $opened $name]
            if {$at ne ""} {
                lappend times $at
            }
        }
        if {![llength $times]} {
            continue
        }
        set first [::tcl::mathfunc::min {*}$times]
        set last [::tcl::mathfunc::max {*}$times]
        if {$latest ne ""} {
            foreach at $times {
                if {$at < $latest} {
                    incr violations
                }
            }
        }
        if {$previous_last ne ""} {
            lappend spacings [expr {$first - $previous_last}]
        }
        set previous_last $last
        set latest [expr {$latest eq "" ? $last : max($latest, $last)}]
    }
    return [list $violations $spacings]
}

# Closings that are undone again before the falling clk edge
proc phasegen::reclosures {crossings start stop} {
    set count 0
    set closed 0
    foreach crossing $crossings {
        lassign $crossing at sense
        if {$at <= $start || $at >= $stop} {
            continue
        }
        if {$sense > 0} {
            set closed 1
        } elseif {$closed} {
            incr count
            set closed 0
        }
    }
    return $count
}

proc phasegen::analyse {waves enables} {
    variable steps
    variable warmup
    variable settle
    set times [column $waves time]
    set vdd [::tcl::mathop::/ [::tcl::mathop::+ {*}[column $waves v(vdd)]] [llength [column $waves v(vdd)]]]
    if {$vdd < 1.0} {
        error "supply reads $vdd V"
    }
    set half [expr {$vdd / 2}]
    set enable_times [column $enables time]

    set clk [crossings $times [column $waves v(clk)] $half]
    set rising [between $clk 1 -1 1]
    set falling [between $clk -1 -1 1]
    if {[llength $rising] <= $warmup} {
        error "[llength $rising] rising clk edges, more than $warmup needed"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set measured [lrange $rising $warmup end]

    set switches [concat {*}$steps]
    set gates [dict create]
    foreach name $switches {
        dict set gates $name g [crossings $times [column $waves v(g_$name)] $half]
        dict set gates $name gb [crossings $times [column $waves v(gb_$name)] $half]
    }

    set violations 0
    set reclosed 0
    set missed 0
    set enable_errors 0
    set spacings {}
    set ends {}
    set skews {}
    set sequencer {}
    set margins {}
    set clk_seq [crossings $times [column $waves v(clk_seq)] $half]
    foreach edge $measured {
        set fall [first_after $clk -1 $edge]
        if {$fall eq ""} {
            error "no falling clk edge after $edge"
        }
        set opened [dict create]
        foreach name $switches {
            set g [dict get $gates $name g]
            set closed_before [expr {[measure::sample $times [column $waves v(g_$name)] $edge] > $half}]
            set falls [between $g -1 $edge $fall]
            set rises [between $g 1 $edge $fall]
            dict set opened $name [lindex $falls 0]
            if {$closed_before && ![llength $falls]} {
                incr missed
            }
            incr reclosed [reclosures $g $edge $fall]
            foreach at $rises {
                lappend ends [expr {$at - $edge}]
            }

            # g and gb skew
            set gb [dict get $gates $name gb]
            foreach at [concat $falls $rises] {
                set sense [expr {[lsearch -exact $falls $at] >= 0 ? 1 : -1}]
                set partner [first_after $gb $sense [expr {$at - 1e-9}]]
                if {$partner eq ""} {
                    error "gb_$name has no edge near $at"
                }
                lappend skews [expr {abs($partner - $at)}]
            }

            # state after the window
            set sample [expr {$edge + $settle}]
            set enabled [expr {[measure::sample $enable_times [column $enables v(en_$name)] $sample] > $half}]
            set g_state [expr {[measure::sample $times [column $waves v(g_$name)] $sample] > $half}]
            set gb_state [expr {[measure::sample $times [column $waves v(gb_$name)] $sample] > $half}]
            if {$g_state != $enabled || $gb_state == $g_state} {
                incr enable_errors
            }
        }
        lassign [order $opened] count gaps
        incr violations $count
        lappend spacings {*}$gaps

        set seq [first_after $clk_seq 1 $edge]
        if {$seq eq ""} {
            error "clk_seq does not rise after $edge"
        }
        lappend sequencer [expr {$seq - $edge}]
        set last_open ""
        foreach at [dict values $opened] {
            if {$at ne "" && ($last_open eq "" || $at > $last_open)} {
                set last_open $at
            }
        }
        if {$last_open ne ""} {
            lappend margins [expr {$seq - $last_open}]
        }
    }
    foreach name {spacings ends margins} {
        if {![llength [set $name]]} {
            error "no $name measured"
        }
    }

    set edges {}
    foreach name $switches {
        foreach side {g gb} {
            lappend edges {*}[transitions $times [column $waves v(${side}_$name)] $vdd]
        }
    }

    set figures [dict create \
        order_violations $violations \
        reclosures $reclosed \
        missed_openings $missed \
        step_min_ns [expr {[::tcl::mathfunc::min {*}$spacings] * 1e9}] \
        window_end_min_ns [expr {[::tcl::mathfunc::min {*}$ends] * 1e9}] \
        window_end_max_ns [expr {[::tcl::mathfunc::max {*}$ends] * 1e9}] \
        clk_seq_delay_ns [expr {[::tcl::mathfunc::max {*}$sequencer] * 1e9}] \
        clk_seq_margin_ns [expr {[::tcl::mathfunc::min {*}$margins] * 1e9}] \
        enable_errors $enable_errors \
        gate_skew_ns [expr {[::tcl::mathfunc::max {*}$skews] * 1e9}] \
        gate_edge_ns [expr {[::tcl::mathfunc::max {*}$edges] * 1e9}]]
    dict set figures period $period
    dict set figures supply $vdd
    dict set figures start [lindex $measured 0]
    return [dict merge $figures [strobe $waves $enables $measured $clk $vdd] [cmfb $waves $measured $clk $vdd]]
}

# Fall time (90 % to 10 % of vdd) of the falling edge that crosses mid-rail at a time
proc phasegen::fall_time {times values at vdd} {
    set start ""
    foreach crossing [crossings $times $values [expr {0.9 * $vdd}]] {
        lassign $crossing time direction
        if {$direction < 0 && $time <= $at} {
            set start $time
        }
    }
    set stop [first_after [crossings $times $values [expr {0.1 * $vdd}]] -1 $at]
    if {$start eq "" || $stop eq ""} {
        error "no whole falling edge around $at"
    }
    return [expr {$stop - $start}]
}

# One strobe pulse from each falling clk edge whose enable is set, none otherwise, and the strobe
# low through the high clk phase. strobe_lead_ns is the least time from a strobe's end to the next
# rising edge, and strobe_fall_ns the slowest fall.
proc phasegen::strobe {waves enables measured clk vdd} {
    variable settle
    set times [column $waves time]
    set values [column $waves v(strobe)]
    set half [expr {$vdd / 2}]
    set crossings [crossings $times $values $half]
    set errors 0
    set widths {}
    set leads {}
    set falls {}
    foreach edge $measured {
        set fall [first_after $clk -1 $edge]
        if {[llength [between $crossings 1 $edge $fall]] || [measure::sample $times $values [expr {$edge + $settle}]] > $half} {
            incr errors
        }
        set next [first_after $clk 1 $fall]
        set stop [expr {$next eq "" ? [lindex $times end] : $next}]
        set enabled [expr {[measure::sample [column $enables time] [column $enables v(en_strobe)] [expr {$edge + $settle}]] > $half}]
        set rises [between $crossings 1 $fall $stop]
        if {!$enabled} {
            if {[llength $rises]} {
                incr errors
            }
            continue
        }
        set drop [first_after $crossings -1 [lindex $rises 0]]
        if {[llength $rises] != 1 || $drop eq ""} {
            incr errors
            continue
        }
        lappend widths [expr {$drop - [lindex $rises 0]}]
        lappend falls [fall_time $times $values $drop $vdd]
        if {$next ne ""} {
            lappend leads [expr {$next - $drop}]
        }
    }
    if {![llength $widths] || ![llength $leads]} {
        error "no whole strobe pulse measured"
    }
    return [dict create strobe_errors $errors \
        strobe_width_ns [expr {[::tcl::mathfunc::min {*}$widths] * 1e9}] \
        strobe_lead_ns [expr {[::tcl::mathfunc::min {*}$leads] * 1e9}] \
        strobe_fall_ns [expr {[::tcl::mathfunc::max {*}$falls] * 1e9}]]
}

proc phasegen::earliest {a b} {
    if {$a eq "" || $b eq ""} {
        error "a CMFB phase edge is missing"
    }
    return [expr {min($a, $b)}]
}

proc phasegen::latest {a b} {
    if {$a eq "" || $b eq ""} {
        error "a CMFB phase edge is missing"
    }
    return [expr {max($a, $b)}]
}

# CMFB pulse count and non-overlap. A phase counts as on while p is high or pb is low.
proc phasegen::cmfb {waves measured clk vdd} {
    set times [column $waves time]
    set half [expr {$vdd / 2}]
    foreach name {p1 p1b p2 p2b} {
        set edges($name) [crossings $times [column $waves v(cmfb_$name)] $half]
    }
    set errors 0
    set gaps {}
    foreach edge $measured {
        set fall [first_after $clk -1 $edge]
        set next [first_after $clk 1 $fall]
        if {$next eq ""} {
            continue
        }
        if {[llength [between $edges(p1) 1 $edge $next]] != 1 || [llength [between $edges(p2) 1 $edge $next]] != 1} {
            incr errors
            continue
        }
        set on1 [earliest [first_after $edges(p1) 1 $edge] [first_after $edges(p1b) -1 $edge]]
        set off1 [latest [first_after $edges(p1) -1 $on1] [first_after $edges(p1b) 1 $on1]]
        set on2 [earliest [first_after $edges(p2) 1 $off1] [first_after $edges(p2b) -1 $off1]]
        set off2 [latest [first_after $edges(p2) -1 $on2] [first_after $edges(p2b) 1 $on2]]
        set again [earliest [first_after $edges(p1) 1 $off2] [first_after $edges(p1b) -1 $off2]]
        lappend gaps [expr {$on2 - $off1}] [expr {$again - $off2}]
    }
    if {![llength $gaps]} {
        error "no CMFB period measured"
    }
    return [dict create cmfb_errors $errors cmfb_gap_ns [expr {[::tcl::mathfunc::min {*}$gaps] * 1e9}]]
}

# Supply energy of one clk period from the deck's integral and its limits
proc phasegen::energy {log period} {
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {![regexp -line {^\s*period_energy\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)} $text -> energy from to]} {
        error "no period_energy in $log"
    }
    foreach value [list $energy $from $to] {
        if {![string is double -strict $value]} {
            error "period_energy is not a number: $value"
        }
    }
    if {$to <= $from} {
        error "period_energy spans no time"
    }
    return [expr {$energy * $period / ($to - $from)}]
}

# Least enable margin from the deck's margin table, over the measured edges
proc phasegen::enable_margin {path vdd from} {
    variable steps
    set count [llength [concat {*}$steps]]
    set enables {}
    set gates {}
    set bars {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend enables [expr {2 + $index}]
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend gates [expr {3 + $count + $index}]
        lappend bars [expr {3 + 2 * $count + $index}]
    }
    return [measure::enable_margin $path $vdd 1 $enables $gates $bars $from]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder $env(SIGNOFF_DIR)
    set waves [phasegen::waves [file join $folder gates.txt]]
    set enables [phasegen::waves [file join $folder enables.txt]]
    set figures [phasegen::analyse $waves $enables]
    set period [dict get $figures period]
    set margin [phasegen::enable_margin [file join $folder margin.txt] [dict get $figures supply] [expr {[dict get $figures start] - 1e-9}]]
    foreach name {period supply start} {
        dict unset figures $name
    }
    dict for {name value} $figures {
        measure::report $name $value
    }
    measure::report enable_margin_ns [expr {[dict get $margin margin] * 1e9}]
    measure::report energy_pj [expr {[phasegen::energy [file join $folder run.log] $period] * 1e12}]
}
