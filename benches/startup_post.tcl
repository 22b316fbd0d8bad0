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

# supply dip of the 10 us ramp run: down at 60 us, back at 72 us
set dip_start 60e-6
set dip_end   72e-6

# Recovery in us of column name after the dip ends, and its lowest value in
# the dip. It must come back to within the band of its value before the dip.
proc dip_recovery {table name before_time dip_start dip_end band hold} {
    set times  [measure::column $table time]
    set values [measure::column $table $name]
    set before ""
    set low ""
    set window_times  {}
    set window_values {}
    foreach time $times value $values {
        if {$time <= $before_time} {
            set before $value
        }
        if {$time >= $dip_start && $time <= $dip_end} {
            if {$low eq "" || $value < $low} {
                set low $value
            }
        }
        if {$time >= $dip_end} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {$before eq "" || $low eq "" || [llength $window_values] < 2} {
        error "no samples of $name around the dip"
    }
    set final [lindex $window_values end]
    if {abs($final - $before) > $band * abs($before)} {
        error "$name ends at [expr {$final * 1e6}] uA after the dip, [expr {$before * 1e6}] uA before"
    }
    return [list [expr {1e6 * [measure::settle_time $window_times $window_values $dip_end $band $hold]}] \
        [expr {$low * 1e6}]]
}

proc main {} {
    global env band hold ptat_min iosc_min dip_start dip_end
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
    set end [expr {$dip_start - 1e-6}]
    puts [format "ptat_restart_us = %.4f" \
        [figures::settle $table i(vsense_ptat) 40e-6 $end $ptat_min $band $hold]]
    puts [format "iosc_restart_us = %.4f" \
        [figures::settle $table i(vsense_iosc) 40e-6 $end $iosc_min $band $hold]]

    # supply dip with RUN high
    set before [expr {$dip_start - 1e-6}]
    foreach {name figure} {i(vsense_ptat) ptat i(vsense_iosc) iosc} {
        lassign [dip_recovery $table $name $before $dip_start $dip_end $band $hold] recover low
        puts [format "%s_dip_recover_us = %.4f" $figure $recover]
        puts [format "%s_dip_min_ua = %.4f" $figure $low]
    }
}

if {[catch main message]} {
    puts stderr "startup figures failed: $message"
    exit 1
}
