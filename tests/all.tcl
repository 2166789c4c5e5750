package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
configure -testdir [file join $root tests unit] -file *.test -singleproc 1 -verbose {}

# count results across every test file, then end on one summary line
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory [file join $root tests unit] *.test]] {
    set numTests(Total) 0
    if {[catch {source $file} message]} {
        puts "error in [file tail $file]: $message"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
