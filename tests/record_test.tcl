# ----------------------------------------------------------------------------
# record_test.tcl: run records read from made-up run folders
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts record.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] record_test_[pid]]

# A run folder of bench trim in configuration toy, holding text as its log.
proc run_folder {run text} {
    global scratch
    set folder [file join $scratch build signoff toy.sim.trim spec trim $run]
    file mkdir $folder
    set handle [open [file join $folder command.log] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}

proc table_of {names} {
    global scratch
    set previous [pwd]
    cd $scratch
    set handle [open table.rst w]
    runs_table $handle toy trim $names
    close $handle
    set handle [open table.rst]
    set text [read $handle]
    close $handle
    cd $previous
    return $text
}

test::case "figures of a run are read by name" {
    set result [run_figures [run_folder a "drift_pct = -1.5\ndrift_pct = 2.0\nfreq_mhz = 1.0004\n"]]
    test::equal [dict get $result status] ok status
    test::equal [dict get $result figures drift_pct] {-1.5 2.0} drift_pct
}

test::case "figures of a bench's post-processing log are read too" {
    set folder [run_folder post "ngspice run, no figures here\n"]
    set handle [open [file join $folder post.log] w]
    puts $handle "ptat_settle_us = 2.1003\niosc_settle_us = 7.7895"
    close $handle
    set result [run_figures $folder]
    test::equal [dict get $result status] ok status
    test::equal [dict get $result figures iosc_settle_us] 7.7895 iosc_settle_us
}

test::case "a missing log and a log without figures are written down" {
    global scratch
    set empty [file join $scratch empty]
    file mkdir $empty
    test::equal [dict get [run_figures $empty] status] "no log" "missing log"
    test::equal [dict get [run_figures [run_folder b "garbled ~~ line\n"]] status] "no figures" "garbled log"
}

test::case "a failed bench is written down with its message" {
    set result [run_figures [run_folder c "freq_mhz = 0.9\ntrim bench failed: only 2 periods\n"]]
    test::equal [dict get $result status] "failed: trim bench failed: only 2 periods" status
}

test::case "the worst of a figure is the value farthest from zero, in both orders" {
    global scratch
    file delete -force [file join $scratch build]
    run_folder s1 "drift_pct = -2.5\ndrift_pct = 1.0\n"
    run_folder s2 "drift_pct = 1.0\ndrift_pct = -2.5\n"
    run_folder s3 "drift_pct = 0.5\ndrift_pct = 2.75\n"
    set text [table_of drift_pct]
    test::equal [regexp -all -- {- -2.5\n} $text] 2 "rows with -2.5"
    test::equal [regexp -all -- {- 2.75\n} $text] 1 "rows with 2.75"
}

test::case "a bench with no run folder fails" {
    global scratch
    file delete -force [file join $scratch build]
    test::fails "*no run folder*" {table_of drift_pct}
}

file delete -force $scratch
