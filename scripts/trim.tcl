# ----------------------------------------------------------------------------
# trim.tcl: trim search and held-code sweep of the Digwake macro
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] probes.tcl]

namespace eval trim {
    # run timing, seconds
    variable ramp         2e-6
    variable en_delay     0.5e-6
    variable settle       5.5e-6
    variable settle_turns 2
    variable ramp_settle  30e-6
    variable periods      3
    variable period_room  1.15

    # A settled point whose later periods differ from its earlier ones by
    # more than this, in percent, did not start from the running state (the
    # operating point of a self-biased loop is not unique) and is run again
    # from a supply ramp. It is a guard against gross errors; the trim_start
    # row holds the accuracy of a settled point.
    variable unsettled_pct 0.5
    variable max_step     50e-9
    variable period_guess 1.6e-6

    # ring node pulled low in the operating point, so that the ring starts
    # at once from a settled bias instead of resting on its balance point
    variable kick_node    osc1

    # command that runs a list of points at once, or none
    variable batch        ""

    # code ranges and the trim point
    variable trim_max  31
    variable freq_max  63
    variable trim_mid  16
    variable freq_mid  32
    variable base      101
    variable target_hz 1.0e6

    # The end-to-end slope falls by 0.48 to 0.60 points for each TRIM code at
    # every corner and sample, and the ring's frequency follows IOSC to the
    # power of about 0.9. Both only place the first codes that the search runs.
    variable trim_rise -0.005
    variable dac_power 0.9

    # a code whose error is under this fraction of one code's step is kept
    # without running its neighbour
    variable near      0.3
    variable cold      -40
    variable hot       85
    variable room      27
    variable nominal   1.8
}

# ---------------------------------------------------------------- deck
proc trim::write_deck {path header netlist root} {
    variable ramp
    variable en_delay
    variable kick_node
    set includes [lmap file [list $header $netlist \
        $root/spice/digwake.spice $root/build/gate/wake_gate.spice \
        $root/benches/fixture.spice] {file normalize $file}]
    set handle [open $netlist]
    set ring [probes::ring [read $handle] xdut.xcore]
    close $handle
    set handle [open $path w]
    puts $handle "* [file tail $path]: one Digwake run for the trim search"
    foreach file $includes {
        if {![file readable $file]} {
            close $handle
            error "missing $file"
        }
        puts $handle ".include $file"
    }
    set enable [expr {$ramp + $en_delay}]
    puts $handle ".param trim=16 freq=32 tramp=$ramp settled=1"
    puts $handle "ven en_drive 0 pwl(0 {vdd*settled} $enable {vdd*settled} [expr {$enable + 1e-9}] {vdd})"
    puts $handle ".ic v([dict get $ring $kick_node])=0"
    puts $handle ".save v(xdut.clkr) i(vdd)"
    puts $handle ".end"
    close $handle
}

# ---------------------------------------------------------------- one run
# Frequency of CLKR and mean supply current at one temperature, supply and
# pair of codes. A settled run starts from the operating point of the
# running macro; a ramp run ramps the supply from zero and enables after it.
# A run is started and then finished, so that several sessions can run at
# once.
proc trim::start_run {session_name temp vdd trim_code freq_code mode period} {
    variable ramp
    variable en_delay
    variable settle
    variable settle_turns
    variable ramp_settle
    variable periods
    variable max_step
    upvar 1 $session_name session

    switch -- $mode {
        settled {
            set start [expr {max($settle, $settle_turns * $period)}]
            set settled 1
        }
        ramp {
            set start [expr {$ramp + $en_delay + $ramp_settle}]
            set settled 0
        }
        default {
            error "unknown run mode '$mode'"
        }
    }
    set stop [expr {$start + ($periods + 0.5) * $period}]
    spice::command session "alterparam vdd=$vdd"
    spice::command session "alterparam trim=$trim_code"
    spice::command session "alterparam freq=$freq_code"
    spice::command session "alterparam settled=$settled"
    spice::command session "reset"
    spice::command session "option temp=$temp"
    set analysis "tran 2n $stop 0 $max_step"
    spice::send session $analysis
    return [dict create start $start vdd $vdd analysis $analysis]
}

proc trim::finish_run {session_name job file} {
    variable periods
    upvar 1 $session_name session
    spice::collect session [dict get $job analysis]

    file delete $file
    spice::command session "set wr_singlescale"
    spice::command session "set wr_vecnames"
    spice::command session "wrdata $file v(xdut.clkr) i(vdd)"
    set table  [measure::read_table $file]
    set times  [measure::column $table time]
    set clock  [measure::column $table v(xdut.clkr)]
    set supply [measure::column $table i(vdd)]

    set start [dict get $job start]
    set half [expr {[dict get $job vdd] / 2.0}]
    set hz [measure::frequency $times $clock $half $start $periods]
    set drift [measure::period_drift_pct $times $clock $half $start $periods]
    if {abs($drift) > $trim::unsettled_pct} {
        error [format "unsettled: the period moved %.3f%% within the window" $drift]
    }
    set edges [measure::after [measure::crossings $times $clock $half rise] $start]
    set idd [expr {-[measure::average $times $supply [lindex $edges 0] [lindex $edges $periods]]}]
    return [dict create hz $hz idd $idd]
}

proc trim::run_once {session_name folder temp vdd trim_code freq_code mode period} {
    upvar 1 $session_name session
    set job [trim::start_run session $temp $vdd $trim_code $freq_code $mode $period]
    return [trim::finish_run session $job [file join $folder run.txt]]
}

# What to change before a failed point runs once more: a settled point with
# no clock, or whose period still moved, runs from a supply ramp; a window
# that held too few periods runs with the period doubled. ngspice 45 has been
# seen to exit during a transient late in a long session of resets, where the
# same point runs cleanly in a fresh session, so the session is restarted.
# Any other failure stands. Returns the mode and period for the next run.
proc trim::retry {session_name message mode period} {
    upvar 1 $session_name session
    if {[string match "ngspice ended*" $message]} {
        spice::restart session
    } elseif {[string match "only 0 periods after *" $message] && $mode eq "settled"} {
        set mode ramp
    } elseif {[string match "only * periods after *" $message]} {
        set period [expr {2.0 * $period}]
    } elseif {[string match "unsettled:*" $message] && $mode eq "settled"} {
        set mode ramp
    } else {
        error $message
    }
    return [list $mode $period]
}

# The window is sized from the last period seen, with room for a point 15%
# slower. A point that fails runs again as trim::retry says, at most twice,
# because a settled point that first held too few periods can then show that
# it had not settled, and only a run from a supply ramp measures it.
proc trim::run {session_name folder temp vdd trim_code freq_code {mode settled}} {
    variable period_guess
    upvar 1 $session_name session
    set period $period_guess
    set retries 0
    while {[catch {trim::run_once session $folder $temp $vdd $trim_code $freq_code $mode $period} result]} {
        if {[incr retries] > 2} {
            error $result
        }
        lassign [trim::retry session $result $mode $period] mode period
    }
    set period_guess [expr {$trim::period_room / [dict get $result hz]}]
    dict set result mode $mode
    return $result
}

# ---------------------------------------------------------------- search
# Memoised measurement: measure is a command prefix called with
# temp vdd trim freq, returning a dict with hz and idd. Where trim::batch
# names a command, the points that the search needs together are handed to
# it at once as a list of {temp vdd trim freq}, and it returns their
# results in that order.
proc trim::point {cache_name measure temp vdd trim_code freq_code} {
    upvar 1 $cache_name cache
    set key [list $temp $vdd $trim_code $freq_code]
    if {![dict exists $cache $key]} {
        dict set cache $key [{*}$measure $temp $vdd $trim_code $freq_code]
    }
    return [dict get $cache $key]
}

proc trim::prefetch {cache_name points} {
    variable batch
    upvar 1 $cache_name cache
    if {$batch eq ""} {
        return
    }
    set missing {}
    foreach point $points {
        if {![dict exists $cache $point] && $point ni $missing} {
            lappend missing $point
        }
    }
    if {[llength $missing] == 0} {
        return
    }
    foreach point $missing result [{*}$batch $missing] {
        dict set cache $point $result
    }
}

proc trim::clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# End-to-end slope f(hot)/f(cold) - 1 at one TRIM code.
proc trim::slope {cache_name measure trim_code} {
    variable cold
    variable hot
    variable nominal
    variable freq_mid
    upvar 1 $cache_name cache
    trim::prefetch cache [list [list $cold $nominal $trim_code $freq_mid] [list $hot $nominal $trim_code $freq_mid]]
    set cold_hz [dict get [trim::point cache $measure $cold $nominal $trim_code $freq_mid] hz]
    set hot_hz  [dict get [trim::point cache $measure $hot  $nominal $trim_code $freq_mid] hz]
    return [expr {$hot_hz / $cold_hz - 1.0}]
}

# TRIM: a first step by the slope's usual change per code, then a secant on
# the end-to-end slope, then the better neighbour.
proc trim::find_trim {cache_name measure} {
    variable trim_mid
    variable trim_max
    variable trim_rise
    upvar 1 $cache_name cache

    set slopes [dict create]
    set first $trim_mid
    dict set slopes $first [trim::slope cache $measure $first]
    set second [expr {round($first - [dict get $slopes $first] / $trim_rise)}]
    if {$second == $first} {
        set second [expr {[dict get $slopes $first] / $trim_rise > 0 ? $first - 1 : $first + 1}]
    }
    set second [trim::clamp $second 0 $trim_max]
    dict set slopes $second [trim::slope cache $measure $second]

    set rise [expr {([dict get $slopes $second] - [dict get $slopes $first]) / double($second - $first)}]
    if {$rise == 0} {
        error "TRIM $first and $second give the same slope"
    }
    set guess [trim::clamp [expr {round($first - [dict get $slopes $first] / $rise)}] 0 $trim_max]
    if {![dict exists $slopes $guess]} {
        dict set slopes $guess [trim::slope cache $measure $guess]
    }
    # The neighbour is run only where the secant leaves it a chance of
    # being nearer zero.
    set step [expr {[dict get $slopes $guess] / $rise > 0 ? -1 : 1}]
    set neighbour [expr {$guess + $step}]
    set close [expr {abs([dict get $slopes $guess]) < $trim::near * abs($rise)}]
    if {!$close && $neighbour >= 0 && $neighbour <= $trim_max && ![dict exists $slopes $neighbour]} {
        dict set slopes $neighbour [trim::slope cache $measure $neighbour]
    }

    set best $guess
    dict for {code value} $slopes {
        if {abs($value) < abs([dict get $slopes $best])} {
            set best $code
        }
    }
    return $best
}

# FREQ: the first code from the 27 C frequency at FREQ 32, read between the
# slope points of the found TRIM, and the DAC's law; then one code at a time
# towards the target until two neighbours bracket it, and the nearer of them.
proc trim::find_freq {cache_name measure trim_code} {
    variable cold
    variable hot
    variable room
    variable nominal
    variable freq_mid
    variable freq_max
    variable base
    variable dac_power
    variable target_hz
    upvar 1 $cache_name cache

    set cold_hz [dict get [trim::point cache $measure $cold $nominal $trim_code $freq_mid] hz]
    set hot_hz  [dict get [trim::point cache $measure $hot  $nominal $trim_code $freq_mid] hz]
    set estimate [expr {$cold_hz + ($hot_hz - $cold_hz) * ($room - $cold) / double($hot - $cold)}]
    set code [expr {round(($base + $freq_mid) * pow($target_hz / $estimate, 1.0 / $dac_power) - $base)}]
    set code [trim::clamp $code 0 $freq_max]

    set found [dict create $code [dict get [trim::point cache $measure $room $nominal $trim_code $code] hz]]
    set step [expr {[dict get $found $code] < $target_hz ? 1 : -1}]
    while {$code + $step >= 0 && $code + $step <= $freq_max} {
        set next [expr {$code + $step}]
        dict set found $next [dict get [trim::point cache $measure $room $nominal $trim_code $next] hz]
        if {([dict get $found $next] - [dict get $found $code]) * $step <= 0} {
            error "frequency does not rise with FREQ ($code and $next)"
        }
        if {([dict get $found $next] < $target_hz ? 1 : -1) != $step} {
            break
        }
        set code $next
    }

    set best $code
    dict for {code value} $found {
        if {abs($value - $target_hz) < abs([dict get $found $best] - $target_hz)} {
            set best $code
        }
    }
    return $best
}

proc trim::search {cache_name measure} {
    upvar 1 $cache_name cache
    set trim_code [trim::find_trim cache $measure]
    set freq_code [trim::find_freq cache $measure $trim_code]
    return [list $trim_code $freq_code]
}

# ---------------------------------------------------------------- sweep
# Figures at held codes: frequency and current at 27 C, drift against
# 27 C, and supply sensitivity against 1.8 V at each of three temperatures.
proc trim::sweep {cache_name measure trim_code freq_code} {
    variable room
    variable cold
    variable hot
    variable nominal
    upvar 1 $cache_name cache

    set points {}
    foreach temp [list $room $cold -20 0 50 70 $hot] {
        lappend points [list $temp $nominal $trim_code $freq_code]
    }
    foreach temp [list $cold $room $hot] {
        foreach vdd {1.62 1.98} {
            lappend points [list $temp $vdd $trim_code $freq_code]
        }
    }
    trim::prefetch cache $points

    set reference [trim::point cache $measure $room $nominal $trim_code $freq_code]
    set figures [dict create freq_mhz [expr {[dict get $reference hz] / 1e6}] \
        active_ua [expr {[dict get $reference idd] * 1e6}]]

    foreach temp [list $cold -20 0 50 70 $hot] {
        set hz [dict get [trim::point cache $measure $temp $nominal $trim_code $freq_code] hz]
        dict lappend figures drift_pct [measure::deviation_pct $hz [dict get $reference hz]]
        dict lappend figures drift_temp $temp
    }
    foreach temp [list $cold $room $hot] {
        set centre [dict get [trim::point cache $measure $temp $nominal $trim_code $freq_code] hz]
        foreach vdd {1.62 1.98} {
            set hz [dict get [trim::point cache $measure $temp $vdd $trim_code $freq_code] hz]
            dict lappend figures supply_pct [measure::deviation_pct $hz $centre]
            dict lappend figures supply_at "${temp}C_${vdd}V"
        }
    }
    return $figures
}
