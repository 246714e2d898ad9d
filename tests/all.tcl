# Runs every tests/*.test file in its own tclsh; exits non-zero when any test fails or a file stops early
set folder [file dirname [file normalize [info script]]]
set failed 0
foreach path [lsort [glob -directory $folder *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        puts "[file tail $path]: no summary, so the file stopped early"
        incr failed
    } elseif {$failures || $skipped || $status} {
        incr failed
    }
}
puts [expr {$failed ? "tests: $failed files failed" : "tests: all passed"}]
exit [expr {$failed != 0}]
