# ----------------------------------------------------------------------------
# lib.tcl: small test harness for the Tcl measurement code
# ----------------------------------------------------------------------------

namespace eval test {
    variable passed 0
    variable failed 0
    variable failures {}
}

proc test::case {name body} {
    variable passed
    variable failed
    variable failures
    if {[catch {uplevel 1 $body} message]} {
        incr failed
        lappend failures "$name: $message"
        puts "FAIL $name: $message"
    } else {
        incr passed
    }
}

proc test::near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc test::equal {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

# The body must raise an error whose message matches pattern.
proc test::fails {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error raised"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Square wave sampled every step: period, duty (fraction) and swing.
proc test::square {period duty swing cycles step {delay 0}} {
    set times {}
    set values {}
    set count [expr {int(($delay + $cycles * $period) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time - $delay + 10 * $period, $period) / $period}]
        lappend times $time
        lappend values [expr {$time >= $delay && $phase < $duty ? $swing : 0.0}]
    }
    return [list $times $values]
}
