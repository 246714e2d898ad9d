# Coupling from each summing node to its output, read from the extracted MDAC core
source [file join [file dirname [info script]] measure.tcl]

namespace eval coupling {}

# Capacitors of an extracted netlist as a dict {net net} -> farads, both orders summed into one key
proc coupling::capacitors {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create]
    set number 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr number
        if {![regexp -nocase {^\s*c\S*\s} $line]} {
            continue
        }
        if {![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            error "$path line $number: a capacitor that is not 'name net net value': $line"
        }
        set farads [value $value]
        set key [lsort [list [string tolower $first] [string tolower $second]]]
        dict set found $key [expr {[dict exists $found $key] ? [dict get $found $key] + $farads : $farads}]
    }
    if {![dict size $found]} {
        error "$path holds no capacitors"
    }
    return $found
}

# A SPICE number with an optional scale suffix, in farads
proc coupling::value {word} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+?)(f|p|n|u|a)?f?$} $word -> mantissa suffix]
        && [string is double -strict $mantissa]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$mantissa * $scale}]
    }
    error "$word is not a capacitance"
}

# Whether a net of the flat netlist is the named net of the core or one of its instances
proc coupling::is {net name} {
    expr {$net eq $name || [string match *_$name $net] || [string match */$name $net]}
}

# Sum of the capacitors between any net of one group and any net of the other
proc coupling::between {capacitors group other} {
    set total 0.0
    set seen 0
    dict for {key farads} $capacitors {
        lassign $key first second
        foreach {a b} [list $first $second $second $first] {
            set in_group [expr {[lsearch -exact -inline [lmap name $group {is $a $name}] 1] ne ""}]
            set in_other [expr {[lsearch -exact -inline [lmap name $other {is $b $name}] 1] ne ""}]
            if {$in_group && $in_other} {
                set total [expr {$total + $farads}]
                break
            }
        }
    }
    return $total
}

# Worst coupling, in fF, of each side. While a pair amplifies, its top plates are the summing node
# and the other pair's bottom plates sit on the output, so they count as output too.
proc coupling::figures {capacitors} {
    set nets [lsort -unique [concat {*}[dict keys $capacitors]]]
    foreach name {sump sumn outp outn} {
        if {![llength [lmap net $nets {expr {[is $net $name] ? $net : [continue]}}]]} {
            error "the netlist has no net $name"
        }
    }
    set worst 0.0
    foreach side {p n} {
        set output [list out$side drv$side]
        dict set figures direct_${side}_ff [expr {1e15 * [between $capacitors [list sum$side] $output]}]
        foreach {pair own other} {a {1 2} {3 4} b {3 4} {1 2}} {
            set summing [concat [list sum$side] [lmap index $own {string cat top $index _$side}]]
            set loaded [concat $output [lmap index $other {string cat bot $index _$side}]]
            set farads [between $capacitors $summing $loaded]
            dict set figures pair_${pair}_${side}_ff [expr {1e15 * $farads}]
            set worst [expr {max($worst, 1e15 * $farads)}]
        }
    }
    dict set figures coupling_ff $worst
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    dict for {name value} [coupling::figures [coupling::capacitors $env(SIGNOFF_NETLIST)]] {
        measure::report $name $value
    }
}
