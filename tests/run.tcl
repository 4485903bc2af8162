# Test runner
# Each test file runs in its own tclsh and ends with the tcltest summary line,
# which is added up here. A file that dies before its summary counts as one
# failure.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "running $name"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    set summary [regexp -inline {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    foreach line [split $output \n] {
        if {[regexp {^(\+\+\+\+|====) \S+ (PASSED|FAILED)} $line]} {
            puts "  [string range $line 5 end]"
        }
    }
    if {![llength $summary]} {
        puts "  $name did not finish:"
        puts [join [lrange [split $output \n] end-10 end] \n]
        incr failed
        continue
    }
    lassign $summary - total file_passed skipped file_failed
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
