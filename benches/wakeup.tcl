# ----------------------------------------------------------------------------
# wakeup.tcl: wake-up, duty and runt bench at held codes
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts figures.tcl]

# ---------------------------------------------------------------- timing
# Supply ramp from zero, then three wake-ups: the first after the ramp, the
# second 2 us after a disable (about 1 us after RUN falls), the third after
# a sleep longer than the rail divider's time constant.
set ramp       5e-6
set awake      16e-6
set enables    {7e-6 25e-6 71e-6}
set forced_enable 7e-6
set tail       4e-6
set runt_width 0.3e-6

proc bench_point {temp vdd trim_code freq_code} {
    upvar #0 session session folder folder
    return [trim::run session $folder $temp $vdd $trim_code $freq_code]
}

proc en_pwl {enables awake} {
    set points "0 0"
    foreach start $enables {
        set stop [expr {$start + $awake}]
        append points " $start 0 [expr {$start + 1e-9}] {vdd} $stop {vdd} [expr {$stop + 1e-9}] 0"
    }
    return "pwl($points)"
}

# Slave latches of the gate's registers at 1, and the level shifter's latch
# at 1, when the ramp starts.
proc forced_nodes {root} {
    set nodes {}
    set handle [open [file join $root build gate wake_gate.spice]]
    while {[gets $handle line] >= 0} {
        if {[regexp {^(X\S+)\s.*sky130_fd_sc_hd__dfrt[pn]_1\s*$} $line -> instance]} {
            set instance [string tolower $instance]
            lappend nodes "v(xdut.xgate.$instance.a_1108_47#)" high
            lappend nodes "v(xdut.xgate.$instance.a_1283_21#)" low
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
            $root/spice/core.spice $root/spice/digwake.spice $root/build/gate/wake_gate.spice \
            $root/benches/fixture.spice] {
        puts $handle ".include [file normalize $file]"
    }
    puts $handle ".param trim=$trim_code freq=$freq_code tramp=$ramp"
    puts $handle "ven en_drive 0 $en_source"
    if {$forced} {
        foreach {node level} [forced_nodes $root] {
            puts $handle ".ic $node=[expr {$level eq "high" ? 0.3 : 0.0}]"
        }
    }
    puts $handle ".end"
    close $handle
}

proc run_wake {deck log stop folder} {
    set session [spice::start $deck $log]
    spice::command session "option temp=$::env(SIGNOFF_TEMP)"
    spice::command session "tran 2n $stop 0 20n uic"
    set file [file join $folder wake.txt]
    file delete $file
    spice::command session "set wr_singlescale"
    spice::command session "set wr_vecnames"
    spice::command session "wrdata $file v(clk) v(en)"
    spice::stop session
    return [measure::read_table $file]
}

# ---------------------------------------------------------------- main
proc main {} {
    global env root folder session ramp awake enables forced_enable tail runt_width
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    # codes at 27 C and 1.8 V, as the trim bench finds them
    set deck [file join $folder trim_run.sp]
    trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    set session [spice::start $deck [file join $folder ngspice_trim.log]]
    set cache [dict create]
    lassign [trim::search cache bench_point] trim_code freq_code
    set trimmed [trim::point cache bench_point $trim::room $trim::nominal $trim_code $freq_code]
    spice::stop session

    # three wake-ups from a clean ramp
    set deck [file join $folder wake.sp]
    write_wake_deck $deck $trim_code $freq_code $ramp [en_pwl $enables $awake] 0
    set stop [expr {[lindex $enables end] + $awake + $tail}]
    set clean [figures::wake [run_wake $deck [file join $folder ngspice_wake.log] $stop $folder] \
        $vdd [llength $enables] $runt_width 5]

    # one wake-up with the registers and shifter latch starting at 1
    set deck [file join $folder wake_forced.sp]
    write_wake_deck $deck $trim_code $freq_code $ramp [en_pwl [list $forced_enable] $awake] 1
    set stop [expr {$forced_enable + $awake + $tail}]
    set forced [figures::wake [run_wake $deck [file join $folder ngspice_forced.log] $stop $folder] \
        $vdd 1 $runt_width 5]

    puts "trim_code = $trim_code"
    puts "freq_code = $freq_code"
    puts [format "freq_mhz_trimmed = %.6f" [expr {[dict get $trimmed hz] / 1e6}]]
    foreach value [concat [dict get $clean wake_us] [dict get $forced wake_us]] {
        puts [format "wake_us = %.4f" $value]
    }
    foreach value [concat [dict get $clean duty_pct] [dict get $forced duty_pct]] {
        puts [format "duty_pct = %.3f" $value]
    }
    puts "runt_count = [expr {[dict get $clean runts] + [dict get $forced runts]}]"
    puts [format "wake_us_worst = %.4f" [tcl::mathfunc::max {*}[dict get $clean wake_us] {*}[dict get $forced wake_us]]]
}

if {[catch main message]} {
    puts stderr "wakeup bench failed: $message"
    exit 1
}
