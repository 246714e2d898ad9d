# Code-density and spectrum figures of a converted ramp or sine, 10-bit codes

namespace eval linearity {
    variable levels 1024
    variable least_hits 32
}

# Codes of a file of "input code" lines, skipping blank lines and '#' comments
proc linearity::read_codes {path} {
    variable levels
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set stream [open $path]
    set found {}
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]} {
            close $stream
            error "$path line $number: not an input and a code: $line"
        }
        set code [lindex $words 1]
        if {![string is integer -strict $code] || $code < 0 || $code >= $levels} {
            close $stream
            error "$path line $number: $code is not a code from 0 to [expr {$levels - 1}]"
        }
        lappend found [expr {int($code)}]
    }
    close $stream
    if {![llength $found]} {
        error "$path holds no codes"
    }
    return $found
}

# The entry of largest magnitude and its place, first one on a tie
proc linearity::largest {numbers} {
    if {![llength $numbers]} {
        error "no values to choose from"
    }
    set worst 0.0
    set place 0
    set index 0
    foreach number $numbers {
        if {abs($number) > abs($worst)} {
            set worst $number
            set place $index
        }
        incr index
    }
    return [list $worst $place]
}

# Histogram test of a uniform ramp that overdrives both ends. Codes 0 and 1023 are the
# overrange bins and are dropped. INL is positive where a code comes early, that is where
# its lower edge sits below the end-point line through the lower edges of codes 1 and 1022,
# so it reads as how far the output code runs ahead of the ideal one.
proc linearity::histogram {codes} {
    variable levels
    variable least_hits
    set top [expr {$levels - 2}]
    for {set code 0} {$code <= $top + 1} {incr code} {
        set hits($code) 0
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top + 1} {
            error "$code is not a code from 0 to [expr {$top + 1}]"
        }
        incr hits($code)
    }

    # mean over the codes inside the range
    set total 0
    for {set code 1} {$code <= $top} {incr code} {
        incr total $hits($code)
    }
    set mean [expr {double($total) / $top}]
    if {$mean < $least_hits} {
        error [format "ramp too short: %.1f hits a code on average, at least %d needed" $mean $least_hits]
    }

    set dnl {}
    set missing {}
    set fewest $hits(1)
    for {set code 1} {$code <= $top} {incr code} {
        lappend dnl [expr {$hits($code) / $mean - 1.0}]
        if {$hits($code) == 0} {
            lappend missing $code
        }
        if {$hits($code) < $fewest} {
            set fewest $hits($code)
        }
    }

    # lower edges from the running sum, then the end-point line
    set edges {}
    set sum 0.0
    foreach value $dnl {
        lappend edges $sum
        set sum [expr {$sum + $value}]
    }
    set last [lindex $edges end]
    set span [expr {$top - 1}]
    set inl {}
    set index 0
    foreach edge $edges {
        lappend inl [expr {$last * $index / $span - $edge}]
        incr index
    }

    lassign [largest $dnl] dnl_worst dnl_place
    lassign [largest $inl] inl_worst inl_place
    return [dict create dnl $dnl inl $inl \
        dnl_lsb [expr {abs($dnl_worst)}] dnl_code [expr {$dnl_place + 1}] \
        inl_lsb [expr {abs($inl_worst)}] inl_code [expr {$inl_place + 1}] \
        hits_mean $mean hits_min $fewest missing $missing]
}

# Radix-2 FFT of the real and imaginary parts, returned as a pair of lists
proc linearity::fft {real imaginary} {
    set size [llength $real]
    set bits 0
    while {(1 << $bits) < $size} {
        incr bits
    }

    # bit-reversed order
    set re [lrepeat $size 0.0]
    set im [lrepeat $size 0.0]
    for {set index 0} {$index < $size} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [lindex $real $index]
        lset im $reversed [lindex $imaginary $index]
    }

    set pi [expr {acos(-1.0)}]
    for {set length 2} {$length <= $size} {incr length $length} {
        set half [expr {$length / 2}]
        set step [expr {-2.0 * $pi / $length}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set wr [expr {cos($step * $offset)}]
            set wi [expr {sin($step * $offset)}]
            for {set first $offset} {$first < $size} {incr first $length} {
                set second [expr {$first + $half}]
                set ar [lindex $re $first]
                set ai [lindex $im $first]
                set br [lindex $re $second]
                set bi [lindex $im $second]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                lset re $first [expr {$ar + $tr}]
                lset im $first [expr {$ai + $ti}]
                lset re $second [expr {$ar - $tr}]
                lset im $second [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

proc linearity::gcd {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Spectrum of a coherently sampled sine, no window. Powers are single-sided and relative
# to a full-scale sine of +-512 codes about mid-scale.
proc linearity::spectrum {codes cycles} {
    variable levels
    set size [llength $codes]
    if {$size < 16 || ($size & ($size - 1))} {
        error "$size samples: a power of two of at least 16 is needed"
    }
    if {![string is integer -strict $cycles] || $cycles < 1 || $cycles >= $size / 2
        || [gcd $cycles $size] != 1} {
        error "$cycles cycles in $size samples: the signal bin must be below [expr {$size / 2}] and prime to it"
    }
    set middle [expr {$levels / 2}]
    set real {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= $levels} {
            error "$code is not a code from 0 to [expr {$levels - 1}]"
        }
        lappend real [expr {double($code - $middle)}]
    }
    lassign [fft $real [lrepeat $size 0.0]] re im

    set full [expr {$middle * $middle / 2.0}]
    set half [expr {$size / 2}]
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set magnitude [expr {([lindex $re $bin] ** 2 + [lindex $im $bin] ** 2) / double($size) / $size}]
        if {$bin != 0 && $bin != $half} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        lappend powers $magnitude
    }

    set signal [lindex $powers $cycles]
    set rest 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $cycles} {
            continue
        }
        set power [lindex $powers $bin]
        set rest [expr {$rest + $power}]
        if {$power > $spur} {
            set spur $power
        }
    }
    if {$signal <= 0.0} {
        error "no signal in bin $cycles"
    }
    if {$rest <= 0.0} {
        error "no noise or distortion at all: the codes cannot come from a quantizer"
    }

    # floor for bins with no power at all, far below any 10-bit figure
    set floor [expr {$full * 1e-30}]
    set dbfs {}
    foreach power $powers {
        lappend dbfs [expr {10.0 * log10(max($power, $floor) / $full)}]
    }
    set sndr [expr {10.0 * log10($signal / $rest)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($signal / max($spur, $floor))}] \
        enob [expr {($sndr - 1.76) / 6.02}] signal_dbfs [lindex $dbfs $cycles] \
        cycles $cycles samples $size power_dbfs $dbfs]
}

proc linearity::write_linearity {path result} {
    foreach key {dnl inl} {
        if {![dict exists $result $key] || ![llength [dict get $result $key]]} {
            error "no $key to write"
        }
    }
    set stream [open $path w]
    puts $stream "# code dnl_lsb inl_lsb, written by linearity::write_linearity (benches/linearity.tcl)"
    set code 1
    foreach dnl [dict get $result dnl] inl [dict get $result inl] {
        puts $stream [format "%d %.6f %.6f" $code $dnl $inl]
        incr code
    }
    close $stream
}

proc linearity::write_spectrum {path result rate} {
    if {![dict exists $result power_dbfs] || [llength [dict get $result power_dbfs]] < 2} {
        error "no spectrum to write"
    }
    if {![string is double -strict $rate] || $rate <= 0} {
        error "$rate is not a sample rate"
    }
    set powers [dict get $result power_dbfs]
    set size [expr {2 * ([llength $powers] - 1)}]
    set stream [open $path w]
    puts $stream "# frequency_hz power_dbfs, $size samples at $rate Hz, written by linearity::write_spectrum (benches/linearity.tcl)"
    set bin 0
    foreach power $powers {
        puts $stream [format "%.6g %.4f" [expr {$bin * double($rate) / $size}] $power]
        incr bin
    }
    close $stream
}
