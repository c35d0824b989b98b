# Runs every tests/*.test file and closes on one summary line
package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$file printed no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
