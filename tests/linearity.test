package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches linearity.tcl]
set cases [file join [file dirname [info script]] cases]

# Ramp through a quantizer given by its 1023 code edges (edge k is the input, in LSB, where
# code k begins), from 8 LSB below the first edge to 8 LSB above the last
proc ramp {edges hits} {
    set step [expr {1.0 / $hits}]
    set start [expr {[lindex $edges 0] - 8.0}]
    set stop [expr {[lindex $edges end] + 8.0}]
    set count [expr {int(($stop - $start) / $step)}]
    set code 0
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set input [expr {$start + ($index + 0.5) * $step}]
        while {$code < 1023 && [lindex $edges $code] <= $input} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

proc ideal_edges {} {
    set edges {}
    for {set code 1} {$code <= 1023} {incr code} {
        lappend edges [expr {double($code)}]
    }
    return $edges
}

# Edges with some codes given their own widths, the 60 codes after each taking up the difference
proc edges_with {widths} {
    set edges [ideal_edges]
    foreach {code width} $widths {
        set spread [expr {(1.0 - $width) / 60.0}]
        set edge [expr {$code + $width}]
        for {set next [expr {$code + 1}]} {$next <= $code + 60} {incr next} {
            lset edges [expr {$next - 1}] $edge
            set edge [expr {$edge + 1.0 + $spread}]
        }
    }
    return $edges
}

# Bowed transfer: the output runs ahead of the input by peak * 4 t (1 - t), t = input / 1024
proc bowed_edges {peak} {
    set edges {}
    for {set code 1} {$code <= 1023} {incr code} {
        set edge [expr {double($code)}]
        for {set pass 0} {$pass < 20} {incr pass} {
            set t [expr {$edge / 1024.0}]
            set edge [expr {$code - $peak * 4.0 * $t * (1.0 - $t)}]
        }
        lappend edges $edge
    }
    return $edges
}

proc largest_magnitude {numbers} {
    set worst 0.0
    foreach number $numbers {
        set worst [expr {max($worst, abs($number))}]
    }
    return $worst
}

# Coherent sine of amplitude in LSB about code 512, rounded, with seeded Gaussian noise of sigma LSB
# and a third harmonic of the given amplitude
proc sine {size cycles amplitude {sigma 0.0} {harmonic 0.0}} {
    set pi [expr {acos(-1.0)}]
    expr {srand(11)}
    set codes {}
    for {set index 0} {$index < $size} {incr index} {
        set phase [expr {2.0 * $pi * $cycles * $index / $size + 0.3}]
        set value [expr {$amplitude * sin($phase) + $harmonic * sin(3.0 * $phase)}]
        if {$sigma > 0.0} {
            set value [expr {$value + $sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        }
        lappend codes [expr {min(1023, max(0, int(round($value)) + 512))}]
    }
    return $codes
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# Code files

test read-codes {codes come back in order, comments skipped} -body {
    linearity::read_codes [file join $cases linearity_codes.txt]
} -result {0 512 1023}

test read-missing {a missing file fails} -body {
    linearity::read_codes [file join $cases linearity_nothere.txt]
} -returnCodes error -match glob -result {*no such file}

test read-empty {a file with no codes fails} -body {
    linearity::read_codes [file join $cases linearity_empty.txt]
} -returnCodes error -match glob -result {*holds no codes}

test read-garbled {a line of three words fails with its place} -body {
    linearity::read_codes [file join $cases linearity_garbled.txt]
} -returnCodes error -match glob -result {*line 3: not an input and a code*}

test read-range {a code past 1023 fails} -body {
    linearity::read_codes [file join $cases linearity_out_of_range.txt]
} -returnCodes error -match glob -result {*line 2: 1024 is not a code*}

test read-fraction {a code that is no integer fails} -body {
    linearity::read_codes [file join $cases linearity_fraction.txt]
} -returnCodes error -match glob -result {*line 2: 511.5 is not a code*}

# Histogram

test histogram-ideal {an ideal quantizer reads within 0.05 LSB, no code missing} -body {
    set result [linearity::histogram [ramp [ideal_edges] 40]]
    list [expr {[dict get $result dnl_lsb] < 0.05}] [expr {[dict get $result inl_lsb] < 0.05}] \
        [llength [dict get $result dnl]] [llength [dict get $result inl]] \
        [dict get $result missing] [expr {[dict get $result hits_min] >= 39}]
} -result {1 1 1022 1022 {} 1}

test histogram-wide {code 500 twice as wide and code 501 missing} -body {
    set edges [ideal_edges]
    lset edges 500 502.0
    set result [linearity::histogram [ramp $edges 40]]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [near [lindex $dnl 499] 1.0 0.03] [near [lindex $dnl 500] -1.0 0.03] \
        [near [lindex $inl 500] -1.0 0.03] [near [lindex $inl 499] 0.0 0.03] [near [lindex $inl 501] 0.0 0.03] \
        [near [dict get $result dnl_lsb] 1.0 0.03] [dict get $result missing] [dict get $result hits_min]
} -result {1 1 1 1 1 1 501 0}

test histogram-bow-early {a bow whose middle codes come early peaks at +2 LSB mid-scale} -body {
    set result [linearity::histogram [ramp [bowed_edges 2.0] 40]]
    set inl [dict get $result inl]
    list [near [dict get $result inl_lsb] 2.0 0.05] [near [lindex $inl 511] 2.0 0.05] \
        [near [lindex $inl 0] 0.0 1e-9] [near [lindex $inl end] 0.0 1e-9]
} -result {1 1 1 1}

test histogram-bow-late {the opposite bow gives a negative peak} -body {
    set result [linearity::histogram [ramp [bowed_edges -1.5] 40]]
    list [near [dict get $result inl_lsb] 1.5 0.05] [near [lindex [dict get $result inl] 511] -1.5 0.05]
} -result {1 1}

test histogram-dnl-order {a large negative DNL wins before and after a smaller positive} -body {
    set first [linearity::histogram [ramp [edges_with {200 0.4 700 1.3}] 100]]
    set second [linearity::histogram [ramp [edges_with {200 1.3 700 0.4}] 100]]
    list [near [dict get $first dnl_lsb] 0.6 0.02] [dict get $first dnl_code] \
        [near [dict get $second dnl_lsb] 0.6 0.02] [dict get $second dnl_code] \
        [near [lindex [dict get $first dnl] 199] -0.6 0.02] [near [lindex [dict get $second dnl] 199] 0.3 0.02]
} -result {1 200 1 700 1 1}

test histogram-inl-order {a large negative INL wins before and after a smaller positive} -body {
    set first [linearity::histogram [ramp [edges_with {200 1.6 700 0.7}] 100]]
    set second [linearity::histogram [ramp [edges_with {200 0.7 700 1.6}] 100]]
    list [near [dict get $first inl_lsb] 0.6 0.02] [dict get $first inl_code] \
        [near [dict get $second inl_lsb] 0.6 0.02] [dict get $second inl_code] \
        [near [lindex [dict get $first inl] 200] -0.6 0.02] [near [lindex [dict get $first inl] 700] 0.3 0.02]
} -result {1 201 1 701 1 1}

test largest-both-orders {the entry of largest magnitude and its place} -body {
    list [linearity::largest {0.3 -0.8 0.5}] [linearity::largest {-0.8 0.3}] [linearity::largest {0.3 -0.2 0.1}]
} -result {{-0.8 1} {-0.8 0} {0.3 0}}

test histogram-short {a ramp of 20 hits a code fails} -body {
    linearity::histogram [ramp [ideal_edges] 20]
} -returnCodes error -match glob -result {ramp too short: 20.0 hits a code on average*}

test histogram-bad-code {a code outside the range fails} -body {
    linearity::histogram {1 2 1024}
} -returnCodes error -match glob -result {1024 is not a code*}

# Spectrum

test spectrum-ideal {an ideal quantized full-scale sine gives about 62 dB} -body {
    set result [linearity::spectrum [sine 4096 67 511.0] 67]
    list [expr {[dict get $result sndr_db] >= 61.5 && [dict get $result sndr_db] <= 62.5}] \
        [near [dict get $result enob] 10.0 0.1] [llength [dict get $result power_dbfs]] \
        [near [lindex [dict get $result power_dbfs] 67] [expr {20.0 * log10(511.0 / 512.0)}] 0.01]
} -result {1 1 2049 1}

test spectrum-noise {white noise of 1 LSB rms gives the computed SNDR} -body {
    set result [linearity::spectrum [sine 4096 67 511.0 1.0] 67]
    set expected [expr {10.0 * log10(511.0 ** 2 / 2.0 / (1.0 + 1.0 / 12.0))}]
    list [near [dict get $result sndr_db] $expected 0.5] [format %.1f $expected]
} -result {1 50.8}

test spectrum-half-scale {a half-scale sine sits 6 dB below full scale} -body {
    set result [linearity::spectrum [sine 4096 67 256.0] 67]
    near [dict get $result signal_dbfs] -6.02 0.01
} -result 1

test spectrum-harmonic {a third harmonic of 4 LSB sets the SFDR and lands in its bin} -body {
    set result [linearity::spectrum [sine 4096 67 507.0 0.0 4.0] 67]
    set powers [dict get $result power_dbfs]
    list [near [dict get $result sfdr_db] [expr {20.0 * log10(507.0 / 4.0)}] 0.3] \
        [near [lindex $powers 201] [expr {20.0 * log10(4.0 / 512.0)}] 0.3]
} -result {1 1}

test spectrum-length {a record that is no power of two fails} -body {
    linearity::spectrum [lrange [sine 4096 67 500.0] 0 3999] 67
} -returnCodes error -match glob -result {4000 samples: a power of two*}

test spectrum-even-cycles {an even number of cycles fails} -body {
    linearity::spectrum [sine 4096 64 500.0] 64
} -returnCodes error -match glob -result {64 cycles in 4096 samples*}

test spectrum-cycles-past-nyquist {a signal bin past N/2 fails} -body {
    linearity::spectrum [sine 64 3 500.0] 33
} -returnCodes error -match glob -result {33 cycles in 64 samples*}

# Plot tables

test write-linearity {one line a code under a comment line} -body {
    set path [makeFile {} linearity_written.txt]
    linearity::write_linearity $path [dict create dnl {0.1 -0.2} inl {0.0 0.1}]
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    list [string index [lindex $lines 0] 0] [lrange $lines 1 end]
} -result {{#} {{1 0.100000 0.000000} {2 -0.200000 0.100000}}}

test write-spectrum {bins become frequencies at the sample rate} -body {
    set path [makeFile {} spectrum_written.txt]
    linearity::write_spectrum $path [dict create power_dbfs {-90 -0.5 -80}] 200e3
    set stream [open $path]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    list [string index [lindex $lines 0] 0] [lrange $lines 1 end]
} -result {{#} {{0 -90.0000} {50000 -0.5000} {100000 -80.0000}}}

test write-empty {a result with nothing to plot fails} -body {
    linearity::write_linearity [makeFile {} linearity_empty_written.txt] [dict create dnl {}]
} -returnCodes error -result {no dnl to write}

cleanupTests
