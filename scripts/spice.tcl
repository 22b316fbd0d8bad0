# ----------------------------------------------------------------------------
# spice.tcl: one ngspice session driven through a pipe
# ----------------------------------------------------------------------------

namespace eval spice {
    variable marker "@@spice-done@@"
}

# Starts ngspice on a deck that has no .control section. Standard error goes
# to log, which is read after every command for errors.
proc spice::start {deck log} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    ::close [::open $log w]
    set channel [::open [list | ngspice -p $deck 2>> $log] r+]
    fconfigure $channel -buffering line -blocking 1
    set session [dict create channel $channel log $log seen 0 deck $deck]
    spice::command session "set num_threads=1"
    return $session
}

# Runs one ngspice command and returns its output lines. Any error that
# ngspice reports, or an aborted analysis, raises an error.
proc spice::command {session_name text} {
    upvar 1 $session_name session
    spice::send session $text
    return [spice::collect session $text]
}

# Sends one command without waiting for it, so that several sessions can
# run at once. Each send must be followed by a collect on that session.
proc spice::send {session_name text} {
    variable marker
    upvar 1 $session_name session
    set channel [dict get $session channel]
    if {[catch {
        puts $channel $text
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        error "ngspice ended during '$text' ($message, see [dict get $session log])"
    }
}

# Waits for the command sent last and returns its output lines, raising an
# error on anything that ngspice reported.
proc spice::collect {session_name text} {
    variable marker
    upvar 1 $session_name session
    set channel [dict get $session channel]
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                error "ngspice ended during '$text' (see [dict get $session log])"
            }
            continue
        }
        if {$line eq $marker} break
        lappend output $line
    }

    set handle [::open [dict get $session log]]
    seek $handle [dict get $session seen]
    set errors [read $handle]
    dict set session seen [tell $handle]
    ::close $handle

    set problems [regexp -all -inline -line {^.*(?:[Ee]rror|aborted|[Tt]imestep too small).*$} \
        "$errors\n[join $output \n]"]
    if {[llength $problems] > 0} {
        error "ngspice failed on '$text': [lindex $problems 0]"
    }
    return $output
}

# Value printed by 'print NAME' as a number.
proc spice::value {session_name name} {
    upvar 1 $session_name session
    foreach line [spice::command session "print $name"] {
        if {[regexp {=\s*([-+0-9.eE]+)\s*$} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "ngspice printed no value for $name"
}

# A fresh session on the same deck, after ngspice has ended.
proc spice::restart {session_name} {
    upvar 1 $session_name session
    spice::stop session
    set session [spice::start [dict get $session deck] [dict get $session log].restart]
}

proc spice::stop {session_name} {
    upvar 1 $session_name session
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {::close $channel}
}
