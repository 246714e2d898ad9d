package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] .. benches noise.tcl]
set cases [file join [file dirname [info script]] cases]

# At 85 C with 125 fF units: 2kT/500f is (140.6 uV)^2. The cycle term (2kT/250f + (424 uV)^2)/2
# is (331.2 uV)^2, referred by 1/4 + 1/16 + ... + 1/4^9 = 0.3333, which gives 191.2 uV and
# 237.3 uV in all (0.152 LSB).
test estimate-known {the budget's own case} -body {
    set figures [noise::estimate 85 125e-15 424e-6]
    lmap name {sampling_noise_uv cycle_noise_uv input_noise_uv input_noise_lsb} {format %.1f [expr {[dict get $figures $name] * ($name eq "input_noise_lsb" ? 1000 : 1)}]}
} -result {140.6 191.2 237.3 151.9}

test estimate-cold {kT/C scales with absolute temperature, not Celsius} -body {
    format %.1f [dict get [noise::estimate -20 125e-15 0] sampling_noise_uv]
} -result 118.2

test estimate-capacitance {four times the capacitance halves the sampling noise} -body {
    format %.2f [expr {[dict get [noise::estimate 85 125e-15 0] sampling_noise_uv] / [dict get [noise::estimate 85 500e-15 0] sampling_noise_uv]}]
} -result 2.00

test estimate-bad-cap {a capacitance of zero fails} -body {
    noise::estimate 27 0 1e-4
} -returnCodes error -match glob -result {unit capacitance 0*}

test figures-log {a log from the deck} -body {
    format %.4f [dict get [noise::figures [measure::values [file join $cases noise_run.log]]] input_noise_lsb]
} -result 0.1519

test figures-missing {a run whose noise analysis failed} -body {
    noise::figures [dict create temp_c 27 unit_cap_f 1.25e-13]
} -returnCodes error -result {no value ota_noise_v}

cleanupTests
