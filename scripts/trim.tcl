# ----------------------------------------------------------------------------
# trim.tcl: trim search and held-code sweep of the Digwake macro
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval trim {
    # run timing, seconds
    variable ramp      2e-6
    variable en_delay  0.5e-6
    variable settle    8e-6
    variable periods   4
    variable max_step  20e-9

    # code ranges and the trim point
    variable trim_max  31
    variable freq_max  63
    variable trim_mid  16
    variable freq_mid  32
    variable base      115
    variable target_hz 1.0e6
    variable cold      -40
    variable hot       85
    variable room      27
    variable nominal   1.8
}

# ---------------------------------------------------------------- deck
proc trim::write_deck {path header netlist root} {
    variable ramp
    variable en_delay
    set includes [lmap file [list $header $netlist \
        $root/spice/core.spice $root/spice/digwake.spice $root/build/gate/wake_gate.spice \
        $root/benches/fixture.spice] {file normalize $file}]
    set handle [open $path w]
    puts $handle "* [file tail $path]: one Digwake run for the trim search"
    foreach file $includes {
        if {![file readable $file]} {
            close $handle
            error "missing $file"
        }
        puts $handle ".include $file"
    }
    puts $handle ".param trim=16 freq=32 tramp=$ramp"
    puts $handle "ven en_drive 0 pwl(0 0 [expr {$ramp + $en_delay}] 0 [expr {$ramp + $en_delay + 1e-9}] {vdd})"
    puts $handle ".end"
    close $handle
}

# ---------------------------------------------------------------- one run
# Frequency of CLKR and mean supply current at one temperature, supply and
# pair of codes, from a supply ramp.
proc trim::run_once {session_name folder temp vdd trim_code freq_code} {
    variable ramp
    variable en_delay
    variable settle
    variable periods
    variable max_step
    upvar 1 $session_name session

    # The window holds four periods down to 0.5 MHz, which the slow corner
    # reaches at FREQ 32 during the TRIM search.
    set start [expr {$ramp + $en_delay + $settle}]
    set stop  [expr {$start + ($periods + 1.2) * 1.9e-6}]
    spice::command session "alterparam vdd=$vdd"
    spice::command session "alterparam trim=$trim_code"
    spice::command session "alterparam freq=$freq_code"
    spice::command session "reset"
    spice::command session "option temp=$temp"
    spice::command session "tran 2n $stop 0 $max_step"

    set file [file join $folder "run.txt"]
    file delete $file
    spice::command session "set wr_singlescale"
    spice::command session "set wr_vecnames"
    spice::command session "wrdata $file v(xdut.clkr) i(vdd)"
    set table  [measure::read_table $file]
    set times  [measure::column $table time]
    set clock  [measure::column $table v(xdut.clkr)]
    set supply [measure::column $table i(vdd)]

    set half [expr {$vdd / 2.0}]
    set hz [measure::frequency $times $clock $half $start $periods]
    set edges [measure::after [measure::crossings $times $clock $half rise] $start]
    set idd [expr {-[measure::average $times $supply [lindex $edges 0] [lindex $edges $periods]]}]
    return [dict create hz $hz idd $idd]
}

# ngspice 45 has been seen to exit during a transient late in a long session
# of resets, where the same point runs cleanly in a fresh session. The point
# is then run once more in a new session; a second failure stands.
proc trim::run {session_name folder temp vdd trim_code freq_code} {
    upvar 1 $session_name session
    if {[catch {trim::run_once session $folder $temp $vdd $trim_code $freq_code} result]} {
        if {![string match "ngspice ended*" $result]} {
            error $result
        }
        spice::restart session
        set result [trim::run_once session $folder $temp $vdd $trim_code $freq_code]
    }
    return $result
}

# ---------------------------------------------------------------- search
# Memoised measurement: measure is a command prefix called with
# temp vdd trim freq, returning a dict with hz and idd.
proc trim::point {cache_name measure temp vdd trim_code freq_code} {
    upvar 1 $cache_name cache
    set key [list $temp $vdd $trim_code $freq_code]
    if {![dict exists $cache $key]} {
        dict set cache $key [{*}$measure $temp $vdd $trim_code $freq_code]
    }
    return [dict get $cache $key]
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
    set cold_hz [dict get [trim::point cache $measure $cold $nominal $trim_code $freq_mid] hz]
    set hot_hz  [dict get [trim::point cache $measure $hot  $nominal $trim_code $freq_mid] hz]
    return [expr {$hot_hz / $cold_hz - 1.0}]
}

# TRIM: secant on the end-to-end slope, then the better neighbour.
proc trim::find_trim {cache_name measure} {
    variable trim_mid
    variable trim_max
    upvar 1 $cache_name cache

    set slopes [dict create]
    set first $trim_mid
    dict set slopes $first [trim::slope cache $measure $first]
    set second [expr {[dict get $slopes $first] > 0 ? $first + 8 : $first - 8}]
    dict set slopes $second [trim::slope cache $measure $second]

    set rise [expr {([dict get $slopes $second] - [dict get $slopes $first]) / double($second - $first)}]
    if {$rise == 0} {
        error "TRIM $first and $second give the same slope"
    }
    set guess [trim::clamp [expr {round($first - [dict get $slopes $first] / $rise)}] 0 $trim_max]
    if {![dict exists $slopes $guess]} {
        dict set slopes $guess [trim::slope cache $measure $guess]
    }
    set step [expr {[dict get $slopes $guess] / $rise > 0 ? -1 : 1}]
    set neighbour [expr {$guess + $step}]
    if {$neighbour >= 0 && $neighbour <= $trim_max && ![dict exists $slopes $neighbour]} {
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

# FREQ: secant on frequency against code at 27 C, then the better neighbour.
proc trim::find_freq {cache_name measure trim_code} {
    variable room
    variable nominal
    variable freq_mid
    variable freq_max
    variable base
    variable target_hz
    upvar 1 $cache_name cache

    set found [dict create]
    set first $freq_mid
    dict set found $first [dict get [trim::point cache $measure $room $nominal $trim_code $first] hz]
    set second [expr {round(($base + $first) * $target_hz / [dict get $found $first] - $base)}]
    set second [trim::clamp $second 0 $freq_max]
    if {$second == $first} {
        set second [expr {[dict get $found $first] < $target_hz ? $first + 1 : $first - 1}]
    }
    dict set found $second [dict get [trim::point cache $measure $room $nominal $trim_code $second] hz]

    set rise [expr {([dict get $found $second] - [dict get $found $first]) / double($second - $first)}]
    if {$rise <= 0} {
        error "frequency does not rise with FREQ ($first and $second)"
    }
    set guess [expr {round($first + ($target_hz - [dict get $found $first]) / $rise)}]
    set guess [trim::clamp $guess 0 $freq_max]
    if {![dict exists $found $guess]} {
        dict set found $guess [dict get [trim::point cache $measure $room $nominal $trim_code $guess] hz]
    }
    set neighbour [expr {[dict get $found $guess] < $target_hz ? $guess + 1 : $guess - 1}]
    if {$neighbour >= 0 && $neighbour <= $freq_max && ![dict exists $found $neighbour]} {
        dict set found $neighbour [dict get [trim::point cache $measure $room $nominal $trim_code $neighbour] hz]
    }

    set best $guess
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
