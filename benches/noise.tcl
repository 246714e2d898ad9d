# Input-referred noise estimate from .noise plus kT/C, from one run of benches/noise.sp
source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable lsb 1.5625e-3
    variable cycles 9
}

# Differential variances, in V^2. The input is sampled on C1 + C2 (four units a side). Each bit
# cycle samples its two residues on two-unit capacitors and averages them, with the OTA's
# output noise at the end of both amplify phases; cycle k is referred back by 4^k.
proc noise::estimate {temp_c unit_cap ota_noise} {
    variable boltzmann
    variable lsb
    variable cycles
    if {$unit_cap <= 0 || $ota_noise < 0} {
        error "unit capacitance $unit_cap and OTA noise $ota_noise must be positive"
    }
    set kt [expr {$boltzmann * ($temp_c + 273.15)}]
    set input [expr {2 * $kt / (4 * $unit_cap)}]
    set cycle [expr {(2 * $kt / (2 * $unit_cap) + $ota_noise ** 2) / 2}]
    set later 0.0
    for {set k 1} {$k <= $cycles} {incr k} {
        set later [expr {$later + $cycle / 4.0 ** $k}]
    }
    set total [expr {sqrt($input + $later)}]
    dict set figures sampling_noise_uv [expr {1e6 * sqrt($input)}]
    dict set figures cycle_noise_uv [expr {1e6 * sqrt($later)}]
    dict set figures input_noise_uv [expr {1e6 * $total}]
    dict set figures input_noise_lsb [expr {$total / $lsb}]
    return $figures
}

proc noise::figures {values} {
    estimate [measure::need $values temp_c] [measure::need $values unit_cap_f] [measure::need $values ota_noise_v]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    dict for {name value} [noise::figures [measure::values [file join $env(SIGNOFF_DIR) run.log]]] {
        measure::report $name $value
    }
}
