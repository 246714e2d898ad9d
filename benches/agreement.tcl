# Model against transistors: one conversion of the convert deck and one on the model, fitted from
# its own block runs, at the same corner and input
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] convert.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval agreement {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The convert deck as a deck of its own: the kit and the cells from sign-off's header and netlist,
# the levels above them inlined, the drawn core's schematic left out, and the input set
proc agreement::deck {header netlist vin {source_path ""}} {
    variable root
    if {$source_path eq ""} {
        set source_path [file join $root benches convert.sp]
    }
    set lines {}
    set stream [open $source_path]
    set source [split [read $stream] \n]
    close $stream

    lappend lines [lindex $source 0] ".include $header" ".include $netlist"
    set found_vin 0
    foreach line [lrange $source 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {$path eq "spice/mdac.spice"} {
                continue
            }
            set stream [open [file join $root $path]]
            set text [read $stream]
            close $stream
            lappend lines [string map [list {$ROOT} $root] $text]
            continue
        }
        if {[regsub {^(\.param\s+vin=)\S+} $line "\\1$vin" line]} {
            set found_vin 1
        }
        lappend lines $line
    }
    if {!$found_vin} {
        error "$source_path sets no .param vin"
    }
    return [join $lines \n]
}

proc agreement::transistor_code {dir vin} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set path [file join $dir convert.sp]
    set stream [open $path w]
    puts $stream [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vin]
    close $stream

    set log [file join $dir convert.log]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$status} {
        error "the transistor conversion failed: $message (log $log)"
    }
    return [dict get [convert::figures [measure::values $log]] code]
}

proc agreement::model_code {dir vin} {
    set parameters [model_blocks::parameters $dir]
    set binary [model::compile $dir]
    set path [model::run $binary $parameters dc [list +dc=$vin]]
    set codes [linearity::read_codes $path]
    if {[llength $codes] != 1} {
        error "the model's conversion of $vin V gave [llength $codes] codes"
    }
    return [lindex $codes 0]
}

proc agreement::difference {transistors model} {
    foreach code [list $transistors $model] {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "$code is not a code"
        }
    }
    expr {abs($transistors - $model)}
}

proc agreement::figures {dir vin} {
    set transistors [transistor_code $dir $vin]
    set model [model_code $dir $vin]
    dict set figures transistor_code $transistors
    dict set figures model_code $model
    dict set figures ideal_code [convert::ideal $vin]
    dict set figures code_difference_lsb [difference $transistors $model]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_VIN} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    dict for {name value} [agreement::figures $env(SIGNOFF_DIR) $env(SIGNOFF_VIN)] {
        measure::report $name $value
    }
}
