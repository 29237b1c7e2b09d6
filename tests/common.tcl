# Shared set-up for the test files

package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
set cases [file join $test_dir cases]
source [file join $root gen table.tcl]
set template [ks::read_template [file join $root template ks12t.tcl]]

proc case_path {name} {
    return [file join $::cases $name.tcl]
}

# Error text of a script, or "ok"
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# End a test file, exiting non-zero when a test failed
proc finish {} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
