package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches coupling.tcl]
set cases [file join [file dirname [info script]] cases]

proc figures {name} {
    coupling::figures [coupling::capacitors [file join $::cases $name]]
}

proc rounded {figures names} {
    lmap name $names {format %.3f [dict get $figures $name]}
}

test values {scale suffixes and plain farads} -body {
    lmap word {0.5f 5e-16 0.0005p 500a 0.5fF} {format %.2e [coupling::value $word]}
} -result {5.00e-16 5.00e-16 5.00e-16 5.00e-16 5.00e-16}

test n-worst {direct, pair and worst couplings with the n side worst} -body {
    rounded [figures coupling_n_worst.spice] {direct_p_ff pair_a_p_ff pair_b_p_ff direct_n_ff pair_a_n_ff coupling_ff}
} -result {0.030 0.080 0.130 0.200 0.200 0.200}

test p-worst {the same couplings with the sides exchanged} -body {
    rounded [figures coupling_p_worst.spice] {direct_n_ff pair_a_n_ff pair_b_n_ff direct_p_ff pair_b_p_ff coupling_ff}
} -result {0.030 0.080 0.130 0.200 0.200 0.200}

test no-summing-node {a netlist without the summing nodes fails} -body {
    figures coupling_no_sum.spice
} -returnCodes error -result {the netlist has no net sump}

test garbled {an unreadable capacitance fails} -body {
    figures coupling_garbled.spice
} -returnCodes error -result {many is not a capacitance}

test missing {a missing netlist fails} -body {
    figures coupling_absent.spice
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
