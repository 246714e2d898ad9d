package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches agreement.tcl]
set cases [file join [file dirname [info script]] cases]
set folder [file normalize [file join [file dirname [info script]] .. build tests model]]
file mkdir $folder
set binary [model::compile $folder]

proc code_of {parameters vin} {
    set path [model::run $::binary $parameters dc_$vin [list +dc=$vin]]
    lindex [linearity::read_codes $path] 0
}

# ideal parameters with the coupling from the summing island to the output set, either as a
# capacitor of its own or lumped into the island's capacitance
proc coupled {name farads lumped} {
    set stream [open [file join $::cases model_ideal.txt]]
    set text [read $stream]
    close $stream
    if {$lumped} {
        set text [string map [list "cp_a 0" "cp_a $farads" "cp_b 0" "cp_b $farads"] $text]
    } else {
        set text [string map [list "cc_a 0" "cc_a $farads" "cc_b 0" "cc_b $farads"] $text]
    }
    set path [file join $::folder $name.txt]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

test ideal {the ideal model gives the ideal codes of the four inputs} -body {
    lmap vin {-0.75 -0.21 0.09 0.62} {code_of [file join $cases model_ideal.txt] $vin}
} -result {32 377 569 909}

test coupling-carried {1.25 fF from island to output adds to the feedback: -0.75 V reads as -0.7481 V} -body {
    code_of [coupled separate 1.25e-15 0] -0.75
} -result 33

test coupling-half {half that coupling leaves the code} -body {
    code_of [coupled half 0.625e-15 0] -0.75
} -result 32

test coupling-lumped {the same coupling lumped into the island's capacitance moves nothing} -body {
    code_of [coupled lumped 1.25e-15 1] -0.75
} -result 32

test garbled {a parameter with a stray word fails} -body {
    code_of [file join $cases model_garbled.txt] 0.09
} -returnCodes error -match glob -result {*unreadable line*c3 250e-15 fF*}

test missing {a missing parameter fails} -body {
    code_of [file join $cases model_missing.txt] 0.09
} -returnCodes error -match glob -result {*parameter tau_s is missing*}

test no-file {a missing parameter file fails} -body {
    code_of [file join $cases model_none.txt] 0.09
} -returnCodes error -match glob -result {*cannot open the parameter file*}

test deck-input {the agreement deck takes the input, the header and the netlist} -body {
    set deck [agreement::deck /run/header.spice /run/cells.spice -0.21]
    list [regexp -line {^\.param vin=-0.21 } $deck] [regexp -line {^\.include /run/header\.spice$} $deck] \
        [regexp -line {^\.include /run/cells\.spice$} $deck]
} -result {1 1 1}

test deck-core {the agreement deck leaves out the core's schematic and inlines the rest} -body {
    set deck [agreement::deck /run/header.spice /run/cells.spice 0.62]
    list [regexp {\.subckt mdac } $deck] [regexp {\.subckt areflip } $deck] [regexp {\$ROOT} $deck] \
        [regexp -line {^\.include spice/} $deck]
} -result {0 1 0 0}

test deck-no-input {a conversion deck with no input parameter fails} -body {
    agreement::deck /run/header.spice /run/cells.spice 0.62 [file join $cases agreement_no_vin.sp]
} -returnCodes error -match glob -result {*sets no .param vin}

test difference {the difference of the codes in either order} -body {
    list [agreement::difference 908 910] [agreement::difference 910 908] [agreement::difference 32 32]
} -result {2 2 0}

test difference-garbled {a code that is not a code fails} -body {
    agreement::difference 908 x
} -returnCodes error -result {x is not a code}

cleanupTests
