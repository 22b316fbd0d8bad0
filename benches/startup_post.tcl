# ----------------------------------------------------------------------------
# startup_post.tcl: settling figures from the startup bench
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set band      0.02
set hold      5e-6
set ptat_min  0.5e-6
set iosc_min  0.1e-6

# Settling from the RUN edge that starts at or after start, with the final
# value taken at the end of the window that ends at stop.
proc settle_from {table start stop name floor} {
    global band hold
    set times [measure::column $table time]
    set run   [measure::column $table v(run)]
    set edge  [lindex [measure::after [measure::crossings $times $run 0.9 rise] $start] 0]
    if {$edge eq ""} {
        error "RUN never rose after $start s"
    }
    set current [measure::column $table $name]
    set window_times {}
    set window_values {}
    foreach time $times value $current {
        if {$time >= $edge && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[lindex $window_values end] < $floor} {
        error "$name ends at [lindex $window_values end] A, under the $floor A a working chain gives"
    }
    return [expr {1e6 * [measure::settle_time $window_times $window_values $edge $band $hold]}]
}

proc main {} {
    global env
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    foreach {file first_edge ramp_end} {startup_ramp_10us.txt 12e-6 10e-6 startup_ramp_1ms.txt 1.002e-3 1e-3} {
        set table [measure::read_table [file join $folder $file]]
        set stop [expr {$ramp_end + 30e-6}]
        puts [format "ptat_settle_us = %.4f" [settle_from $table $first_edge $stop i(vsense_ptat) $::ptat_min]]
        puts [format "iosc_settle_us = %.4f" [settle_from $table $first_edge $stop i(vsense_iosc) $::iosc_min]]
    }
    set table [measure::read_table [file join $folder startup_ramp_10us.txt]]
    set end [lindex [measure::column $table time] end]
    puts [format "ptat_restart_us = %.4f" [settle_from $table 40e-6 $end i(vsense_ptat) $::ptat_min]]
    puts [format "iosc_restart_us = %.4f" [settle_from $table 40e-6 $end i(vsense_iosc) $::iosc_min]]
}

if {[catch main message]} {
    puts stderr "startup figures failed: $message"
    exit 1
}
