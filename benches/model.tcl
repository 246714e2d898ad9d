# Model rows: block runs on the extracted core at the corner, then the histogram test in Icarus
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] linearity.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/areflip_sequencer.sv model/areflip_model.sv benches/model_tb.sv}

    # C2 and C4 made 0.5 % larger than C1 and C3
    variable mismatch 0.005

    # 33 conversions a code over 1026 LSB, from 1.5 LSB below code 1 to 1.5 LSB above code 1022
    variable ramp {+ramp=33792 +from=-0.8016 +to=0.8016}

    # 67 cycles in 4096 conversions (3.27 kHz at 200 kS/s), 0.2 dB below full scale
    variable sine_frames 4096
    variable sine_cycles 67
    variable sine {+sine=4096 +cycles=67 +amplitude=0.78 +noise=1 +seed=1}
}

proc model::compile {dir} {
    variable root
    variable sources
    set binary [file join $dir model_tb.vvp]
    exec iverilog -g2012 -o $binary {*}[lmap path $sources {file join $root $path}] 2>@1
    return $binary
}

# One model run; vvp exits non-zero on $fatal
proc model::run {binary parameters name arguments} {
    set path [file join [file dirname $binary] $name.txt]
    file delete $path
    if {[catch {exec vvp -n $binary +params=$parameters +out=$path {*}$arguments 2>@1} output]} {
        error "model run $name failed: $output"
    }
    if {![file exists $path]} {
        error "model run $name wrote no $path"
    }
    return $path
}

proc model::figures {dir} {
    variable mismatch
    variable ramp
    variable sine
    variable sine_cycles

    set parameters [model_blocks::parameters $dir]
    set binary [compile $dir]

    set averaged [linearity::histogram [linearity::read_codes \
        [run $binary $parameters ramp [concat $ramp +mismatch=$mismatch +averaging=1]]]]
    set plain [linearity::histogram [linearity::read_codes \
        [run $binary $parameters ramp_no_averaging [concat $ramp +mismatch=$mismatch +averaging=0]]]]
    set spectrum [linearity::spectrum [linearity::read_codes \
        [run $binary $parameters sine [concat $sine +mismatch=$mismatch]]] $sine_cycles]

    linearity::write_linearity [file join $dir linearity.txt] $averaged
    linearity::write_linearity [file join $dir linearity_no_averaging.txt] $plain
    linearity::write_spectrum [file join $dir spectrum.txt] $spectrum 200e3

    dict set figures inl_lsb [dict get $averaged inl_lsb]
    dict set figures dnl_lsb [dict get $averaged dnl_lsb]
    dict set figures hits_min [dict get $averaged hits_min]
    dict set figures missing_codes [llength [dict get $averaged missing]]
    dict set figures inl_no_averaging_lsb [dict get $plain inl_lsb]
    dict set figures dnl_no_averaging_lsb [dict get $plain dnl_lsb]
    dict set figures sndr_db [dict get $spectrum sndr_db]
    dict set figures sfdr_db [dict get $spectrum sfdr_db]
    dict set figures enob [dict get $spectrum enob]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    dict for {name value} [model::figures $env(SIGNOFF_DIR)] {
        measure::report $name $value
    }
}
