package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {$::failed + $numTests(Failed)}]
}
tcltest::runAllTests
exit [expr {$failed != 0}]
