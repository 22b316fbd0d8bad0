# ----------------------------------------------------------------------------
# wakeup.tcl: wake-up, duty and runt bench at the extreme codes
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts figures.tcl]

# ---------------------------------------------------------------- runs
# The macro is woken at the code pairs that give the lowest and the highest
# frequency that it can hold: the longest PTAT resistor with the DAC at
# zero, and the shortest with the DAC at full scale. Every trimmed part lies
# between them. Each run ramps the supply from zero over its own ramp time
# and then wakes the macro at each {EN rise, awake time} pair. The slow pair
# wakes once, with room for ten periods near 0.4 MHz. The fast pair wakes
# 2 us after a 5 us ramp, 2 us after a disable (about 1 us after RUN falls)
# and after a sleep longer than the rail divider's time constant; its awake
# times differ by about a third of a period, so that EN falls at three
# phases of CLKR. A run at the fast pair starts the gate's registers and the
# shifter's latch at 1. The last two runs raise EN as a fast supply ramp
# ends, at the codes that the trim bench finds at the corner, with room for
# ten periods near 1 MHz.
set tail 4e-6
# A high phase shorter than this fraction of the settled period is a runt.
set runt_fraction 0.3
set runs {
    slow      {31 0}   5e-6    {{7e-6 30e-6}}                                    0
    fast      {0 63}   5e-6    {{7e-6 16e-6} {25e-6 16.35e-6} {71e-6 16.7e-6}}  0
    forced    {0 63}   5e-6    {{7e-6 16e-6}}                                    1
    ramp_1us  trimmed  1e-6    {{1e-6 20e-6}}                                    0
    ramp_200n trimmed  0.2e-6  {{0.2e-6 20e-6}}                                  0
}

# TRIM and FREQ that the trim bench found at each corner in sign-off runs F
# and G.
# They follow the trim, so a change to the circuit that moves a corner's
# codes is carried here by hand.
set trimmed {
    tt       {17 34}
    ss_cold  {30 63}
    ff_hot   {7 0}
}

# A mismatch sample is judged on its duty cycle alone, which needs five
# released periods. It wakes once at each pair and stays awake long enough
# for a wake-up and five periods as at typical (6.3 us and 1.5 us on the
# slow pair, 4.1 us and 0.66 us on the fast one), with at least two periods
# of room. A pair that shows fewer released edges runs again with the awake
# time of the corner run.
set sample_runs {
    slow   {31 0}  5e-6  {{7e-6 17e-6}}  {{7e-6 30e-6}}  0
    fast   {0 63}  5e-6  {{7e-6 9e-6}}   {{7e-6 16e-6}}  0
}
set released_edges 6

# A CLK rise that starts more than this after EN falls is late: the bound on
# the gate's CLKR-to-CLK delay at the slow corner.
set aperture 2e-9

proc en_pwl {wakes} {
    set points "0 0"
    foreach wake $wakes {
        lassign $wake start awake
        set stop [expr {$start + $awake}]
        append points " $start 0 [expr {$start + 1e-9}] {vdd} $stop {vdd} [expr {$stop + 1e-9}] 0"
    }
    return "pwl($points)"
}

# Slave latches of the gate's registers, the release latch and the level
# shifter's latch at 1 when the ramp starts.
proc forced_nodes {root} {
    set nodes {}
    set handle [open [file join $root build gate wake_gate.spice]]
    while {[gets $handle line] >= 0} {
        if {[regexp {^(X\S+)\s.*sky130_fd_sc_hd__dfrt[pn]_1\s*$} $line -> instance]} {
            set instance [string tolower $instance]
            lappend nodes "v(xdut.xgate.$instance.a_1108_47#)" high
            lappend nodes "v(xdut.xgate.$instance.a_1283_21#)" low
        } elseif {[regexp {^(X\S+)\s.*sky130_fd_sc_hd__dlxtn_1\s*$} $line -> instance]} {
            set instance [string tolower $instance]
            lappend nodes "v(xdut.xgate.$instance.a_560_47#)" high
            lappend nodes "v(xdut.xgate.$instance.a_715_21#)" low
        }
    }
    close $handle
    if {[llength $nodes] == 0} {
        error "no registers found in the gate netlist"
    }
    foreach {node level} [list v(xdut.xshifter.shiftb) high v(xdut.xshifter.shifta) low] {
        lappend nodes $node $level
    }
    return $nodes
}

proc write_wake_deck {path trim_code freq_code ramp en_source forced} {
    global root env
    set handle [open $path w]
    puts $handle "* [file tail $path]: Digwake wake-up at held codes"
    foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $root/spice/digwake.spice $root/build/gate/wake_gate.spice \
            $root/benches/fixture.spice] {
        puts $handle ".include [file normalize $file]"
    }
    puts $handle ".param trim=$trim_code freq=$freq_code tramp=$ramp settled=0"
    puts $handle "ven en_drive 0 $en_source"
    puts $handle ".save v(clk) v(en) v(xdut.clkr)"
    if {$forced} {
        foreach {node level} [forced_nodes $root] {
            puts $handle ".ic $node=[expr {$level eq "high" ? 0.3 : 0.0}]"
        }
    }
    puts $handle ".end"
    close $handle
}

# A wake-up run is started and later finished, so that the runs can go side
# by side on several ngspice sessions.
proc start_wake {deck log stop} {
    set session [spice::start $deck $log]
    spice::command session "option temp=$::env(SIGNOFF_TEMP)"
    set analysis "tran 2n $stop 0 50n uic"
    spice::send session $analysis
    return [list $session $analysis]
}

proc finish_wake {job file} {
    lassign $job session analysis
    spice::collect session $analysis
    file delete $file
    spice::command session "set wr_singlescale"
    spice::command session "set wr_vecnames"
    spice::command session "wrdata $file v(clk) v(en) v(xdut.clkr)"
    spice::stop session
    return [measure::read_table $file]
}

# Worst delay from a CLKR rise to the CLK rise that it releases, in ns.
proc clock_delay_ns {table vdd} {
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    set source [measure::crossings $times [measure::column $table v(xdut.clkr)] $half rise]
    set gated [measure::crossings $times [measure::column $table v(clk)] $half rise]
    set worst 0.0
    foreach rise $gated {
        set before ""
        foreach edge $source {
            if {$edge > $rise} break
            set before $edge
        }
        if {$before eq ""} {
            error "CLK rose at $rise s with no CLKR rise before it"
        }
        set worst [expr {max($worst, $rise - $before)}]
    }
    return [expr {$worst * 1e9}]
}

# Writes the deck of one wake-up run and starts it.
proc start_pair {name codes ramp times forced} {
    global folder tail
    lassign $codes trim_code freq_code
    set deck [file join $folder wake_$name.sp]
    write_wake_deck $deck $trim_code $freq_code $ramp [en_pwl $times] $forced
    lassign [lindex $times end] last awake
    set stop [expr {$last + $awake + $tail}]
    return [start_wake $deck [file join $folder ngspice_$name.log] $stop]
}

# Fewest CLK rises between an EN rise and the EN fall after it.
proc fewest_released {table vdd} {
    set times [measure::column $table time]
    set half [expr {$vdd / 2.0}]
    set enable [measure::column $table v(en)]
    set en_falls [measure::crossings $times $enable $half fall]
    set clock_rises [measure::crossings $times [measure::column $table v(clk)] $half rise]
    set fewest ""
    foreach start [measure::crossings $times $enable $half rise] {
        set stop [lindex [measure::after $en_falls $start] 0]
        if {$stop eq ""} {
            set stop [lindex $times end]
        }
        set count 0
        foreach rise [measure::after $clock_rises $start] {
            if {$rise < $stop} {
                incr count
            }
        }
        if {$fewest eq "" || $count < $fewest} {
            set fewest $count
        }
    }
    return [expr {$fewest eq "" ? 0 : $fewest}]
}

# Finishes the started runs and adds their figures up.
proc finish_runs {pending_name vdd} {
    global folder runt_fraction aperture released_edges
    upvar 1 $pending_name pending wake_times wake_times duties duties \
        first_periods first_periods delays delays runts runts late late
    foreach {name codes ramp fallback forced enables job} $pending {
        set table [finish_wake $job [file join $folder wake_$name.txt]]

        # short sample run with too few periods
        if {[llength $fallback] > 0 && [fewest_released $table $vdd] < $released_edges} {
            set again ${name}_again
            set job [start_pair $again $codes $ramp $fallback $forced]
            set table [finish_wake $job [file join $folder wake_$again.txt]]
        }

        set result [figures::wake $table $vdd $enables $runt_fraction 5 $aperture]
        lappend wake_times {*}[dict get $result wake_us]
        lappend duties {*}[dict get $result duty_pct]
        lappend first_periods {*}[dict get $result first_period_pct]
        lappend delays [clock_delay_ns $table $vdd]
        incr runts [dict get $result runts]
        incr late [dict get $result late_edges]
        puts [format "wake_us_$name = %.4f" [tcl::mathfunc::max {*}[dict get $result wake_us]]]
    }
    set pending {}
}

# ---------------------------------------------------------------- main
proc main {} {
    global env root folder runs sample_runs trimmed
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    set wake_times {}
    set duties {}
    set first_periods {}
    set delays {}
    set runts 0
    set late 0

    # One session unless DIGWAKE_WORKERS asks for more, which runs the
    # wake-up runs side by side.
    set workers 1
    if {[info exists env(DIGWAKE_WORKERS)]} {
        set workers $env(DIGWAKE_WORKERS)
        if {![string is integer -strict $workers] || $workers < 1} {
            error "DIGWAKE_WORKERS must be a whole number of at least 1, not '$workers'"
        }
    }

    # runs of this corner or sample, each with its fallback times
    if {$sample} {
        set plan $sample_runs
    } else {
        set corner $env(SIGNOFF_CORNER)
        set plan {}
        foreach {name codes ramp times forced} $runs {
            if {$codes eq "trimmed"} {
                if {![dict exists $trimmed $corner]} {
                    error "no trimmed codes for corner $corner"
                }
                set codes [dict get $trimmed $corner]
            }
            lappend plan $name $codes $ramp $times {} $forced
        }
    }

    set pending {}
    foreach {name codes ramp times fallback forced} $plan {
        lappend pending $name $codes $ramp $fallback $forced [llength $times] \
            [start_pair $name $codes $ramp $times $forced]
        if {[llength $pending] / 7 < $workers} continue
        finish_runs pending $vdd
    }
    finish_runs pending $vdd

    foreach value $wake_times {
        puts [format "wake_us = %.4f" $value]
    }
    foreach value $duties {
        puts [format "duty_pct = %.3f" $value]
    }
    foreach value $first_periods {
        puts [format "first_period_pct = %.3f" $value]
    }
    puts "runt_count = $runts"
    puts "late_edge_count = $late"
    puts [format "clk_delay_ns = %.3f" [tcl::mathfunc::max {*}$delays]]
    puts [format "wake_us_worst = %.4f" [tcl::mathfunc::max {*}$wake_times]]
}

if {[catch main message]} {
    puts stderr "wakeup bench failed: $message"
    exit 1
}
