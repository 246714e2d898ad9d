package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches logic.tcl]
set cases [file join [file dirname [info script]] cases]
set folder [file join [file dirname [info script]] .. build tests logic]
file mkdir $folder

proc case_text {name} {
    logic::read_text [file join $::cases $name]
}

test bench-count {failures, frames and conversions of a finished bench} -body {
    set text [case_text logic_bench.log]
    lmap name {failures frames conversions} {logic::count $text $name}
} -result {3 2114 2050}

test reset-count {unknown outputs of the reset test} -body {
    logic::count [case_text logic_reset.log] unknown_outputs
} -result 2

test cut {a run that ends before its summary fails} -body {
    logic::count [case_text logic_cut.log] failures
} -returnCodes error -result {no line 'failures' in the run's output}

test twice {a count printed twice fails} -body {
    logic::count [case_text logic_twice.log] failures
} -returnCodes error -result {the line 'failures' is printed 2 times}

test garbled {a count that is not a number fails} -body {
    logic::count [case_text logic_garbled.log] failures
} -returnCodes error -result {unreadable count: failures three}

test fatal {a run that stopped in the model fails} -body {
    logic::count [case_text logic_fatal.log] failures
} -returnCodes error -match glob -result {the run stopped on an error: model: cannot open the parameter file*}

test missing {a missing log fails} -body {
    case_text logic_absent.log
} -returnCodes error -match glob -result {couldn't open*}

test simulate {a testbench is compiled and run, and its output returned} -body {
    logic::count [logic::simulate $folder finishes [list [file join $cases logic_finishes.sv]] {} 1] failures
} -result 0

test simulate-broken {a testbench that does not compile fails} -body {
    logic::simulate $folder broken [list [file join $cases logic_broken.sv]] {} 1
} -returnCodes error -match glob -result {broken does not compile:*}

test simulate-hangs {a run that does not end within its time fails} -body {
    logic::simulate $folder hangs [list [file join $cases logic_hangs.sv]] {} 0.05
} -returnCodes error -match glob -result {hangs failed:*}

file delete -force $folder
cleanupTests
