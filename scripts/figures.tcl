# ----------------------------------------------------------------------------
# figures.tcl: bench figures built from the waveform measures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {}

# ---------------------------------------------------------------- wake-up
# Wake-up time, duty cycle of the first periods and runt count from a run
# with v(clk) and v(en). Every EN rise must be followed by a released edge.
# A pulse narrower than runt_width, one that stays below 90% of vdd, and any
# pulse that starts before the first EN rise count as runts.
proc figures::wake {table vdd expected_enables runt_width periods} {
    set times  [measure::column $table time]
    set clock  [measure::column $table v(clk)]
    set enable [measure::column $table v(en)]
    set half   [expr {$vdd / 2.0}]

    set en_rises [measure::crossings $times $enable $half rise]
    if {[llength $en_rises] != $expected_enables} {
        error "EN rose [llength $en_rises] times, $expected_enables expected"
    }
    set clock_rises [measure::crossings $times $clock $half rise]
    set wake_us {}
    set duty_pct {}
    foreach start $en_rises {
        set first [lindex [measure::after $clock_rises $start] 0]
        if {$first eq ""} {
            error "no released edge after EN at $start s"
        }
        lappend wake_us [expr {($first - $start) * 1e6}]
        lappend duty_pct {*}[measure::duty_cycles $times $clock $half $first $periods]
    }

    set pulses [measure::pulses $times $clock [expr {0.1 * $vdd}] 0 [lindex $times end]]
    set runts [llength [measure::runts $pulses [expr {0.9 * $vdd}] $runt_width]]
    foreach pulse $pulses {
        if {[lindex $pulse 0] < [lindex $en_rises 0]} {
            incr runts
        }
    }
    return [dict create wake_us $wake_us duty_pct $duty_pct runts $runts]
}

# ---------------------------------------------------------------- settling
# Settling time in us of column name after the first RUN rise at or after
# start, with the final value taken at stop. A final value below floor means
# the chain never started, which is an error rather than a figure.
proc figures::settle {table name start stop floor band hold} {
    set times [measure::column $table time]
    set run   [measure::column $table v(run)]
    set edge  [lindex [measure::after [measure::crossings $times $run 0.9 rise] $start] 0]
    if {$edge eq ""} {
        error "RUN never rose after $start s"
    }
    set window_times  {}
    set window_values {}
    foreach time $times value [measure::column $table $name] {
        if {$time >= $edge && $time <= $stop} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_values] < 2} {
        error "no samples of $name between $edge and $stop s"
    }
    if {[lindex $window_values end] < $floor} {
        error "$name ends at [lindex $window_values end], under the floor of $floor"
    }
    return [expr {1e6 * [measure::settle_time $window_times $window_values $edge $band $hold]}]
}
