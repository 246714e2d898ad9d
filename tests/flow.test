package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. flow flow.tcl]
set cases [file join [file dirname [info script]] cases]
set outputs {{en_dhi[2]} en_rout en_strobe}

proc case_paths {name} {
    flow::paths [flow::read_text [file join $::cases $name]]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

test route-metrics {the final router count, not an iteration's, and the antenna count} -body {
    set path [file join $cases flow_route.json]
    list [flow::metric $path detailedroute__route__drc_errors] [flow::metric $path detailedroute__antenna__violating__nets]
} -result {3 1}

test route-cut {a route that stopped before its final count fails} -body {
    flow::metric [file join $cases flow_route_cut.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*has no metric detailedroute__route__drc_errors}

test route-garbled {a count that is not a number fails} -body {
    flow::metric [file join $cases flow_route_garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {*metric detailedroute__route__drc_errors is not a count: "N/A"}

test paths-read {every path with its corner, type and numbers} -body {
    set paths [case_paths flow_timing.log]
    set first [lindex $paths 0]
    list [llength $paths] [dict get $first endpoint] [dict get $first group] [dict get $first type] \
        [dict get $first corner] [dict get $first arrival] [dict get $first slack]
} -result {30 {en_dcm[1]$_DFF_PN0_} asynchronous min slow 0.7000 0.3100}

test slacks-setup-slow-hold-fast {setup worst at slow from an output, hold worst at fast from a removal check} -body {
    rounded [flow::slacks [case_paths flow_timing.log]]
} -result {setup_slack_slow_ns 0.25 setup_slack_fast_ns 1.68 setup_slack_ns 0.25 hold_slack_slow_ns 0.31 hold_slack_fast_ns 0.09 hold_slack_ns 0.09}

test slacks-exchanged {the same with the corners exchanged, and violated slacks kept negative} -body {
    rounded [flow::slacks [case_paths flow_timing_swapped.log]]
} -result {setup_slack_slow_ns 1.68 setup_slack_fast_ns -0.25 setup_slack_ns -0.25 hold_slack_slow_ns -0.09 hold_slack_fast_ns 0.31 hold_slack_ns -0.09}

test slacks-typical-ignored {the typical corner, better here, never sets the slack rows} -body {
    set paths [case_paths flow_timing.log]
    list [flow::worst_slack $paths min typical] [dict get [flow::slacks $paths] hold_slack_ns]
} -result {0.1600 0.0900}

test clock-to-output {latest max and earliest min arrival over the outputs at each corner} -body {
    set paths [case_paths flow_timing.log]
    lmap corner {slow typical fast} {flow::clock_to_output $paths $corner $outputs}
} -result {{2.15 1.5} {1.1 0.75} {0.72 0.53}}

test clock-to-output-missing {an output without its paths fails} -body {
    flow::clock_to_output [case_paths flow_timing.log] slow [concat $outputs en_rsum]
} -returnCodes error -result {no max path to en_rsum at corner slow}

test figures {the whole set from both files} -body {
    rounded [flow::figures [file join $cases flow_route.json] [file join $cases flow_timing.log] $outputs]
} -result {route_violations 3 antenna_nets 1 setup_slack_slow_ns 0.25 setup_slack_fast_ns 1.68 setup_slack_ns 0.25 hold_slack_slow_ns 0.31 hold_slack_fast_ns 0.09 hold_slack_ns 0.09 clock_to_output_slow_ns 2.15 clock_to_output_slow_min_ns 1.5 clock_to_output_typical_ns 1.1 clock_to_output_typical_min_ns 0.75 clock_to_output_fast_ns 0.72 clock_to_output_fast_min_ns 0.53}

test figures-every-enable {the product's list of 29 enables is asked for, and a short report fails} -body {
    flow::figures [file join $cases flow_route.json] [file join $cases flow_timing.log]
} -returnCodes error -result {no max path to en_svcm[1] at corner slow}

test timing-garbled {an unreadable slack fails} -body {
    case_paths flow_timing_garbled.log
} -returnCodes error -match glob -result {path to en_dcm\[1\]$_DFF_PN0_: slack 0.1x06 is not a number}

test timing-cut {a report without the fast corner fails} -body {
    flow::slacks [case_paths flow_timing_no_fast.log]
} -returnCodes error -result {no max paths at corner fast}

test timing-error {a report that holds the timer's error fails} -body {
    case_paths flow_timing_error.log
} -returnCodes error -match glob -result {the timing report holds an error: *STA-0562*}

test timing-warning {a report that holds the timer's warning, here an SDC line it skipped, fails} -body {
    case_paths flow_timing_warning.log
} -returnCodes error -result {the timing report holds a warning: [WARNING STA-0138] clock arg 'no_such_clock' clock not found.}

test timing-missing {a missing report fails} -body {
    flow::figures [file join $cases flow_route.json] [file join $cases flow_absent.log] $outputs
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
