# ----------------------------------------------------------------------------
# run.tcl: runs every *_test.tcl file under tests/
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

foreach file [lsort [glob -directory $here *_test.tcl]] {
    namespace eval :: [list source $file]
}

foreach failure $test::failures {
    puts "missed: $failure"
}
puts "$test::passed passed, $test::failed failed"
exit [expr {$test::failed > 0}]
