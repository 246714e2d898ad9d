# Sequencer logic: the self-checking testbench around the model and the reset test, in Icarus

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc logic::read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The count that a testbench prints once at its end as "name N". A simulator error, a line printed
# twice or a count that is not a whole number fails.
proc logic::count {text name} {
    if {[regexp -line {^(ERROR|FATAL|model:).*$} $text line]} {
        error "the run stopped on an error: $line"
    }
    set lines [regexp -all -inline -line "^$name\\s.*$" $text]
    if {![llength $lines]} {
        error "no line '$name' in the run's output"
    }
    if {[llength $lines] > 1} {
        error "the line '$name' is printed [llength $lines] times"
    }
    if {![regexp "^$name\\s+(\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "unreadable count: [lindex $lines 0]"
    }
    return $value
}

# Compiles and runs one testbench; a run that stops early, on its own or at the time limit, fails
proc logic::simulate {folder name sources arguments minutes} {
    variable root
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -o $program {*}[lmap source $sources {file join $root $source}] 2>@1} message]} {
        error "$name does not compile: $message"
    }
    if {[catch {exec timeout [expr {60 * $minutes}] vvp -n $program {*}$arguments >& $log} message]} {
        set tail [join [lrange [split [string trimright [read_text $log]] \n] end-10 end] \n]
        error "$name failed: $message\n$tail"
    }
    return [read_text $log]
}

proc logic::main {} {
    variable root
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $folder
    set parameters [file join $root tests cases model_ideal.txt]

    set bench [simulate $folder sequencer_tb \
        {benches/sequencer_tb.sv rtl/areflip_sequencer.sv model/areflip_model.sv} \
        [list +params=$parameters +mismatch=0 +noise=0 +seed=1] 10]
    set reset [simulate $folder sequencer_reset_tb {benches/sequencer_reset_tb.sv rtl/areflip_sequencer.sv} {} 2]

    foreach line [regexp -all -inline -line {^(?:failure|unknown) .*$} "$bench\n$reset"] {
        puts $line
    }
    set failures [count $bench failures]
    set unknowns [count $reset unknown_outputs]
    puts "conversions = [count $bench conversions]"
    puts "failures = $failures"
    puts "unknown_outputs = $unknowns"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
