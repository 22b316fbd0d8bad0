# ----------------------------------------------------------------------------
# startup_post.tcl: settling figures from the startup bench
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts figures.tcl]

# A working chain gives about 2.5 uA of PTAT current and 0.5 uA of IOSC.
set band      0.02
set hold      5e-6
set ptat_min  0.5e-6
set iosc_min  0.1e-6

proc main {} {
    global env band hold ptat_min iosc_min
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

    # first enable after each ramp
    foreach {file start ramp_end} {startup_ramp_10us.txt 12e-6 10e-6 startup_ramp_1ms.txt 1.002e-3 1e-3} {
        set table [measure::read_table [file join $folder $file]]
        set stop [expr {$ramp_end + 30e-6}]
        puts [format "ptat_settle_us = %.4f" \
            [figures::settle $table i(vsense_ptat) $start $stop $ptat_min $band $hold]]
        puts [format "iosc_settle_us = %.4f" \
            [figures::settle $table i(vsense_iosc) $start $stop $iosc_min $band $hold]]
    }

    # re-enable 1 us after RUN fell
    set table [measure::read_table [file join $folder startup_ramp_10us.txt]]
    set end [lindex [measure::column $table time] end]
    puts [format "ptat_restart_us = %.4f" \
        [figures::settle $table i(vsense_ptat) 40e-6 $end $ptat_min $band $hold]]
    puts [format "iosc_restart_us = %.4f" \
        [figures::settle $table i(vsense_iosc) 40e-6 $end $iosc_min $band $hold]]
}

if {[catch main message]} {
    puts stderr "startup figures failed: $message"
    exit 1
}
