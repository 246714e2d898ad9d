# Figures from ngspice results, shared by the benches' post scripts

namespace eval measure {
    namespace export *
}

# "name = number" lines of an ngspice log, as a dict; a name printed twice keeps its last value
proc measure::values {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# Whether a word is a finite number
proc measure::finite {word} {
    expr {[string is double -strict $word] && ![string match -nocase *nan* $word] && ![string match -nocase *inf* $word]}
}

# One value that must be a finite number
proc measure::need {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    set value [dict get $values $name]
    if {![finite $value]} {
        error "$name is not a finite number: $value"
    }
    return [expr {double($value)}]
}

# Columns of a wrdata file, as a list of lists of numbers
proc measure::table {path {columns 0}} {
    set stream [open $path]
    set rows {}
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set row {}
        foreach word $line {
            if {![finite $word]} {
                close $stream
                error "$path line $number: $word is not a number"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns && [llength $row] != $columns} {
            close $stream
            error "$path line $number: [llength $row] columns, $columns expected"
        }
        lappend rows $row
    }
    close $stream
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# The entry with the largest magnitude
proc measure::worst_abs {numbers} {
    if {![llength $numbers]} {
        error "no values to choose from"
    }
    set worst [lindex $numbers 0]
    foreach number $numbers {
        if {abs($number) > abs($worst)} {
            set worst $number
        }
    }
    return $worst
}

# Figures in the form that ngspice prints and signoff reads
proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}
