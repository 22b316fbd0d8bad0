# ----------------------------------------------------------------------------
# figures_test.tcl: wake-up and settling figures on made-up waveforms
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts figures.tcl]

# Table with EN rising at en_time and CLK a 1 MHz, 40% wave from clk_start,
# plus optional extra pulses {start width height}.
proc wake_table {en_time clk_start extra} {
    set times {}
    set en {}
    set clk {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend en [expr {$time >= $en_time ? 1.8 : 0.0}]
        set level 0.0
        if {$time >= $clk_start} {
            set phase [expr {fmod($time - $clk_start, 1e-6)}]
            if {$phase < 0.4e-6} {
                set level 1.8
            }
        }
        foreach pulse $extra {
            lassign $pulse start width height
            if {$time >= $start && $time < $start + $width} {
                set level $height
            }
        }
        lappend clk $level
    }
    return [dict create time $times v(clk) $clk v(en) $en]
}

test::case "wake time, duty and no runts on a clean release" {
    set result [figures::wake [wake_table 2e-6 9.5e-6 {}] 1.8 1 0.3 5 2e-9]
    test::near [lindex [dict get $result wake_us] 0] 7.5 0.002 wake_us
    foreach duty [dict get $result duty_pct] {
        test::near $duty 40.0 0.2 duty
    }
    test::equal [llength [dict get $result duty_pct]] 5 "duty count"
    test::equal [dict get $result runts] 0 runts
}

test::case "a narrow pulse and a low pulse are runts" {
    set extra {{5e-6 0.1e-6 1.8} {6e-6 0.4e-6 1.0}}
    set result [figures::wake [wake_table 2e-6 9.5e-6 $extra] 1.8 1 0.3 5 2e-9]
    test::equal [dict get $result runts] 2 runts
}

test::case "a whole pulse before EN is a runt" {
    set result [figures::wake [wake_table 3e-6 9.5e-6 {{1e-6 0.5e-6 1.8}}] 1.8 1 0.3 5 2e-9]
    test::equal [dict get $result runts] 1 runts
}

test::case "no released edge fails" {
    test::fails "*no released edge*" {figures::wake [wake_table 2e-6 30e-6 {}] 1.8 1 0.3 5 2e-9}
}

test::case "a missing EN rise fails" {
    test::fails "*EN rose 1 times, 2 expected*" {figures::wake [wake_table 2e-6 9.5e-6 {}] 1.8 2 0.3 5 2e-9}
}

# Table with EN high from en_rise to en_fall, and CLK released at clk_start
# with its first period stretched by stretch (a fraction) and its edges
# going on until clk_stop, 1 MHz and 50% otherwise.
proc disable_table {en_rise en_fall clk_start stretch clk_stop} {
    set edges [list $clk_start]
    set edge [expr {$clk_start + 1e-6 * (1 + $stretch)}]
    while {$edge < $clk_stop} {
        lappend edges $edge
        set edge [expr {$edge + 1e-6}]
    }
    set times {}
    set en {}
    set clk {}
    for {set index 0} {$index <= 30000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend en [expr {$time >= $en_rise && $time < $en_fall ? 1.8 : 0.0}]
        set level 0.0
        foreach rise $edges {
            if {$time >= $rise && $time < $rise + 0.5e-6} {
                set level 1.8
            }
        }
        lappend clk $level
    }
    return [dict create time $times v(clk) $clk v(en) $en]
}

test::case "a stretched first period is measured against the settled period" {
    set result [figures::wake [disable_table 1e-6 20e-6 5e-6 0.10 20e-6] 1.8 1 0.3 5 2e-9]
    test::near [lindex [dict get $result first_period_pct] 0] 10.0 0.1 first_period_pct
    test::equal [dict get $result late_edges] 0 late_edges
}

test::case "a shortened first period reads negative" {
    set result [figures::wake [disable_table 1e-6 20e-6 5e-6 -0.05 20e-6] 1.8 1 0.3 5 2e-9]
    test::near [lindex [dict get $result first_period_pct] 0] -5.0 0.1 first_period_pct
}

test::case "edges after EN falls count as late beyond the aperture only" {
    # EN falls at 20.2 us, 0.2 us after an edge: the rises at 21 and 22 us are late
    set result [figures::wake [disable_table 1e-6 20.2e-6 5e-6 0 22.5e-6] 1.8 1 0.3 5 2e-9]
    test::equal [dict get $result late_edges] 2 late_edges
    # EN falls 1 ns after the edge at 20 us starts: inside the aperture
    set result [figures::wake [disable_table 1e-6 20.0005e-6 5e-6 0 20.4e-6] 1.8 1 0.3 5 2e-9]
    test::equal [dict get $result late_edges] 0 "late_edges inside the aperture"
}

test::case "too few released edges before EN falls fails" {
    test::fails "*released edges before EN falls*" {
        figures::wake [disable_table 1e-6 9.2e-6 5e-6 0 12e-6] 1.8 1 0.3 5 2e-9
    }
}

test::case "the runt width follows the settled period" {
    # 2 MHz at 50%: 0.25 us high phases are whole pulses, a 0.1 us pulse is a runt
    set times {}
    set en {}
    set clk {}
    for {set index 0} {$index <= 12000} {incr index} {
        set time [expr {$index * 1e-9}]
        lappend times $time
        lappend en [expr {$time >= 1e-6 ? 1.8 : 0.0}]
        set level 0.0
        if {$time >= 4e-6 && fmod($time - 4e-6, 0.5e-6) < 0.25e-6} {
            set level 1.8
        }
        if {$time >= 11e-6 && $time < 11.1e-6} {
            set level 1.8
        }
        lappend clk $level
    }
    set table [dict create time $times v(clk) $clk v(en) $en]
    test::equal [dict get [figures::wake $table 1.8 1 0.3 5 2e-9] runts] 0 "runts at 2 MHz"
    lset clk 11500 1.8
    for {set index 11500} {$index < 11600} {incr index} {
        lset clk $index 1.8
    }
    for {set index 11600} {$index < 11800} {incr index} {
        lset clk $index 0.0
    }
    set table [dict create time $times v(clk) $clk v(en) $en]
    test::equal [dict get [figures::wake $table 1.8 1 0.3 5 2e-9] runts] 1 "a 0.1 us pulse at 2 MHz"
}

# Table with RUN rising at run_time and a current that settles from zero
# with the given time constant to final.
proc settle_table {run_time tau final} {
    set times {}
    set run {}
    set current {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 5e-9}]
        lappend times $time
        lappend run [expr {$time >= $run_time ? 1.8 : 0.0}]
        lappend current [expr {$time < $run_time ? 0.0 : $final * (1 - exp(-($time - $run_time) / $tau))}]
    }
    return [dict create time $times v(run) $run i(x) $current]
}

test::case "settling of a started chain" {
    set table [settle_table 2e-6 0.5e-6 2e-6]
    # 2% band about a final value that is itself 1 - exp(-36) of the target
    test::near [figures::settle $table i(x) 1e-6 20e-6 0.5e-6 0.02 5e-6] [expr {-log(0.02) * 0.5}] 0.01 settle_us
}

test::case "a dead chain fails" {
    set table [settle_table 2e-6 0.5e-6 1e-9]
    test::fails "*under the floor*" {figures::settle $table i(x) 1e-6 20e-6 0.5e-6 0.02 5e-6}
}

test::case "a RUN that never rises fails" {
    set table [settle_table 30e-6 0.5e-6 2e-6]
    test::fails "*RUN never rose*" {figures::settle $table i(x) 1e-6 20e-6 0.5e-6 0.02 5e-6}
}
