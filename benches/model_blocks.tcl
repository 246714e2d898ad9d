# Parameters of the real-number model from block runs on the extracted MDAC core
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] coupling.tcl]

namespace eval model_blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The lone unit of the capacitance run and the array's units must be the same size
    variable unit_size 7.75

    # Comparator ramps: coarse over 0.1 to 0.3 V, then fine around the coarse threshold
    variable coarse_start 0.1
    variable coarse_step 8e-3
    variable fine_step 0.5e-3
    variable fine_half_range 6e-3
    variable strobe_read_delay 30e-9

    # Step of the step run, and the error range of its tail fit
    variable step_size 0.8
    variable tail_high 1e-2
    variable tail_low 1e-4

    # Slopes are taken over at least this much time, so that one short integration step
    # cannot set the slew rate
    variable slope_span 0.5e-9

    # Seconds a block run may take before it counts as failed
    variable run_limit 300

    # Sane ranges, in SI units. The high capacitance corner (ss_cold) puts C1 at 297 fF.
    variable ranges {
        temp_c {-60 160}
        c1 {200e-15 320e-15} c2 {200e-15 320e-15} c3 {200e-15 320e-15} c4 {200e-15 320e-15}
        cp_a {100e-15 800e-15} cp_b {100e-15 800e-15}
        cc_a {0 1e-15} cc_b {0 1e-15}
        slew_v_per_s {1e6 1e10} tau_s {0.1e-9 50e-9}
        vth_hi {0.1 0.3} vth_lo {-0.3 -0.1}
        ota_noise_v {1e-5 1e-2}
    }
}

# Errors name the block and the figure
proc model_blocks::fail {block figure message} {
    error "model block $block, $figure: $message"
}

proc model_blocks::check_range {block name value} {
    variable ranges
    lassign [dict get $ranges $name] low high
    if {![measure::finite $value]} {
        fail $block $name "$value is not a finite number"
    }
    if {$value < $low || $value > $high} {
        fail $block $name [format "%.6g is outside %g to %g" $value $low $high]
    }
    return $value
}

# A value from an ngspice log's "name = number" lines
proc model_blocks::logged {block values name} {
    if {[catch {measure::need $values $name} value]} {
        fail $block $name $value
    }
    return $value
}

# Block deck: a title, the header and the netlist, parameter lines, then the deck in benches/,
# whose relative includes are taken from the project's root
proc model_blocks::write_deck {block dir header netlist {parameters {}} {name ""}} {
    variable root
    if {$name eq ""} {
        set name $block
    }
    set stream [open [file join $root benches model_$block.sp]]
    set body [read $stream]
    close $stream
    set lines [list "Areflip model block $name" ".include $header" ".include $netlist"]
    dict for {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    foreach line [split $body \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend lines $line
    }
    set path [file join $dir model_$name.sp]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# Runs one deck in dir and returns the values it printed
proc model_blocks::simulate {block dir {parameters {}} {name ""}} {
    variable run_limit
    if {$name eq ""} {
        set name $block
    }
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set deck [write_deck $block $dir $header $netlist $parameters $name]
    set log [file join $dir model_$name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec timeout $run_limit ngspice -b [file tail $deck] > [file tail $log] 2>@1} message]
    cd $here
    if {$status} {
        fail $block run "ngspice failed ($message), see $log"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small} $line]} {
            fail $block run "[string trim $line] (see $log)"
        }
    }
    return [measure::values $log]
}

proc model_blocks::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "model blocks: $name is not set"
    }
    return $env($name)
}

# Capacitors of the extracted core

# Plate-to-plate parasitic of each capacitor and its MIM unit count, per side, as a dict
# {c1_p {units 2 plates 1.2e-14} ...}
proc model_blocks::capacitor_layout {path} {
    variable unit_size
    set stream [open $path]
    set text [read $stream]
    close $stream
    set capacitors [coupling::capacitors $path]
    set found [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> top bottom rest]} {
            continue
        }
        if {![regexp {top(\d)_([pn])$} $top -> index side] || ![string match *bot${index}_$side $bottom]} {
            continue
        }
        foreach size {w l} {
            if {![regexp -nocase "(?:^|\\s)$size=(\\S+)" $rest -> value] || ![string is double -strict $value]
                || abs($value - $unit_size) > 1e-6} {
                error "$path: a unit of C$index on side $side is not $unit_size um square: $line"
            }
        }
        dict incr found c${index}_$side
    }
    set layout [dict create]
    foreach index {1 2 3 4} {
        foreach side {p n} {
            if {![dict exists $found c${index}_$side]} {
                error "$path has no MIM unit of C$index on side $side"
            }
            set plates [coupling::between $capacitors [list top${index}_$side] [list bot${index}_$side]]
            dict set layout c${index}_$side [dict create units [dict get $found c${index}_$side] plates $plates]
        }
    }
    return $layout
}

# C1 to C4, the mean of both sides, from the corner's unit capacitance
proc model_blocks::capacitors {layout unit} {
    set result [dict create]
    foreach index {1 2 3 4} {
        set total 0.0
        foreach side {p n} {
            set part [dict get $layout c${index}_$side]
            set total [expr {$total + [dict get $part units] * $unit + [dict get $part plates]}]
        }
        dict set result c$index [expr {$total / 2}]
    }
    return $result
}

# Transfer of the OTA in amplify

# Rows {target vo vx} of the sweep, as {vo vx} pairs sorted by vo. The table must hold at least
# 15 points, reach -0.9 and +0.9 V, and VX must fall as VO rises, as it does in an inverting
# amplifier.
proc model_blocks::transfer {rows} {
    set pairs [lsort -real -index 0 [lmap row $rows {
        if {[llength $row] != 3} {
            error "transfer rows have 3 columns, not [llength $row]"
        }
        lrange $row 1 2
    }]]
    if {[llength $pairs] < 15} {
        error "[llength $pairs] transfer points, at least 15 expected"
    }
    if {[lindex $pairs 0 0] > -0.9 || [lindex $pairs end 0] < 0.9} {
        error [format "transfer from %.4f to %.4f V does not reach -0.9 and +0.9 V" [lindex $pairs 0 0] [lindex $pairs end 0]]
    }
    set previous ""
    foreach pair $pairs {
        lassign $pair vo vx
        if {$previous ne ""} {
            lassign $previous last_vo last_vx
            if {$vo == $last_vo || $vx >= $last_vx} {
                error [format "transfer is not monotonic between VO = %.4f and %.4f V" $last_vo $vo]
            }
        }
        set previous $pair
    }
    return $pairs
}

# Gain -dVO/dVX at the centre and its least value over the residue's range (|VO| <= 0.8 V), and
# the static finite-gain error VX/VO at +0.8 V, interpolated
proc model_blocks::transfer_gain {pairs} {
    set lowest ""
    set centre ""
    set error ""
    foreach first [lrange $pairs 0 end-1] second [lrange $pairs 1 end] {
        lassign $first vo0 vx0
        lassign $second vo1 vx1
        set gain [expr {-($vo1 - $vo0) / ($vx1 - $vx0)}]
        if {$vo0 >= -0.8 && $vo1 <= 0.8 && ($lowest eq "" || $gain < $lowest)} {
            set lowest $gain
        }
        if {$vo0 <= 0 && $vo1 >= 0} {
            set centre $gain
        }
        if {$vo0 <= 0.8 && $vo1 >= 0.8} {
            set vx [expr {$vx0 + ($vx1 - $vx0) * (0.8 - $vo0) / ($vo1 - $vo0)}]
            set error [expr {-$vx / 0.8}]
        }
    }
    if {$lowest eq "" || $centre eq "" || $error eq ""} {
        error "the transfer does not cover 0 and +-0.8 V"
    }
    return [list $lowest $centre $error]
}

# Step waveform

# Times and values of a wrdata table, with time rising
proc model_blocks::waveform {rows {column 1}} {
    set times {}
    set values {}
    set previous ""
    foreach row $rows {
        if {[llength $row] <= $column} {
            error "a waveform row has [llength $row] columns"
        }
        set time [lindex $row 0]
        if {$previous ne "" && $time <= $previous} {
            error "time does not rise at $time s"
        }
        lappend times $time
        lappend values [lindex $row $column]
        set previous $time
    }
    if {[llength $times] < 10} {
        error "a waveform of [llength $times] points is too short"
    }
    return [list $times $values]
}

# Largest slope in the direction of the step (final less initial value), each over at least
# slope_span, as a positive rate
proc model_blocks::slew {times values} {
    variable slope_span
    set sign [expr {[lindex $values end] >= [lindex $values 0] ? 1.0 : -1.0}]
    set count [llength $times]
    set best ""
    set later 0
    for {set index 0} {$index < $count} {incr index} {
        set start [lindex $times $index]
        if {$later <= $index} {
            set later [expr {$index + 1}]
        }
        while {$later < $count && [lindex $times $later] - $start < $slope_span} {
            incr later
        }
        if {$later >= $count} {
            break
        }
        set slope [expr {$sign * ([lindex $values $later] - [lindex $values $index]) / ([lindex $times $later] - $start)}]
        if {$best eq "" || $slope > $best} {
            set best $slope
        }
    }
    if {$best eq "" || $best <= 0} {
        error "the waveform never moves towards its final value"
    }
    return $best
}

# Time constant of the tail: a straight-line fit of ln|v - final| against time, where the error
# lies between low and high, with the last value as the final one
proc model_blocks::tau {times values {high ""} {low ""}} {
    variable tail_high
    variable tail_low
    if {$high eq ""} {
        set high $tail_high
    }
    if {$low eq ""} {
        set low $tail_low
    }
    set final [lindex $values end]
    set first ""
    set last ""
    set index 0
    foreach value $values {
        set error [expr {abs($value - $final)}]
        if {$error > $high} {
            set first [expr {$index + 1}]
        }
        if {$error > $low} {
            set last $index
        }
        incr index
    }
    if {$first eq "" || $last eq "" || $last - $first < 4} {
        error "the tail has too few points with an error between $low and $high V"
    }
    set n 0
    set sum_t 0.0
    set sum_y 0.0
    set sum_tt 0.0
    set sum_ty 0.0
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set y [expr {log(abs($value - $final))}]
        incr n
        set sum_t [expr {$sum_t + $time}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_ty [expr {$sum_ty + $time * $y}]
    }
    set slope [expr {($n * $sum_ty - $sum_t * $sum_y) / ($n * $sum_tt - $sum_t * $sum_t)}]
    if {$slope >= 0} {
        error "the tail does not decay"
    }
    return [expr {-1.0 / $slope}]
}

# Comparator decisions

# One {input bit} pair for each rising strobe edge through level: the input at the edge and q
# read_delay later. Columns are indices into the rows, time first.
proc model_blocks::decisions {rows strobe q input level read_delay} {
    set width [llength [lindex $rows 0]]
    foreach column [list $strobe $q $input] {
        if {$column < 1 || $column >= $width} {
            error "column $column is not in a table of $width columns"
        }
    }
    set times {}
    set strobe_values {}
    set q_values {}
    set input_values {}
    foreach row $rows {
        if {[llength $row] != $width} {
            error "rows of [llength $row] and $width columns"
        }
        lappend times [lindex $row 0]
        lappend strobe_values [lindex $row $strobe]
        lappend q_values [lindex $row $q]
        lappend input_values [lindex $row $input]
    }
    set found {}
    foreach crossing [measure::crossings $times $strobe_values $level] {
        lassign $crossing edge sense
        if {$sense < 0} {
            continue
        }
        set read [expr {$edge + $read_delay}]
        if {$read > [lindex $times end]} {
            break
        }
        set bit [expr {[measure::sample $times $q_values $read] > $level}]
        lappend found [list [measure::sample $times $input_values $edge] $bit]
    }
    if {![llength $found]} {
        error "no strobe in the data"
    }
    return $found
}

# Input at which the decision changes: the ones may lie above or below it, and as many of them
# lie on the far side of it as of the zeros on the near side
proc model_blocks::threshold {decisions} {
    set sorted [lsort -real -index 0 $decisions]
    set ones [llength [lsearch -all -index 1 -exact $sorted 1]]
    set count [llength $sorted]
    if {$ones == 0 || $ones == $count} {
        error "the decision never changes over the sweep"
    }
    set mean_ones 0.0
    set mean_zeros 0.0
    foreach pair $sorted {
        lassign $pair input bit
        if {$bit} {
            set mean_ones [expr {$mean_ones + $input / $ones}]
        } else {
            set mean_zeros [expr {$mean_zeros + $input / ($count - $ones)}]
        }
    }
    set split [expr {$mean_ones > $mean_zeros ? $count - $ones : $ones}]
    return [expr {([lindex $sorted $split-1 0] + [lindex $sorted $split 0]) / 2.0}]
}

# Block runs

# Temperature, C1 to C4, couplings and islands from the capacitance run's values, the core's
# capacitor layout and its coupling figures (coupling.tcl, in fF)
proc model_blocks::capacitance_figures {values layout coupling} {
    set figures [dict create]
    dict set figures temp_c [check_range capacitance temp_c [logged capacitance $values temp_c]]
    set capacitors [capacitors $layout [logged capacitance $values unit_cap_f]]
    dict for {name value} $capacitors {
        dict set figures $name [check_range capacitance $name $value]
    }
    foreach {pair own} {a {c1 c2} b {c3 c4}} {
        set cc 0.0
        foreach side {p n} {
            if {![dict exists $coupling pair_${pair}_${side}_ff]} {
                fail coupling cc_$pair "no figure pair_${pair}_${side}_ff"
            }
            set cc [expr {$cc + 1e-15 * [dict get $coupling pair_${pair}_${side}_ff] / 2}]
        }
        dict set figures cc_$pair [check_range coupling cc_$pair $cc]
        set island 0.0
        foreach side {p n} {
            set phase [logged capacitance $values island_${pair}_${side}_deg]
            if {abs($phase + 90) > 2} {
                fail capacitance cp_$pair [format "the island on side %s is not a capacitance (phase %.2f degrees)" $side $phase]
            }
            set island [expr {$island + [logged capacitance $values island_${pair}_${side}_f] / 2}]
        }
        set cp [expr {$island - [dict get $capacitors [lindex $own 0]] - [dict get $capacitors [lindex $own 1]] - $cc}]
        dict set figures cp_$pair [check_range capacitance cp_$pair $cp]
    }
    return $figures
}

proc model_blocks::capacitance_block {dir} {
    global env
    set values [simulate capacitance $dir]
    set temperature [logged capacitance $values temp_c]
    if {[info exists env(SIGNOFF_TEMP)] && abs($temperature - $env(SIGNOFF_TEMP)) > 0.01} {
        fail capacitance temp_c "the run is at $temperature C, the corner at $env(SIGNOFF_TEMP) C"
    }
    set netlist [environment SIGNOFF_NETLIST]
    if {[catch {capacitor_layout $netlist} layout]} {
        fail capacitance c1 $layout
    }
    if {[catch {coupling::figures [coupling::capacitors $netlist]} coupling]} {
        fail coupling cc_a $coupling
    }
    return [capacitance_figures $values $layout $coupling]
}

proc model_blocks::transfer_block {dir} {
    simulate transfer $dir
    if {[catch {transfer [measure::table [file join $dir transfer.txt] 3]} pairs]} {
        fail transfer transfer $pairs
    }
    # A low gain is a figure for the model to carry into its rows; below 20 dB the loop is no
    # longer an amplifier and the transfer is taken as a failed run.
    lassign [transfer_gain $pairs] lowest centre error
    if {$lowest < 10} {
        fail transfer transfer [format "gain falls to %.1f dB" [expr {20 * log10($lowest)}]]
    }
    return [dict create transfer $pairs gain_lowest $lowest gain_centre $centre gain_error $error]
}

# Slew rate and time constant of the step run's waveform, checked against each other
proc model_blocks::step_figures {rows} {
    variable step_size
    if {[catch {waveform $rows} wave]} {
        fail step slew_v_per_s $wave
    }
    lassign $wave times values
    set moved [expr {[lindex $values end] - [lindex $values 0]}]
    if {abs($moved - $step_size) > 0.05 * $step_size} {
        fail step slew_v_per_s [format "the output stepped by %.4f V, not %.1f V" $moved $step_size]
    }
    if {[catch {slew $times $values} slew]} {
        fail step slew_v_per_s $slew
    }
    if {[catch {tau $times $values} tau]} {
        fail step tau_s $tau
    }
    check_range step slew_v_per_s $slew
    check_range step tau_s $tau

    # A single pole cannot move faster than step/tau, and a slew rate whose product with tau is
    # under 10 mV would leave no linear settling to fit
    set product [expr {$slew * $tau}]
    if {$product > 1.2 * $moved || $product < 0.01} {
        fail step tau_s [format "slew %.4g V/s and tau %.4g s disagree (product %.4g V for a %.3f V step)" $slew $tau $product $moved]
    }
    return [dict create slew_v_per_s $slew tau_s $tau moved $moved]
}

proc model_blocks::step_block {dir} {
    simulate step $dir
    if {[catch {measure::table [file join $dir step.txt] 2} rows]} {
        fail step slew_v_per_s $rows
    }
    return [step_figures $rows]
}

# Threshold of each comparator from one run of ramps
proc model_blocks::comparator_run {dir name high_start low_start step} {
    simulate comparator $dir [dict create high_start $high_start low_start $low_start ramp_step $step] comparator_$name
    set data [file join $dir comparator_$name.txt]
    file rename -force [file join $dir comparator.txt] $data
    if {[catch {measure::table $data 6} rows]} {
        fail comparator vth_hi $rows
    }
    return [thresholds $rows [expr {[environment SIGNOFF_VDD] / 2.0}] $name]
}

# Both thresholds from a comparator run's table: time, strobe, high's q, its input, low's q and
# its input
proc model_blocks::thresholds {rows level name} {
    variable strobe_read_delay
    set result {}
    foreach {figure q input} {vth_hi 2 3 vth_lo 4 5} {
        if {[catch {threshold [decisions $rows 1 $q $input $level $strobe_read_delay]} value]} {
            fail comparator $figure "$value ($name ramp)"
        }
        lappend result $value
    }
    return $result
}

proc model_blocks::comparator_block {dir} {
    variable coarse_start
    variable coarse_step
    variable fine_step
    variable fine_half_range
    lassign [comparator_run $dir coarse $coarse_start -$coarse_start $coarse_step] coarse_hi coarse_lo
    lassign [comparator_run $dir fine [expr {$coarse_hi - $fine_half_range}] [expr {$coarse_lo + $fine_half_range}] $fine_step] fine_hi fine_lo
    foreach figure {vth_hi vth_lo} coarse [list $coarse_hi $coarse_lo] fine [list $fine_hi $fine_lo] {
        if {abs($fine - $coarse) > $coarse_step} {
            fail comparator $figure [format "fine ramp %.4f V and coarse ramp %.4f V disagree" $fine $coarse]
        }
        check_range comparator $figure $fine
    }
    return [dict create vth_hi $fine_hi vth_lo $fine_lo]
}

proc model_blocks::noise_block {dir} {
    set values [simulate noise $dir]
    return [dict create ota_noise_v [check_range noise ota_noise_v [logged noise $values ota_noise_v]]]
}

# The parameter file

# Writes DIR/model_params.txt and returns its path
proc model_blocks::parameters {dir} {
    file mkdir $dir
    set corner [environment SIGNOFF_CORNER]
    set times {}
    foreach block {capacitance transfer step comparator noise} {
        set started [clock milliseconds]
        set result($block) [${block}_block $dir]
        lappend times [format "%s %.1f" $block [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    set figures $result(capacitance)
    set transfer $result(transfer)
    set step $result(step)
    set figures [dict merge $figures [dict remove $step moved] $result(comparator) $result(noise)]

    set beta [expr {[dict get $figures c1] / ([dict get $figures c1] + [dict get $figures c2] + [dict get $figures cp_a] + [dict get $figures cc_a])}]
    set lines [list "# Generated by benches/model_blocks.tcl from block runs at corner $corner on the extracted core"]
    lappend lines [format "# OTA gain %.1f dB at 0 V and at least %.1f dB over +-0.8 V; beta %.3f in amplify, so the finite gain costs %.4f %% at +0.8 V" \
        [expr {20 * log10([dict get $transfer gain_centre])}] [expr {20 * log10([dict get $transfer gain_lowest])}] \
        $beta [expr {100 * [dict get $transfer gain_error] / $beta}]]
    lappend lines [format "# step %.4f V: slew %.4g V/us, tau %.3f ns, slew x tau %.3f V" \
        [dict get $step moved] [expr {[dict get $figures slew_v_per_s] / 1e6}] [expr {[dict get $figures tau_s] * 1e9}] \
        [expr {[dict get $figures slew_v_per_s] * [dict get $figures tau_s]}]]
    lappend lines "# seconds: [join $times {, }]"
    foreach name {temp_c c1 c2 c3 c4 cp_a cp_b cc_a cc_b} {
        lappend lines [format "%s %.8g" $name [dict get $figures $name]]
    }
    foreach pair [dict get $transfer transfer] {
        lappend lines [format "transfer %.8g %.8g" {*}$pair]
    }
    foreach name {slew_v_per_s tau_s vth_hi vth_lo ota_noise_v} {
        lappend lines [format "%s %.8g" $name [dict get $figures $name]]
    }
    set path [file join $dir model_params.txt]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# A parameter file as a dict, the transfer points as a list of {vo vx} under transfer
proc model_blocks::read_parameters {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create transfer {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        foreach word [lrange $words 1 end] {
            if {![measure::finite $word]} {
                error "$path line $number: $word is not a number"
            }
        }
        if {[lindex $words 0] eq "transfer" && [llength $words] == 3} {
            dict lappend found transfer [lrange $words 1 2]
        } elseif {[llength $words] == 2} {
            dict set found [lindex $words 0] [lindex $words 1]
        } else {
            error "$path line $number: not 'name value'"
        }
    }
    return $found
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set parameters [model_blocks::read_parameters [model_blocks::parameters [model_blocks::environment SIGNOFF_DIR]]]
    set index 0
    foreach pair [dict get $parameters transfer] {
        measure::report transfer_vo_$index [lindex $pair 0]
        measure::report transfer_vx_$index [lindex $pair 1]
        incr index
    }
    dict for {name value} [dict remove $parameters transfer] {
        measure::report $name $value
    }
}
