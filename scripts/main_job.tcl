# ----------------------------------------------------------------------------
# main_job.tcl: trim and wake the macro at typical, reporting as it goes
# ----------------------------------------------------------------------------

# Runs the trim bench and the wake-up bench at tt side by side through
# signoff sim, prints each trim point as its simulation finishes, then the
# codes, the trimmed frequency and the wake-up times. The trim bench runs
# the points that its search needs together, and the wake-up bench its runs,
# on several ngspice sessions of one thread each.

set root [file normalize [file join [file dirname [info script]] ..]]
set config signoff/digwake.toml
set poll_ms 2000
set workers {trim 5 wakeup 3}

proc start_bench {bench} {
    global config
    set command [list signoff sim $config $bench --corner tt --samples 0 -j 1]
    set channel [open "| $command 2>@1" r]
    fconfigure $channel -blocking 0
    return $channel
}

# Lines that a bench printed as name = value, from its own log in the run
# folder.
proc bench_figures {bench} {
    global root
    set log [file join $root build signoff digwake.sim.$bench spec $bench tt command.log]
    if {![file readable $log]} {
        error "the $bench bench left no log at $log"
    }
    set figures [dict create]
    set handle [open $log]
    while {[gets $handle line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    close $handle
    return $figures
}

proc finished {channel} {
    if {[catch {close $channel} message]} {
        return $message
    }
    return ""
}

proc main {} {
    global root poll_ms
    cd $root
    file mkdir build
    set points [file join $root build signoff digwake.sim.trim spec trim tt points.txt]
    file delete $points
    set started [clock milliseconds]
    set ::env(DIGWAKE_WORKERS) [dict get $::workers trim]
    set trim [start_bench trim]
    set ::env(DIGWAKE_WORKERS) [dict get $::workers wakeup]
    set wake [start_bench wakeup]
    unset ::env(DIGWAKE_WORKERS)
    set logs [dict create $trim [open build/main_trim.log w] $wake [open build/main_wakeup.log w]]

    # Follow the trim points until both benches end.
    set shown 0
    set running [list $trim $wake]
    set failures {}
    while {[llength $running] > 0} {
        after $poll_ms
        if {[file readable $points]} {
            set handle [open $points]
            set lines [split [string trim [read $handle]] \n]
            close $handle
            foreach line [lrange $lines $shown end] {
                set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
                puts [format "%5.1f min  %s" $minutes $line]
                flush stdout
            }
            set shown [llength $lines]
        }
        foreach channel $running {
            puts -nonewline [dict get $logs $channel] [read $channel]
            if {[eof $channel]} {
                close [dict get $logs $channel]
                fconfigure $channel -blocking 1
                set message [finished $channel]
                if {$message ne ""} {
                    lappend failures $message
                }
                set running [lsearch -all -inline -not -exact $running $channel]
            }
        }
    }
    # signoff sim ends with an error when a row is missed at tt; the
    # figures are still printed, and the job still fails at the end.
    foreach message $failures {
        puts stderr "signoff sim: [string trim $message]"
    }

    set trimmed [bench_figures trim]
    set woken [bench_figures wakeup]
    puts ""
    puts "TRIM [dict get $trimmed trim_code], FREQ [dict get $trimmed freq_code]"
    puts "trimmed frequency [dict get $trimmed freq_mhz] MHz at 27 C and 1.8 V"
    puts "worst drift [tcl::mathfunc::max {*}[lmap value [dict get $trimmed drift_pct] {expr {abs($value)}}]] %"
    puts "wake-up [dict get $woken wake_us_slow] us at the slowest codes, [dict get $woken wake_us_fast] us at the fastest"
    puts [format "wall time %.1f min" [expr {([clock milliseconds] - $started) / 60000.0}]]
    if {[llength $failures] > 0} {
        error "a row was missed at tt (see build/main_trim.log and build/main_wakeup.log)"
    }
}

if {[catch main message]} {
    puts stderr "main job failed: $message"
    exit 1
}
