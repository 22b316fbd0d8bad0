# ----------------------------------------------------------------------------
# measure_test.tcl: known answers and bad inputs for measure.tcl
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts measure.tcl]

# ---------------------------------------------------------------- clocks
test::case "frequency of a 1 MHz square wave" {
    lassign [test::square 1e-6 0.3 1.8 8 1e-9 0.25e-6] times values
    test::near [measure::frequency $times $values 0.9 0 5] 1.0e6 1.0 frequency
}

test::case "frequency of a 1.25 MHz square wave" {
    lassign [test::square 0.8e-6 0.5 1.2 10 1e-9] times values
    test::near [measure::frequency $times $values 0.6 1e-6 6] 1.25e6 1.0 frequency
}

test::case "period drift of a steady clock is zero" {
    lassign [test::square 1e-6 0.5 1.8 8 1e-9 0.25e-6] times values
    test::near [measure::period_drift_pct $times $values 0.9 0 4] 0.0 0.2 drift
}

test::case "period drift of a clock that slows and one that speeds up" {
    foreach {first second expected} {1.0e-6 1.1e-6 10.0  1.1e-6 1.0e-6 -9.0909} {
        set times {}
        set values {}
        set time 0.0
        foreach period [list $first $first $first $second $second $second] {
            lappend times $time [expr {$time + 1e-9}] [expr {$time + $period / 2}] \
                [expr {$time + $period / 2 + 1e-9}]
            lappend values 0.0 1.8 1.8 0.0
            set time [expr {$time + $period}]
        }
        lappend times $time [expr {$time + 1e-9}]
        lappend values 0.0 1.8
        test::near [measure::period_drift_pct $times $values 0.9 0.5e-6 4] $expected 0.01 drift
    }
}

test::case "period drift needs enough periods" {
    lassign [test::square 1e-6 0.5 1.8 3 1e-9] times values
    test::fails "*periods*" {measure::period_drift_pct $times $values 0.9 0 4}
    test::fails "*at least 2*" {measure::period_drift_pct $times $values 0.9 0 1}
}

test::case "duty cycle keeps high time over period" {
    lassign [test::square 1e-6 0.3 1.8 8 1e-9 0.1e-6] times values
    foreach duty [measure::duty_cycles $times $values 0.9 0 5] {
        test::near $duty 30.0 0.15 duty
    }
}

test::case "duty cycle of the inverted wave" {
    lassign [test::square 1e-6 0.7 1.8 8 1e-9 0.1e-6] times values
    test::near [lindex [measure::duty_cycles $times $values 0.9 0 5] 0] 70.0 0.15 duty
}

test::case "crossings interpolate between samples" {
    set times  {0 1 2 3}
    set values {0 1 0 1}
    test::equal [measure::crossings $times $values 0.25 rise] {0.25 2.25} rises
    test::equal [measure::crossings $times $values 0.25 fall] {1.75} falls
}

test::case "too few periods fail" {
    lassign [test::square 1e-6 0.5 1.8 3 1e-9] times values
    test::fails "*periods*" {measure::frequency $times $values 0.9 0 5}
}

test::case "a wave that never crosses fails" {
    test::fails "*periods*" {measure::frequency {0 1 2 3 4 5} {0 0.1 0.2 0.1 0 0.1} 0.9 0 4}
}

test::case "a bad direction fails" {
    test::fails "*direction*" {measure::crossings {0 1} {0 1} 0.5 up}
}

# ---------------------------------------------------------------- pulses
test::case "a low pulse and a narrow pulse are runts" {
    set times  {0 1 2 3 4 5 6 7 8 9 10 11 12 13}
    set values {0 0 1.8 1.8 1.8 0 0 0.8 0 0 1.8 0 0 0}
    set pulses [measure::pulses $times $values 0.18 0 13]
    test::equal [llength $pulses] 3 pulses
    set runts [measure::runts $pulses 1.62 1.5]
    test::equal [llength $runts] 2 runts
    test::equal [lindex $runts 0 0] 7 "first runt start"
}

test::case "whole pulses are not runts" {
    lassign [test::square 1e-6 0.5 1.8 5 1e-9 0.2e-6] times values
    set pulses [measure::pulses $times $values 0.18 0 5e-6]
    test::equal [llength [measure::runts $pulses 1.62 0.2e-6]] 0 runts
}

test::case "a pulse still high at the end is open" {
    set pulses [measure::pulses {0 1 2 3} {0 0 1.8 1.8} 0.18 0 3]
    test::equal [lindex $pulses 0 1] open fall
}

# ---------------------------------------------------------------- settling
test::case "settling of an exponential" {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 0.0 : 2e-6 * (1 - exp(-($time - 1e-6) / 1e-6))}]
    }
    # 2% of the final value, which is itself 1 - exp(-19)
    test::near [measure::settle_time $times $values 1e-6 0.02 1e-6] [expr {-log(0.02) * 1e-6}] 2e-9 settle
}

test::case "a signal that ends moving has not settled" {
    test::fails "*never settled*" {measure::settle_time {0 1 2 3} {0 0 5 1} 0 0.01 1.5}
}

test::case "a zero final value fails" {
    test::fails "*zero*" {measure::settle_time {0 1 2} {1 0.5 0} 0 0.01 0.5}
}

# ---------------------------------------------------------------- averages
test::case "average of a ramp" {
    test::near [measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12 average
}

test::case "average of a partly covered window fails" {
    test::fails "*covers*" {measure::average {0 1 2} {1 1 1} 1 5}
}

# ---------------------------------------------------------------- figures
test::case "deviation keeps its sign" {
    test::near [measure::deviation_pct 0.97e6 1.0e6] -3.0 1e-9 low
    test::near [measure::deviation_pct 1.02e6 1.0e6] 2.0 1e-9 high
}

test::case "worst picks the largest magnitude in either order" {
    test::equal [measure::worst {1.0 -3.0 2.0}] -3.0 "worst of 1 -3 2"
    test::equal [measure::worst {2.0 -3.0 1.0}] -3.0 "worst of 2 -3 1"
    test::equal [measure::worst {-1.0 2.5}] 2.5 "worst of -1 2.5"
    test::equal [measure::worst {2.5 -1.0}] 2.5 "worst of 2.5 -1"
}

test::case "worst of nothing fails" {
    test::fails "*no values*" {measure::worst {}}
}

# ---------------------------------------------------------------- tables
set cases [file join [file dirname [info script]] cases]

test::case "a written table reads back" {
    set table [measure::read_table [file join $cases wave_good.txt]]
    test::equal [measure::column $table time] {0.0 1e-06 2e-06} time
    test::equal [measure::column $table i(vdd)] {-1e-06 -2e-06 -3e-06} current
}

test::case "a missing table fails" {
    test::fails "*no waveform file*" {measure::read_table [file join $cases no_such_wave.txt]}
}

test::case "a garbled number fails" {
    test::fails "*not a number*" {measure::read_table [file join $cases wave_garbled.txt]}
}

test::case "a short row fails" {
    test::fails "*fields*" {measure::read_table [file join $cases wave_short_row.txt]}
}

test::case "an empty table fails" {
    test::fails "*fewer than two rows*" {measure::read_table [file join $cases wave_empty.txt]}
}

test::case "a missing column fails" {
    set table [measure::read_table [file join $cases wave_good.txt]]
    test::fails "*no column*" {measure::column $table v(clk)}
}

# ---------------------------------------------------------------- running mean
test::case "running mean of a ramp and of a rippled level" {
    set means [measure::running_mean {0 1 2 3 4} {0 1 2 3 4} 2]
    test::near [lindex $means 1] 0.5 1e-12 "mean over the first second"
    test::near [lindex $means 4] 3.0 1e-12 "mean over the last two seconds"
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {$index * 1e-8}]
        lappend values [expr {1.0 + 0.05 * sin(2 * acos(-1) * $index * 1e-2)}]
    }
    test::near [lindex [measure::running_mean $times $values 1e-6] end] 1.0 1e-6 "rippled level"
}

test::case "running mean refuses an empty window" {
    test::fails "window must be positive*" {measure::running_mean {0 1} {1 1} 0}
}
