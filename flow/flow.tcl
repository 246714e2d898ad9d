# Areflip sequencer through the stock OpenROAD flow, then its timing at slow, typical and fast

namespace eval flow {
    variable folder [file dirname [file normalize [info script]]]
    variable enables {}
    foreach bus {svcm ssum dout dhi dcm dlo} {
        foreach index {1 2 3 4} {
            lappend enables en_${bus}\[$index\]
        }
    }
    lappend enables {en_din[1]} {en_din[2]} en_rout en_rsum en_strobe
}

proc flow::read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# One integer metric of an ORFS metrics file
proc flow::metric {path name} {
    set text [read_text $path]
    if {![regexp "\"$name\"\\s*:\\s*(\[^,\}\\s\]+)" $text -> value]} {
        error "$path has no metric $name"
    }
    if {![string is integer -strict $value] || $value < 0} {
        error "$path: metric $name is not a count: $value"
    }
    return $value
}

# Paths of an OpenSTA report_checks report (format full) as dicts of endpoint, group, type, corner,
# arrival and slack. A warning fails too, since an SDC line that the timer skips or an endpoint
# that check_setup finds unconstrained would leave the slack without its check.
proc flow::paths {text} {
    if {[regexp -line {^.*(\[ERROR|Error:).*$} $text line]} {
        error "the timing report holds an error: [string trim $line]"
    }
    if {[regexp -line {^.*(\[WARNING|Warning:).*$} $text line]} {
        error "the timing report holds a warning: [string trim $line]"
    }
    set found {}
    set blocks [lrange [split [string map [list "\nStartpoint:" "\x01"] "\n$text"] \x01] 1 end]
    foreach block $blocks {
        set path [dict create]
        foreach {key pattern} {
            endpoint {\nEndpoint:\s+(\S+)}
            group {\nPath Group:\s+(\S+)}
            type {\nPath Type:\s+(\S+)}
            corner {\nCorner:\s+(\S+)}
            arrival {\n\s*(\S+)\s+data arrival time\s*\n}
            slack {\n\s*(\S+)\s+slack \((?:MET|VIOLATED)\)}
        } {
            if {![regexp $pattern $block -> value]} {
                error "a path without its $key: [string range [string trim $block] 0 60]"
            }
            dict set path $key $value
        }
        foreach key {arrival slack} {
            if {![string is double -strict [dict get $path $key]]} {
                error "path to [dict get $path endpoint]: $key [dict get $path $key] is not a number"
            }
        }
        if {[dict get $path type] ni {min max}} {
            error "path to [dict get $path endpoint]: type [dict get $path type]"
        }
        lappend found $path
    }
    if {![llength $found]} {
        error "the timing report holds no paths"
    }
    return $found
}

# Least slack of one type (max for setup and recovery, min for hold and removal) at one corner
proc flow::worst_slack {paths type corner} {
    set worst ""
    foreach path $paths {
        if {[dict get $path type] eq $type && [dict get $path corner] eq $corner} {
            set slack [dict get $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    if {$worst eq ""} {
        error "no $type paths at corner $corner"
    }
    return $worst
}

# Latest and earliest arrival, from the clk_seq edge at the port, over the named outputs at one
# corner. Every output must have both.
proc flow::clock_to_output {paths corner outputs} {
    set latest ""
    set earliest ""
    foreach output $outputs {
        foreach type {max min} {
            set arrivals [lmap path $paths {
                expr {[dict get $path endpoint] eq $output && [dict get $path type] eq $type
                      && [dict get $path corner] eq $corner ? [dict get $path arrival] : [continue]}
            }]
            if {![llength $arrivals]} {
                error "no $type path to $output at corner $corner"
            }
            if {$type eq "max"} {
                set value [tcl::mathfunc::max {*}$arrivals]
                if {$latest eq "" || $value > $latest} {
                    set latest $value
                }
            } else {
                set value [tcl::mathfunc::min {*}$arrivals]
                if {$earliest eq "" || $value < $earliest} {
                    set earliest $value
                }
            }
        }
    }
    return [list $latest $earliest]
}

# Worst setup and hold slack at slow and fast, each corner's and the worse of the two
proc flow::slacks {paths} {
    foreach check {setup hold} type {max min} {
        set slacks {}
        foreach corner {slow fast} {
            set slack [worst_slack $paths $type $corner]
            dict set figures ${check}_slack_${corner}_ns $slack
            lappend slacks $slack
        }
        dict set figures ${check}_slack_ns [tcl::mathfunc::min {*}$slacks]
    }
    return $figures
}

# Figures from the route metrics and the timing report
proc flow::figures {route_metrics timing_report {outputs ""}} {
    variable enables
    if {$outputs eq ""} {
        set outputs $enables
    }
    dict set figures route_violations [metric $route_metrics detailedroute__route__drc_errors]
    dict set figures antenna_nets [metric $route_metrics detailedroute__antenna__violating__nets]
    set paths [paths [read_text $timing_report]]
    set figures [dict merge $figures [slacks $paths]]
    foreach corner {slow typical fast} {
        lassign [clock_to_output $paths $corner $outputs] latest earliest
        dict set figures clock_to_output_${corner}_ns $latest
        dict set figures clock_to_output_${corner}_min_ns $earliest
    }
    return $figures
}

# Runs a program with its output in a log; on failure shows the log's tail and stops
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        puts stderr "flow: [lindex $args 0] failed: $message"
        exit 1
    }
}

proc flow::main {} {
    variable folder
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)]} {
            puts stderr "flow: $name is not set"
            exit 1
        }
    }
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $folder .. build flow]}]
    set work [file normalize $work]
    set home [file join $work orfs]
    file delete -force $home
    file mkdir $home

    # A make above us passes its command-line variables down through MAKEFLAGS, and ORFS reads
    # some of the same names (CORNER), so the stock flow starts from a clean make environment.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain env($name)
    }

    set start [clock milliseconds]
    run [file join $work flow.log] make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $folder config.mk] \
        WORK_HOME=$home FLOW_VARIANT=base NUM_CORES=1 finish
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    # static timing of the routed block at each corner, with the flow's extracted parasitics
    set results [file join $home results sky130hd areflip_sequencer base]
    set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SPEF) [file join $results 6_final.spef]
    set env(FLOW_SDC) [file join $folder areflip_sequencer.sdc]
    set env(SLOW_LIB) [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib]
    set env(TYPICAL_LIB) [file join $libraries sky130_fd_sc_hd__tt_025C_1v80.lib]
    set env(FAST_LIB) [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]
    set report [file join $work timing.log]
    run $report openroad -exit -no_init -no_splash [file join $folder timing.tcl]

    set metrics [file join $home logs sky130hd areflip_sequencer base 5_2_route.json]
    if {[catch {figures $metrics $report} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    dict set figures minutes $minutes
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    flow::main
}
