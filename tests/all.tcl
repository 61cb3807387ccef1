package require tcltest

# Run every test file here and close with one plain count line.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file] printed no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
