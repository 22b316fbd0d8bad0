# ----------------------------------------------------------------------------
# measure.tcl: waveform figures for the Digwake benches
# ----------------------------------------------------------------------------

namespace eval measure {
    namespace export *
}

# ---------------------------------------------------------------- tables
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name to list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows of data"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' in the waveform (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ---------------------------------------------------------------- crossings
# Times at which values cross level in the given direction (rise or fall),
# linearly interpolated between samples.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length"
    }
    set result {}
    set previous_time  [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set up   [expr {$previous_value < $level && $value >= $level}]
        set down [expr {$previous_value > $level && $value <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

proc measure::after {times start} {
    lmap time $times {expr {$time >= $start ? $time : [continue]}}
}

# ---------------------------------------------------------------- clock figures
# Mean frequency over the first count whole periods that start at or after
# start, from rising crossings of level.
proc measure::frequency {times values level start count} {
    set edges [measure::after [measure::crossings $times $values $level rise] $start]
    if {[llength $edges] < $count + 1} {
        error "only [expr {max(0, [llength $edges] - 1)}] periods after $start s, $count needed"
    }
    set first [lindex $edges 0]
    set last  [lindex $edges $count]
    return [expr {$count / ($last - $first)}]
}

# Mean of the later half of count periods against the earlier half, in
# percent: positive when the clock slows down through the window.
proc measure::period_drift_pct {times values level start count} {
    if {$count < 2} {
        error "period drift needs at least 2 periods, not $count"
    }
    set edges [measure::after [measure::crossings $times $values $level rise] $start]
    if {[llength $edges] < $count + 1} {
        error "only [expr {max(0, [llength $edges] - 1)}] periods after $start s, $count needed"
    }
    set half [expr {$count / 2}]
    set early [expr {([lindex $edges $half] - [lindex $edges 0]) / $half}]
    set late  [expr {([lindex $edges $count] - [lindex $edges [expr {$count - $half}]]) / $half}]
    return [expr {100.0 * ($late - $early) / $early}]
}

# Duty cycle in percent of each of count periods from the first rising
# crossing at or after start.
proc measure::duty_cycles {times values level start count} {
    set rises [measure::after [measure::crossings $times $values $level rise] $start]
    set falls [measure::crossings $times $values $level fall]
    if {[llength $rises] < $count + 1} {
        error "only [expr {max(0, [llength $rises] - 1)}] periods after $start s, $count needed"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [lindex $rises $index]
        set next [lindex $rises [expr {$index + 1}]]
        set fall [lindex [measure::after $falls $rise] 0]
        if {$fall eq "" || $fall > $next} {
            error "period $index from $rise s has no falling edge"
        }
        lappend result [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }
    return $result
}

# ---------------------------------------------------------------- pulses
# Every excursion above low between start and stop, as a list of
# {rise fall peak}. An excursion still high at the end has fall "open".
proc measure::pulses {times values low start stop} {
    set result {}
    set inside 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        if {!$inside && $value > $low} {
            set inside 1
            set rise $time
            set peak $value
        } elseif {$inside} {
            set peak [expr {max($peak, $value)}]
            if {$value <= $low} {
                lappend result [list $rise $time $peak]
                set inside 0
            }
        }
    }
    if {$inside} {
        lappend result [list $rise open $peak]
    }
    return $result
}

# A runt does not reach high, or is narrower than min_width seconds.
proc measure::runts {pulses high min_width} {
    set result {}
    foreach pulse $pulses {
        lassign $pulse rise fall peak
        set short [expr {$fall ne "open" && ($fall - $rise) < $min_width}]
        if {$peak < $high || $short} {
            lappend result $pulse
        }
    }
    return $result
}

# ---------------------------------------------------------------- settling
# Time after start from which values stay within tolerance (a fraction) of
# their final value. The last hold seconds must all lie inside the band, or
# the signal is taken as still moving.
proc measure::settle_time {times values start tolerance hold} {
    set final [lindex $values end]
    set band  [expr {abs($final) * $tolerance}]
    if {$band == 0} {
        error "final value is zero, so a relative band means nothing"
    }
    if {[lindex $times end] <= $start} {
        error "the waveform ends before $start s"
    }
    set settled $start
    foreach time $times value $values {
        if {$time < $start} continue
        if {abs($value - $final) > $band} {
            set settled $time
        }
    }
    if {$settled > [lindex $times end] - $hold} {
        error "never settled: last outside the band at $settled s"
    }
    return [expr {$settled - $start}]
}

# Mean of values over start to stop, by the trapezoid rule.
proc measure::average {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    set area 0.0
    set covered 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $stop} {
            set left  [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            set slope [expr {($value - $previous_value) / double($time - $previous_time)}]
            set at_left  [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area    [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
            set covered [expr {$covered + $right - $left}]
        }
        set previous_time  $time
        set previous_value $value
    }
    if {$covered < 0.999 * ($stop - $start)} {
        error "the waveform covers only $covered s of the $start to $stop s window"
    }
    return [expr {$area / $covered}]
}

# Mean of values over the window before each sample, by the trapezoid
# rule, or over all samples so far where fewer than window seconds lie
# behind. Takes out a ripple whose period is the window.
proc measure::running_mean {times values window} {
    if {$window <= 0} {
        error "window must be positive, not $window"
    }
    set areas {0.0}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        lappend areas [expr {[lindex $areas end] + 0.5 * $step * ([lindex $values $index] + [lindex $values $index-1])}]
    }
    set first [lindex $times 0]
    set back 0
    set means {}
    foreach time $times area $areas value $values {
        set from [expr {max($first, $time - $window)}]
        while {[lindex $times $back+1] <= $from && $back + 1 < [llength $times]} {
            incr back
        }
        if {$time <= $from} {
            lappend means $value
            continue
        }
        set left [lindex $times $back]
        set right [lindex $times $back+1]
        set share [expr {$right > $left ? ($from - $left) / double($right - $left) : 0.0}]
        set share [expr {min(1.0, max(0.0, $share))}]
        set at [expr {[lindex $values $back] + $share * ([lindex $values $back+1] - [lindex $values $back])}]
        set before [expr {[lindex $areas $back] + 0.5 * ($from - $left) * ([lindex $values $back] + $at)}]
        lappend means [expr {($area - $before) / ($time - $from)}]
    }
    return $means
}

# ---------------------------------------------------------------- figures
proc measure::deviation_pct {value reference} {
    if {$reference == 0} {
        error "reference is zero"
    }
    return [expr {100.0 * ($value / double($reference) - 1.0)}]
}

# The value farthest from zero, sign kept. The first of equals wins.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}
