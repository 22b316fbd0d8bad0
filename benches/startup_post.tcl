# ----------------------------------------------------------------------------
# startup_post.tcl: settling figures from the startup bench
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts figures.tcl]

# A working chain gives about 0.8 to 1.5 uA of PTAT current and 0.8 to 1 uA
# of IOSC.
set band      0.02
set hold      5e-6
set ptat_min  0.5e-6
set iosc_min  0.1e-6

# The IOSC replica carries the ring's ripple, so it is read as its mean
# over one period of the ring near 1 MHz.
set ripple 1e-6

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

proc read_run {path} {
    global ripple
    set table [measure::read_table $path]
    dict set table i(vsense_iosc) [measure::running_mean [measure::column $table time] \
        [measure::column $table i(vsense_iosc)] $ripple]
    return $table
}

# ---------------------------------------------------------------- figures
# Each figure is measured on its own, so that a current that never settles
# hides no other figure. A figure that cannot be measured is named on both
# outputs and printed without a value. The PTAT start-up figures carry the
# specification's row, so the script fails when one of them is missing.
set missing_rows 0

proc report {name script} {
    global missing_rows
    if {[catch {uplevel 1 $script} value]} {
        puts "$name not measured: $value"
        puts stderr "$name not measured: $value"
        if {[string match ptat_settle_* $name]} {
            incr missing_rows
        }
        return
    }
    puts [format "%s = %.4f" $name $value]
}

proc main {} {
    global env band hold ptat_min iosc_min dip_start dip_end missing_rows
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

    # first enable after each ramp
    foreach {file start ramp_end} {startup_ramp_10us.txt 12e-6 10e-6 startup_ramp_1ms.txt 1.002e-3 1e-3} {
        set stop [expr {$ramp_end + 30e-6}]
        if {[catch {read_run [file join $folder $file]} table]} {
            report ptat_settle_us [list error $table]
            report iosc_settle_us [list error $table]
            continue
        }
        report ptat_settle_us {figures::settle $table i(vsense_ptat) $start $stop $ptat_min $band $hold}
        report iosc_settle_us {figures::settle $table i(vsense_iosc) $start $stop $iosc_min $band $hold}
    }

    # re-enable 1 us after RUN fell
    if {[catch {read_run [file join $folder startup_ramp_10us.txt]} table]} {
        error $table
    }
    set end [expr {$dip_start - 1e-6}]
    report ptat_restart_us {figures::settle $table i(vsense_ptat) 40e-6 $end $ptat_min $band $hold}
    report iosc_restart_us {figures::settle $table i(vsense_iosc) 40e-6 $end $iosc_min $band $hold}

    # supply dip with RUN high
    set before [expr {$dip_start - 1e-6}]
    foreach {name figure} {i(vsense_ptat) ptat i(vsense_iosc) iosc} {
        if {[catch {dip_recovery $table $name $before $dip_start $dip_end $band $hold} result]} {
            report ${figure}_dip_recover_us [list error $result]
            report ${figure}_dip_min_ua [list error $result]
            continue
        }
        lassign $result recover low
        report ${figure}_dip_recover_us [list set recover]
        report ${figure}_dip_min_ua [list set low]
    }

    if {$missing_rows > 0} {
        error "$missing_rows PTAT start-up figures not measured"
    }
}

if {[catch main message]} {
    puts stderr "startup figures failed: $message"
    exit 1
}
