package require tcltest 2
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    incr ::passed $tcltest::numTests(Passed)
    incr ::failed $tcltest::numTests(Failed)
}

foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    source $file
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
