# ----------------------------------------------------------------------------
# figures.tcl: bench figures built from the waveform measures
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval figures {}

# ---------------------------------------------------------------- wake-up
# Wake-up time, duty cycle of the first periods and runt count from a run
# with v(clk) and v(en). Every EN rise must be followed by a released edge.
# A pulse narrower than runt_fraction of the shortest settled period, one
# that stays below 90% of vdd, and any pulse that starts before the first EN
# rise count as runts. A CLK rise that
# starts more than aperture seconds after EN falls is a late edge. The first
# released period is compared with the mean of the last three periods
# before EN falls, or before the run ends.
proc figures::wake {table vdd expected_enables runt_fraction periods aperture} {
    set times  [measure::column $table time]
    set clock  [measure::column $table v(clk)]
    set enable [measure::column $table v(en)]
    set half   [expr {$vdd / 2.0}]

    set en_rises [measure::crossings $times $enable $half rise]
    set en_falls [measure::crossings $times $enable $half fall]
    if {[llength $en_rises] != $expected_enables} {
        error "EN rose [llength $en_rises] times, $expected_enables expected"
    }
    set clock_rises [measure::crossings $times $clock $half rise]
    set wake_us {}
    set duty_pct {}
    set first_period_pct {}
    set shortest ""
    foreach start $en_rises {
        set released [measure::after $clock_rises $start]
        set first [lindex $released 0]
        if {$first eq ""} {
            error "no released edge after EN at $start s"
        }
        lappend wake_us [expr {($first - $start) * 1e6}]
        lappend duty_pct {*}[measure::duty_cycles $times $clock $half $first $periods]

        set stop [lindex [measure::after $en_falls $start] 0]
        if {$stop eq ""} {
            set stop [lindex $times end]
        }
        set awake {}
        foreach rise $released {
            if {$rise < $stop} {
                lappend awake $rise
            }
        }
        if {[llength $awake] < 6} {
            error "only [llength $awake] released edges before EN falls at $stop s, 6 needed"
        }
        set first_period [expr {[lindex $awake 1] - [lindex $awake 0]}]
        set settled [expr {([lindex $awake end] - [lindex $awake end-3]) / 3.0}]
        lappend first_period_pct [measure::deviation_pct $first_period $settled]
        if {$shortest eq "" || $settled < $shortest} {
            set shortest $settled
        }
    }

    set late 0
    foreach fall $en_falls {
        set next [lindex [measure::after $en_rises $fall] 0]
        foreach rise [measure::after $clock_rises [expr {$fall + $aperture}]] {
            if {$next ne "" && $rise >= $next} break
            incr late
        }
    }

    set pulses [measure::pulses $times $clock [expr {0.1 * $vdd}] 0 [lindex $times end]]
    set runt_width [expr {$runt_fraction * $shortest}]
    set runts [llength [measure::runts $pulses [expr {0.9 * $vdd}] $runt_width]]
    foreach pulse $pulses {
        if {[lindex $pulse 0] < [lindex $en_rises 0]} {
            incr runts
        }
    }
    return [dict create wake_us $wake_us duty_pct $duty_pct runts $runts \
        late_edges $late first_period_pct $first_period_pct]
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
