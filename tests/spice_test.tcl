# ----------------------------------------------------------------------------
# spice_test.tcl: the ngspice session, its errors and its restart
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts spice.tcl]

set deck [file join [file dirname [info script]] cases divider.sp]
set log  [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice_test_[pid].log]

test::case "a session answers a known operating point" {
    set session [spice::start $deck $log]
    spice::command session "op"
    test::near [spice::value session v(mid)] 0.5 1e-9 v(mid)
    spice::stop session
}

test::case "an ngspice syntax error raises an error" {
    set session [spice::start $deck $log]
    test::fails "*ngspice failed*" {spice::command session "let broken = (1"}
    spice::stop session
}

test::case "a session that ended is reported and can be restarted" {
    set session [spice::start $deck $log]
    foreach process [pid [dict get $session channel]] {
        exec kill $process
    }
    test::fails "ngspice ended*" {spice::command session "op"}
    spice::restart session
    spice::command session "op"
    test::near [spice::value session v(mid)] 0.5 1e-9 "v(mid) after restart"
    spice::stop session
}

file delete $log $log.restart
