# Writes doc/datasheet.md and its plots from the figures of one sign-off run
#   tclsh doc/datasheet.tcl ?RUN_FOLDER? ?RUN_NAME? ?OUTPUT_FOLDER?
package require json
package require csv
package require sha256

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

namespace eval toml {}
namespace eval netlist {}
namespace eval sheet {
    variable problems {}
    variable sources {}
}

# Minimal TOML: tables, arrays of tables, strings, numbers, booleans, arrays and inline tables

proc toml::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$char eq "\\" && $quoted} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# Depth of open brackets and braces outside strings
proc toml::depth {text} {
    set depth 0
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\" && $quoted} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        }
    }
    return $depth
}

# Items of an array or inline table body, split at top-level commas
proc toml::items {text} {
    set items {}
    set item ""
    set depth 0
    set quoted 0
    for {set index 0} {$index < [string length $text]} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\" && $quoted} {
            append item $char [string index $text [incr index]]
            continue
        }
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {[ \{}} {
            incr depth
        } elseif {!$quoted && $char in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            if {[string trim $item] ne ""} {
                lappend items [string trim $item]
            }
            set item ""
            continue
        }
        append item $char
    }
    if {[string trim $item] ne ""} {
        lappend items [string trim $item]
    }
    return $items
}

proc toml::value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    }
    if {[regexp {^\[(.*)\]$} $text -> body]} {
        set values {}
        foreach item [items $body] {
            lappend values [value $item]
        }
        return $values
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set values [dict create]
        foreach item [items $body] {
            if {![regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$} $item -> key rest]} {
                error "inline table entry '$item' is not key = value"
            }
            dict set values $key [value $rest]
        }
        return $values
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    error "'$text' is not a TOML value this reader knows"
}

# Tables of a file as a list of {kind name values}, kind root, table or array
proc toml::read {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set stream [open $path]
    set lines [split [::read $stream] \n]
    close $stream
    set tables [list [list root "" [dict create]]]
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        set line [strip_comment $line]
        if {$pending ne ""} {
            append pending " " $line
            if {[depth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            lappend tables [list array $name [dict create]]
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            lappend tables [list table $name [dict create]]
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            if {[depth $rest] > 0} {
                set pending $line
                continue
            }
            if {[catch {value $rest} parsed]} {
                error "$path line $number: $parsed"
            }
            set last [lindex $tables end]
            lset tables end 2 [dict replace [lindex $last 2] $key $parsed]
        } else {
            error "$path line $number: not a table header or key = value: $line"
        }
    }
    if {$pending ne ""} {
        error "$path: an array or inline table is never closed"
    }
    return $tables
}

# A configuration with its included files, included tables first
proc toml::configuration {path} {
    set own [read $path]
    set root [lindex $own 0 2]
    set tables {}
    if {[dict exists $root include]} {
        foreach included [dict get $root include] {
            lappend tables {*}[lmap table [configuration $included] {linsert $table end $included}]
        }
    }
    foreach table $own {
        lappend tables [linsert $table end $path]
    }
    return $tables
}

proc toml::entries {tables kind name} {
    set found {}
    foreach table $tables {
        if {[lindex $table 0] eq $kind && [lindex $table 1] eq $name} {
            lappend found [lindex $table 2]
        }
    }
    return $found
}

proc toml::get {values key {default ""}} {
    expr {[dict exists $values $key] ? [dict get $values $key] : $default}
}

# Instances of a deck: which listed cells and which leaf schematics it reaches, and whether
# it co-simulates logic. A netlist under build/ is a generated leaf cell and is not entered.

# Logical lines of a SPICE file: continuations joined, comments and control blocks dropped
proc netlist::lines {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set logical {}
    set control 0
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.control\b} $trimmed]} {
            set control 1
            continue
        }
        if {[regexp -nocase {^\.endc\b} $trimmed]} {
            set control 0
            continue
        }
        if {$control || $trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $logical]} {
            lset logical end "[lindex $logical end] [string range $trimmed 1 end]"
        } else {
            lappend logical $trimmed
        }
    }
    return $logical
}

# Reads a file into the state: top-level instances, subcircuit bodies and leaf cells
proc netlist::read_file {path stateName} {
    upvar 1 $stateName state
    if {$path in [dict get $state files]} {
        return
    }
    dict lappend state files $path
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set leaf [string match build/* $path]
    set inside ""
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc}} {
            set included [string trim [lindex $words 1] {"'}]
            if {[string match {$*} $included] || [string match /* $included]} {
                continue
            }
            read_file $included state
        } elseif {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
            dict set state bodies $inside {}
            if {$leaf} {
                dict set state leaves $inside 1
            }
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {[string match x* $first]} {
            set cell ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    set cell [string tolower $word]
                }
            }
            if {$inside eq ""} {
                dict lappend state top $cell
            } elseif {!$leaf} {
                dict set state bodies $inside [concat [dict get $state bodies $inside] [list $cell]]
            }
        } elseif {[string match -nocase *d_cosim* $line]} {
            dict set state cosim 1
        }
    }
}

# Cells that a deck reaches, in order, with how many instances of each
proc netlist::reached {deck listed} {
    set state [dict create files {} top {} bodies {} leaves {} cosim 0]
    read_file $deck state
    set counts [dict create]
    set queue [dict get $state top]
    set visits 0
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {[incr visits] > 100000} {
            error "$deck: the subcircuits nest without end"
        }
        if {$cell in $listed || [dict exists $state leaves $cell]} {
            dict incr counts $cell
        } elseif {[dict exists $state bodies $cell]} {
            lappend queue {*}[dict get $state bodies $cell]
        }
    }
    lappend sheet::sources {*}[dict get $state files]
    return [list $counts [dict get $state cosim]]
}

# Words for the cells in the view column
proc sheet::cell_words {cell count} {
    set words {
        mdac {core cores} comparator {comparator comparators} bias {bias bias}
        phasegen {{phase generator} {phase generators}} ota {OTA OTAs} cmfb {CMFB CMFBs}
        tgate {switch switches} mdac_array {{capacitor array} {capacitor arrays}}
    }
    if {![dict exists $words $cell]} {
        return $cell
    }
    lindex [dict get $words $cell] [expr {$count > 1}]
}

proc sheet::join_words {words} {
    switch [llength $words] {
        0 {return ""}
        1 {return [lindex $words 0]}
        default {return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"}
    }
}

# Listed cells of a configuration as a dict cell -> layout path ("" when it has none)
proc sheet::library {tables} {
    set cells [dict create]
    foreach library [toml::entries $tables table library] {
        set layout [toml::get $library layout]
        foreach cell [toml::get $library cells] {
            dict set cells $cell [string map [list \{cell\} $cell] $layout]
        }
    }
    foreach entry [toml::entries $tables array cell] {
        set cell [toml::get $entry name]
        if {[dict exists $entry layout]} {
            dict set cells $cell [string map [list \{cell\} $cell] [dict get $entry layout]]
        } elseif {![dict exists $cells $cell]} {
            dict set cells $cell ""
        }
    }
    return $cells
}

# What a bench simulates, in words: model, RTL, routed, or extracted and schematic cells
proc sheet::view {tables bench} {
    switch $bench {
        model {return model}
        logic {return "RTL (Icarus)"}
        flow {return "routed (OpenROAD flow)"}
        agreement {
            return "model against transistors ([view $tables convert])"
        }
    }
    set cells [library $tables]
    set entry ""
    foreach candidate [toml::entries $tables array bench] {
        if {[toml::get $candidate name] eq $bench} {
            set entry $candidate
        }
    }
    if {$entry eq ""} {
        return "bench $bench not built"
    }
    if {[dict exists $entry command]} {
        if {![llength [toml::get $entry cell]]} {
            return "command bench"
        }
        set counts [dict create]
        foreach cell [toml::get $entry cell] {
            dict set counts $cell 1
        }
        set cosim 0
    } else {
        lassign [netlist::reached [toml::get $entry deck] [dict keys $cells]] counts cosim
    }
    set extracted {}
    set schematic {}
    dict for {cell count} $counts {
        if {[dict exists $cells $cell] && [dict get $cells $cell] ne ""} {
            lappend extracted [cell_words $cell $count]
        } else {
            lappend schematic [cell_words $cell $count]
        }
    }
    set parts {}
    if {[llength $extracted]} {
        lappend parts "extracted [join_words $extracted]"
    }
    if {[llength $schematic]} {
        lappend parts "schematic [join_words $schematic]"
    }
    if {$cosim} {
        lappend parts "RTL sequencer co-simulated"
    }
    if {![llength $parts]} {
        error "bench $bench reaches none of the project's cells"
    }
    return [join $parts ", "]
}

# Run folder contents

proc sheet::problem {text} {
    variable problems
    lappend problems $text
    puts stderr "datasheet: $text"
}

proc sheet::need_file {path} {
    if {![file isfile $path] || ![file size $path]} {
        error "$path is missing or empty"
    }
    return $path
}

proc sheet::report {folder} {
    set stream [open [need_file [file join $folder report.json]]]
    set text [read $stream]
    close $stream
    if {[catch {json::json2dict $text} report]} {
        error "[file join $folder report.json] is no JSON report: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "[file join $folder report.json] has no $key"
        }
    }
    return $report
}

# Rows of spec/table.md by their description
proc sheet::table {folder} {
    set path [need_file [file join $folder spec table.md]]
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream
    set rows [dict create]
    foreach line [lrange $lines 2 end] {
        if {![string match |* $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path: a row of [llength $cells] columns, 8 expected: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set rows $about [dict create worst $worst unit $unit where $where least $least \
            greatest $greatest status $status]
    }
    if {![dict size $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Corners that each row ran at, from spec/values.csv
proc sheet::corners_run {folder} {
    set path [need_file [file join $folder spec values.csv]]
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set corners [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: not five fields: $line"
        }
        set row [lindex $fields 0]
        if {![regexp {^[A-Za-z0-9_]+} [lindex $fields 1] corner]} {
            error "$path: no corner in '[lindex $fields 1]'"
        }
        if {![dict exists $corners $row] || $corner ni [dict get $corners $row]} {
            dict lappend corners $row $corner
        }
    }
    return $corners
}

# Rows of a numeric table that begins with a '#' line
proc sheet::numbers {path columns least} {
    need_file $path
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[string index [lindex $lines 0] 0] ne "#"} {
        error "$path does not begin with its '#' line"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            error "$path line $number: [llength $words] columns, $columns expected"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "$path line $number: $word is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < $least} {
        error "$path holds [llength $rows] rows, at least $least expected"
    }
    return $rows
}

# Formatting

proc sheet::number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {int(round($value))}]
    }
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    return [format %.3g $value]
}

proc sheet::limit {row} {
    set unit [toml::get $row unit]
    set parts {}
    if {[dict exists $row min] && [dict exists $row max]} {
        lappend parts "[number [dict get $row min]] to [number [dict get $row max]]"
    } elseif {[dict exists $row min]} {
        lappend parts "at least [number [dict get $row min]]"
    } elseif {[dict exists $row max]} {
        lappend parts "at most [number [dict get $row max]]"
    } else {
        return "printed"
    }
    return [string trim "[join $parts] $unit"]
}

# Status of a row: the report's check item, or for a stretch row the figure against its limit
proc sheet::status {row items shown} {
    set name [dict get $row name]
    if {[dict exists $items $name]} {
        set item [dict get $items $name]
        set status [dict get $item status]
        if {$status eq "pass"} {
            return met
        }
        if {[dict exists $item pending]} {
            return "pending ([dict get $item pending])"
        }
        if {$status eq "fail"} {
            return "not met ([dict get $item text])"
        }
        return "$status ([dict get $item text])"
    }
    if {![toml::get $row stretch 0]} {
        return "not in this run"
    }
    if {$shown eq "" || [dict get $shown worst] eq ""} {
        return "not measured (stretch)"
    }
    set worst [dict get $shown worst]
    set met 1
    if {[dict exists $row min] && $worst < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $worst > [dict get $row max]} {
        set met 0
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        return "printed (stretch)"
    }
    return [expr {$met ? "met (stretch)" : "not met (stretch)"}]
}

# Rows that a longer run outside CI also measures, by row name: its make target, its record
# in results/ and the samples beyond the limit. The record names only its worst sample, so
# the samples beyond the limit are typed in from that run's folder (build/sim/mc).
set sheet::longer {
    conversion_mismatch {target {make mc} record results/mc.txt beyond {26 27}}
}

# A row's line in a longer run's record, with the samples counted from its mismatch conversions:
#   row NAME, missed on the schematic: 8 LSB (at most 6) at tt vin=-0.75 sample 27; 120 values from 0 to 8, 5 outside
proc sheet::record {path name} {
    set stream [open [need_file $path]]
    set lines [split [read $stream] \n]
    close $stream
    set inputs 0
    set found {}
    foreach line $lines {
        if {[regexp {^convert \S+ vin=\S+ mismatch: } $line]} {
            incr inputs
        } elseif {[string match "row $name,*" $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] lines for row $name, 1 expected"
    }
    set line [lindex $found 0]
    if {![regexp {^row \S+, (met|missed) on the [^:]+: (\S+) (\S+) \((at most|at least) (\S+)\) at ([^;]+); (\d+) values from (\S+) to (\S+)(?:, (\d+) outside)?$} \
            $line -> status worst unit bound limit where values least greatest outside]} {
        error "$path: unparsed line: $line"
    }
    foreach number [list $worst $limit $least $greatest] {
        if {![string is double -strict $number]} {
            error "$path: $number is not a number: $line"
        }
    }
    if {!$inputs || $values % $inputs} {
        error "$path: $values values of row $name do not divide among $inputs mismatch conversions"
    }
    if {$outside eq ""} {
        set outside 0
    }
    if {($status eq "met") != ($outside == 0)} {
        error "$path: row $name is $status with $outside values outside: $line"
    }
    dict create status $status worst $worst unit $unit limit $limit where $where least $least \
        greatest $greatest samples [expr {$values / $inputs}]
}

proc sheet::count_word {count} {
    set words {one two three four five six seven eight nine ten eleven twelve}
    expr {$count >= 1 && $count <= 12 ? [lindex $words $count-1] : $count}
}

# Figure, where, range, status and run of a row, with a longer run's figures beside the sign-off
# run's where the row has one
proc sheet::longer_cells {row cells} {
    variable longer
    set name [dict get $row name]
    if {![dict exists $longer $name]} {
        return $cells
    }
    lassign $cells value where range status run
    set target [dict get $longer $name target]
    set path [dict get $longer $name record]
    set beyond [dict get $longer $name beyond]
    set record [record $path $name]
    set samples [dict get $record samples]
    set unit [dict get $record unit]
    if {![regexp {sample (\d+)$} [dict get $record where] -> worst_sample]
            || ([dict get $record status] eq "missed" && $worst_sample ni $beyond)} {
        error "$path: the worst of row $name is not among the samples beyond its limit, $beyond"
    }
    set own [expr {$status eq "met" ? "met" : "not met"}]
    if {![string is integer -strict [toml::get $row samples]]} {
        error "row $name has no sample count"
    }
    set value "$own in the [count_word [dict get $row samples]] seeds of the sign-off run ($value)"
    set worst "worst [number [dict get $record worst]] $unit"
    if {[dict get $record status] eq "missed"} {
        append value "; missed in the $samples samples of $target ($worst,\
            samples [join_words $beyond] beyond [number [dict get $record limit]] $unit)"
        set status "missed in $samples samples"
    } else {
        append value "; met in the $samples samples of $target ($worst)"
    }
    set where "$where; $target: [dict get $record where]"
    set range "$range; $target: [number [dict get $record least]] to [number [dict get $record greatest]]"
    return [list $value $where $range $status "$run; $target ($path)"]
}

proc sheet::cell {text} {
    string map {| \\|} $text
}

# Table lines for the rows of one configuration
proc sheet::rows {rows tables folder run} {
    set report [report $folder]
    set shown [table $folder]
    set corners [corners_run $folder]
    set items [dict create]
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set about [toml::get $row about $name]
        set figure [toml::get $row figure]
        set bench [lindex [split $figure .] 0]
        set entry [expr {[dict exists $shown $about] ? [dict get $shown $about] : ""}]
        set value "not measured"
        set where ""
        set range ""
        if {$entry ne "" && [dict get $entry worst] ne ""} {
            set value [string trim "[number [dict get $entry worst]] [dict get $entry unit]"]
            set where [dict get $entry where]
            set least [number [dict get $entry least]]
            set greatest [number [dict get $entry greatest]]
            if {$least ne $greatest} {
                set range "$least to $greatest"
            }
        }
        set run_at [expr {[dict exists $corners $name] ? [join [dict get $corners $name] {, }] : ""}]
        if {[catch {view $tables $bench} seen]} {
            problem "row $name: $seen"
            set seen "unknown"
        }
        set cells [list $value $where $range [status $row $items $entry] $run]
        if {[catch {longer_cells $row $cells} cells]} {
            problem "row $name: $cells"
            set cells [list $value $where $range "unknown: its longer run's record could not be read" $run]
        }
        lassign $cells value where range status row_run
        lappend lines "| [cell $about] (`$name`) | [cell [limit $row]] | [cell $value] | [cell $where] |\
            [cell $range] | [cell $run_at] | [cell $seen] | [cell $status] | [cell $row_run] |"
    }
    return $lines
}

# Plots

proc sheet::gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        error "gnuplot failed: $output"
    }
}

proc sheet::quote {text} {
    string map {\" \\\" \\ \\\\} $text
}

proc sheet::plot_linearity {source image run} {
    numbers $source 3 1000
    gnuplot [string map [list @SOURCE@ $source @IMAGE@ $image @RUN@ [quote $run]] {
        set terminal pngcairo size 800,500 font "sans,10"
        set output "@IMAGE@"
        set multiplot layout 2,1 title "DNL and INL, model at tt, @RUN@"
        set grid
        set xrange [0:1023]
        set ylabel "DNL (LSB)"
        unset key
        plot "@SOURCE@" using 1:2 with lines linecolor rgb "#1f4e9c"
        set xlabel "Code"
        set ylabel "INL (LSB)"
        plot "@SOURCE@" using 1:3 with lines linecolor rgb "#a0302a"
        unset multiplot
    }]
}

proc sheet::plot_spectrum {source image run} {
    set rows [numbers $source 2 8]
    set samples [expr {2 * ([llength $rows] - 1)}]
    gnuplot [string map [list @SOURCE@ $source @IMAGE@ $image @RUN@ [quote $run] @SAMPLES@ $samples] {
        set terminal pngcairo size 800,500 font "sans,10"
        set output "@IMAGE@"
        set title "Output spectrum, model at tt, noisy sine, @SAMPLES@ samples, @RUN@"
        set grid
        unset key
        set xlabel "Frequency (kHz)"
        set ylabel "Power (dBFS)"
        set yrange [-140:5]
        plot "@SOURCE@" using ($1 / 1e3):2 with lines linecolor rgb "#1f4e9c"
    }]
}

# The differential MDAC output over the frame that ends with valid. ngspice's wrdata writes
# time outp outn under wr_singlescale and time outp time outn without it, so both are read.
# Every line must have the width of the first.
proc sheet::plot_residue {folder image run view scratch} {
    set source [file join $folder residue.txt]
    set log [file join $folder run.log]
    need_file $source
    need_file $log
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {![regexp -line {^\s*tvalid\s*=\s*(\S+)} $text -> valid] || ![string is double -strict $valid]} {
        error "$log has no tvalid, so the frame cannot be placed"
    }

    # valid rises in period 49 of the 50-period frame, 100 ns a period
    set start [expr {$valid - 4.9e-6}]
    set stop [expr {$valid + 0.1e-6}]
    set stream [open $source]
    set output [open [file join $scratch residue_frame.txt] w]
    set number 0
    set kept 0
    set width 0
    while {[gets $stream line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {!$width && [llength $words] in {3 4}} {
            set width [llength $words]
        }
        if {[llength $words] != $width} {
            close $stream
            close $output
            error "$source line $number: [llength $words] columns, not time outp outn or time outp time outn"
        }
        if {$width == 3} {
            lassign $words time outp outn
            set other $time
        } else {
            lassign $words time outp other outn
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $stream
                close $output
                error "$source line $number: $word is not a number"
            }
        }
        if {abs($time - $other) > 1e-15} {
            close $stream
            close $output
            error "$source line $number: the two time columns differ"
        }
        if {$time >= $start && $time <= $stop} {
            puts $output [format "%.6f %.6f" [expr {($time - $start) * 1e6}] [expr {$outp - $outn}]]
            incr kept
        }
    }
    close $stream
    close $output
    if {$kept < 100} {
        error "$source holds $kept points in the frame before tvalid, at least 100 expected"
    }
    set code ""
    if {[file readable [file join $folder post.log]]} {
        set stream [open [file join $folder post.log]]
        regexp -line {^code = (\d+)} [read $stream] -> code
        close $stream
    }
    set title "Differential MDAC output over one frame, bench convert at tt, vin = +0.09 V"
    if {$code ne ""} {
        append title " (code $code)"
    }
    gnuplot [string map [list @SOURCE@ [file join $scratch residue_frame.txt] @IMAGE@ $image \
        @TITLE@ [quote $title] @VIEW@ [quote $view] @RUN@ [quote $run]] {
        set terminal pngcairo size 800,500 font "sans,10"
        set output "@IMAGE@"
        set title "@TITLE@\n@VIEW@\n@RUN@"
        set grid
        unset key
        set xlabel "Time from the frame start (us)"
        set ylabel "outp - outn (V)"
        set xrange [0:5]
        set xtics 0.5
        plot "@SOURCE@" using 1:2 with lines linecolor rgb "#1f4e9c"
    }]
}

# The layout must be the one that the run signed off, which its report keeps a hash of
proc sheet::plot_layout {gds image report} {
    need_file $gds
    if {![dict exists $report inputs $gds]} {
        error "the run's report lists no $gds among its inputs"
    }
    if {[sha2::sha256 -hex -filename $gds] ne [dict get $report inputs $gds]} {
        error "$gds has changed since the run signed it off"
    }
    set properties [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech klayout tech sky130A.lyp]
    set command [list klayout -zz -r doc/datasheet_layout.py -rd gds=$gds -rd out=$image]
    if {[file readable $properties]} {
        lappend command -rd lyp=$properties
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "klayout failed: $output"
    }
    need_file $image
}

# One plot: made, or its place in the datasheet says why not
proc sheet::figure {image name caption script} {
    variable out
    set path [file join $out $image]
    file delete $path
    if {[catch {uplevel 1 $script} message]} {
        problem "$image: $message"
        return "$caption\n\n*Not plotted, because [cell $message].*"
    }
    return "$caption\n\n!\[$name\]($image)"
}

# Main

lassign $argv run_folder run_name out
if {$run_folder eq ""} {
    set run_folder build/signoff
}
if {$run_name eq ""} {
    set run_name "sign-off run in $run_folder"
}
if {$out eq ""} {
    set out doc
}
set sheet::out $out
file mkdir $out
set scratch [file join build datasheet]
file mkdir $scratch

set converter_config signoff/areflip.toml
set converter [toml::configuration $converter_config]
set core [toml::configuration signoff/mdac.toml]
set converter_folder [file join $run_folder areflip]
set core_folder [file join $run_folder mdac]

# rows of the included limits first, then the project's own, then the drawn core's
set specification {}
set own {}
foreach table $converter {
    if {[lindex $table 0] eq "array" && [lindex $table 1] eq "spec"} {
        if {[lindex $table 3] eq $converter_config} {
            lappend own [lindex $table 2]
        } else {
            lappend specification [lindex $table 2]
        }
    }
}
set core_rows [toml::entries $core array spec]

set lines {}
set verdicts {}
foreach {label folder} [list converter $converter_folder "drawn core" $core_folder] {
    if {[catch {dict get [sheet::report $folder] verdict} verdict]} {
        sheet::problem $verdict
        set verdict unknown
    }
    lappend verdicts "SIGNOFF $verdict for the $label"
}
foreach {rows tables folder} [list $specification $converter $converter_folder $own $converter $converter_folder \
        $core_rows $core $core_folder] {
    if {[catch {sheet::rows $rows $tables $folder $run_name} table]} {
        sheet::problem $table
        set table [list "| Rows of $folder could not be read: [sheet::cell $table] |||||||||"]
    }
    lappend lines $table
}
lassign $lines specification_lines own_lines core_lines

# Views are read from the testbenches in the tree, so each must be the one that the run hashed
set changed {}
foreach folder [list $converter_folder $core_folder] {
    if {[catch {dict get [sheet::report $folder] inputs} inputs]} {
        continue
    }
    foreach path [lsort -unique $sheet::sources] {
        if {[dict exists $inputs $path] && [file isfile $path]
            && [sha2::sha256 -hex -filename $path] ne [dict get $inputs $path] && $path ni $changed} {
            lappend changed $path
        }
    }
}
if {[llength $changed]} {
    sheet::problem "the views were read from testbenches that changed since the run: [join $changed {, }]"
}

# corners
set corner_lines {}
foreach corner [toml::entries $converter array corner] {
    set passives [expr {[dict exists $corner res] ? "[dict get $corner res] R, [dict get $corner cap] C" : "typical"}]
    lappend corner_lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V |\
        [dict get $corner temp] C | $passives |"
}

# open items of the project that are not rows
set open_lines {}
if {[file readable signoff/pending]} {
    set stream [open signoff/pending]
    foreach line [split [read $stream] \n] {
        if {[regexp {^([A-Za-z0-9_]+)\s+(.*)$} $line -> key reason]} {
            lappend open_lines "| $key | [sheet::cell $reason] |"
        }
    }
    close $stream
}

# plots
if {[catch {sheet::view $converter convert} convert_view]} {
    sheet::problem "bench convert: $convert_view"
    set convert_view "view unknown"
}
set mdac_layout [dict get [sheet::library $converter] mdac]
set model_folder [file join $converter_folder spec model tt]
set linearity_figure [sheet::figure datasheet_linearity.png "DNL and INL" \
    "DNL and INL against code from the histogram of the model's ramp at tt, the conversion behind the INL and DNL rows, $run_name." {
    sheet::plot_linearity [file join $model_folder linearity.txt] [file join $out datasheet_linearity.png] $run_name
}]
set spectrum_figure [sheet::figure datasheet_spectrum.png "Output spectrum" \
    "Output spectrum of the model's coherent sine with noise at tt, no window, the conversion behind the SNDR row, $run_name." {
    sheet::plot_spectrum [file join $model_folder spectrum.txt] [file join $out datasheet_spectrum.png] $run_name
}]
set residue_figure [sheet::figure datasheet_residue.png "Residue over a frame" \
    "Differential MDAC output over the frame that converts +0.09 V, bench convert at tt ($convert_view), $run_name. The hold starts at 3.0 us and each bit cycle takes 0.2 us." {
    sheet::plot_residue [file join $converter_folder spec convert tt_vin_0.09] [file join $out datasheet_residue.png] \
        $run_name $convert_view $scratch
}]
set layout_figure [sheet::figure datasheet_layout.png "MDAC core layout" \
    "The drawn MDAC core as built from its layout scripts ($mdac_layout), drawn layers only." {
    sheet::plot_layout $mdac_layout [file join $out datasheet_layout.png] [sheet::report $core_folder]
}]

# drawn core checks
set core_checks ""
if {![catch {sheet::report $core_folder} core_report]} {
    set checks {}
    foreach check {drc lvs pex} {
        if {[dict exists $core_report checks $check items]} {
            foreach item [dict get $core_report checks $check items] {
                lappend checks "[string toupper $check] [dict get $item status] ([dict get $item text])"
            }
        }
    }
    set core_checks [join $checks ", "]
}

set incomplete ""
if {[llength $sheet::problems]} {
    set incomplete "\nThis datasheet is incomplete, because of the following problems.\n\n"
    foreach text $sheet::problems {
        append incomplete "- [string map {* \\* _ \\_} $text]\n"
    }
}

set header {| Row | Limit | Figure | Where | Range | Corners | View | Status | Run |
|---|---|---|---|---|---|---|---|---|}

set text [string map [list \
    @RUN@ $run_name @FOLDER@ $run_folder @VERDICTS@ [sheet::join_words $verdicts] \
    @SPECIFICATION@ [join [list $header {*}$specification_lines] \n] \
    @OWN@ [join [list $header {*}$own_lines] \n] \
    @CORE@ [join [list $header {*}$core_lines] \n] \
    @CORNERS@ [join $corner_lines \n] @OPEN@ [join $open_lines \n] \
    @CORECHECKS@ $core_checks \
    @LINEARITY@ $linearity_figure @SPECTRUM@ $spectrum_figure @RESIDUE@ $residue_figure \
    @LAYOUT@ $layout_figure @INCOMPLETE@ $incomplete] {Generated by doc/datasheet.tcl from @RUN@ (run folder @FOLDER@).

# Areflip datasheet
@INCOMPLETE@
Areflip is a 10-bit cyclic ADC for one column of a CMOS image sensor, on SKY130 (sky130A, 1.8 V devices). It converts a differential input of ±0.8 V (1 LSB = 1.5625 mV) at 200 kS/s from a 10 MHz clock, on 1.7 to 1.9 V from -20 to 85 C. One fully differential OTA is reused for every bit.

A frame is 50 clock periods. For 30 periods capacitor pair A (C1, C2) tracks the input, and the sample is taken when its summing-side switches open. In the hold period both capacitors sit in feedback, the OTA output equals the input and the comparators give the first digit. Nine bit cycles of two amplify phases follow, and the last period publishes the code with valid.

The linearity of a plain flip-around stage rests on the feedback and sampling capacitors matching to about 0.1 %. We avoid that by capacitor error averaging. Each bit cycle amplifies the held charge twice. In phase a1 C1 is the feedback capacitor and C2 goes to the DAC level, in phase a2 the two are exchanged, and the summing node is never reset in between. The other pair samples the a1 residue on C3 and the a2 residue on C4, and their shared charge is the average of the two residues. With C2 = C1 (1 + d) the average is 2V - D Vref with a gain error of d²/2, about 0.001 % for a 0.5 % mismatch, and the mismatch of the sampling pair enters only through products of both errors. In the next cycle the pairs swap roles.

Two dynamic comparators at ±Vref/4 give a 1.5-bit digit D of -1, 0 or +1 in every cycle, which tolerates ±200 mV of comparator and settling error. The sequencer sums the ten digits as R = 2R + D and publishes (R >> 1) + 512. The ideal code of an input V is floor(V / LSB + 1/4) + 512, clipped to 0 to 1023. For example +0.09 V gives 569 and +0.62 V gives 909.

## Ports

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V), 0 V |
| vinp, vinn | input | vcm ± 0.4 V differential input, 1 kOhm source in the testbenches |
| vrefp, vrefn | input | vcm ± 0.4 V (Vref = 0.8 V differential), at least 50 Ohm source |
| vcm | input | vdd / 2 |
| vqp, vqn | input | vcm ± 0.1 V, comparator thresholds at ±Vref/4 |
| ibias | input | 10 uA into the bias cell |
| clk | input | 10 MHz, 0.2 ns edges |
| rst_n | input | asynchronous reset of the sequencer, active low |
| code[9:0], valid | output | code of the last frame, valid for one period |

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
@CORNERS@

## Figures

Every figure comes from @RUN@, with the verdicts @VERDICTS@; a row whose Run column also names a longer run gives that run's figures beside them. A figure is the worst over the corners and samples that the row runs, the Where column gives the run that set it and the Range column the spread over all runs. The View column says what each bench simulated, read from its testbench and the sign-off configuration. An extracted cell is its drawn layout with the wiring capacitance that Magic extracts, and a schematic cell is its xschem netlist. Model rows come from the real-number model, and the logic rows from RTL or the routed sequencer. Noise is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis. A row's description is the specification's own wording, so where it says schematic and the View column says extracted, the figure comes from the extracted core.

### Rows of the specification

@SPECIFICATION@

### The project's own rows

@OWN@

### The drawn MDAC core alone

@CORE@

The drawn core's own checks in the same run: @CORECHECKS@.

## Open items

Rows not met and parts not built yet are listed here as the project's pending list names them. Each row above that is not met is shown with its figure as well.

| Item | Reason |
|---|---|
@OPEN@

## Plots

### Linearity

@LINEARITY@

### Spectrum

@SPECTRUM@

### Residue

@RESIDUE@

### Layout

@LAYOUT@
}]

set stream [open [file join $out datasheet.md] w]
puts $stream [string trimright $text]
close $stream
puts "datasheet: wrote [file join $out datasheet.md] from $run_folder"

if {[llength $sheet::problems]} {
    puts stderr "datasheet: [llength $sheet::problems] [expr {[llength $sheet::problems] == 1 ? "problem" : "problems"}], the datasheet is incomplete"
    exit 1
}
