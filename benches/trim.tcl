# ----------------------------------------------------------------------------
# trim.tcl: trim bench, codes found at 1.8 V and held
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

proc record_point {temp vdd trim_code freq_code mode result} {
    upvar #0 record record
    puts $record [format "%6s C %5s V  TRIM %2d  FREQ %2d  %9.6f MHz  %7.3f uA  %s" \
        $temp $vdd $trim_code $freq_code [expr {[dict get $result hz] / 1e6}] \
        [expr {[dict get $result idd] * 1e6}] $mode]
    flush $record
}

proc bench_point {temp vdd trim_code freq_code {mode settled}} {
    upvar #0 folder folder
    set result [trim::run ::sessions(0) $folder $temp $vdd $trim_code $freq_code $mode]
    record_point $temp $vdd $trim_code $freq_code [dict get $result mode] $result
    return $result
}

# Points that the search needs together, run on every session at once. A
# point that fails in its session is run again alone, with the retries of
# trim::run.
proc bench_batch {points} {
    global sessions folder
    set count [array size sessions]
    set results {}
    for {set first 0} {$first < [llength $points]} {incr first $count} {
        set wave [lrange $points $first [expr {$first + $count - 1}]]
        set jobs {}
        foreach point $wave index [lrange [lsort -integer [array names sessions]] 0 [llength $wave]-1] {
            lassign $point temp vdd trim_code freq_code
            lappend jobs $index [trim::start_run sessions($index) $temp $vdd $trim_code $freq_code \
                settled $trim::period_guess]
        }
        foreach point $wave {index job} $jobs {
            lassign $point temp vdd trim_code freq_code
            if {[catch {trim::finish_run sessions($index) $job [file join $folder run_$index.txt]} result]} {
                lassign [trim::retry sessions($index) $result settled $trim::period_guess] \
                    mode trim::period_guess
                set result [trim::run sessions($index) $folder $temp $vdd $trim_code $freq_code $mode]
            } else {
                dict set result mode settled
            }
            set trim::period_guess [expr {$trim::period_room / [dict get $result hz]}]
            record_point $temp $vdd $trim_code $freq_code [dict get $result mode] $result
            lappend results $result
        }
    }
    return $results
}

proc main {} {
    global env root folder sessions record
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder trim_run.sp]
    trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    set record [open [file join $folder points.txt] w]

    # One session unless DIGWAKE_WORKERS asks for more, which runs the
    # points that the search needs together side by side.
    set workers 1
    if {[info exists env(DIGWAKE_WORKERS)]} {
        set workers $env(DIGWAKE_WORKERS)
        if {![string is integer -strict $workers] || $workers < 1} {
            error "DIGWAKE_WORKERS must be a whole number of at least 1, not '$workers'"
        }
    }
    for {set index 0} {$index < $workers} {incr index} {
        set sessions($index) [spice::start $deck [file join $folder ngspice_$index.log]]
    }
    if {$workers > 1} {
        set trim::batch bench_batch
    }

    set cache [dict create]
    lassign [trim::search cache bench_point] trim_code freq_code
    set slope_mid [expr {100.0 * [trim::slope cache bench_point $trim::trim_mid]}]
    set figures [trim::sweep cache bench_point $trim_code $freq_code]

    # The held-code point at 27 C once more from a supply ramp, against the
    # same point from the settled operating point, at each corner; a
    # mismatch sample skips it.
    set sample [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    if {!$sample} {
        set settled [trim::point cache bench_point $trim::room $trim::nominal $trim_code $freq_code]
        set ramped [bench_point $trim::room $trim::nominal $trim_code $freq_code ramp]
    }
    foreach index [array names sessions] {
        spice::stop sessions($index)
    }
    close $record

    puts [format "slope_mid_pct = %.4f" $slope_mid]
    puts "trim_code = $trim_code"
    puts "freq_code = $freq_code"
    puts [format "freq_mhz = %.6f" [dict get $figures freq_mhz]]
    puts [format "active_ua = %.4f" [dict get $figures active_ua]]
    foreach value [dict get $figures drift_pct] {
        puts [format "drift_pct = %.4f" $value]
    }
    foreach value [dict get $figures supply_pct] {
        puts [format "supply_pct = %.4f" $value]
    }
    if {!$sample} {
        puts [format "start_check_pct = %.4f" \
            [measure::deviation_pct [dict get $settled hz] [dict get $ramped hz]]]
    }
    puts "runs = [expr {[dict size $cache] + !$sample}]"
}

if {[catch main message]} {
    puts stderr "trim bench failed: $message"
    exit 1
}
