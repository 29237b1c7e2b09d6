# Run every tests/*.test file in its own tclsh and total the results.
# A test named in tests/misses is a listed miss: it is printed and does not fail the run.
set test_dir [file dirname [file normalize [info script]]]

set misses {}
set handle [open [file join $test_dir misses] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $handle

set passed 0
set problems {}
set missed {}
foreach file [lsort [glob -directory $test_dir *.test]] {
    set name [file tail $file]
    catch {exec -ignorestderr [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output \
            -> total file_passed skipped file_failed]} {
        lappend problems "$name: no tcltest summary"
        continue
    }
    incr passed $file_passed
    if {$skipped > 0} {
        lappend problems "$name: $skipped tests skipped"
    }
    set names {}
    foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $test
    }
    if {[llength $names] != $file_failed} {
        lappend problems "$name: $file_failed failures counted but [llength $names] named"
    }
    foreach test $names {
        if {$test in $misses} {
            lappend missed $test
        } else {
            lappend problems "$name: $test failed"
        }
    }
}
foreach test $misses {
    if {$test ni $missed} {
        lappend problems "listed miss $test did not fail, so it leaves tests/misses"
    }
}

foreach test $missed {
    puts "listed miss: $test"
}
foreach problem $problems {
    puts "FAILED $problem"
}
puts "unit tests: $passed passed, [llength $problems] failed, [llength $missed] listed misses"
exit [expr {[llength $problems] > 0}]
