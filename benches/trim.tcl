# ----------------------------------------------------------------------------
# trim.tcl: trim bench, codes found at 1.8 V and held
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

proc bench_point {temp vdd trim_code freq_code} {
    upvar #0 session session folder folder record record
    set result [trim::run session $folder $temp $vdd $trim_code $freq_code]
    puts $record [format "%6s C %5s V  TRIM %2d  FREQ %2d  %9.6f MHz  %7.3f uA" \
        $temp $vdd $trim_code $freq_code [expr {[dict get $result hz] / 1e6}] \
        [expr {[dict get $result idd] * 1e6}]]
    flush $record
    return $result
}

proc main {} {
    global env root folder session record
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder trim_run.sp]
    trim::write_deck $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    set record [open [file join $folder points.txt] w]
    set session [spice::start $deck [file join $folder ngspice.log]]

    set cache [dict create]
    lassign [trim::search cache bench_point] trim_code freq_code
    set figures [trim::sweep cache bench_point $trim_code $freq_code]
    spice::stop session
    close $record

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
    puts "runs = [dict size $cache]"
}

if {[catch main message]} {
    puts stderr "trim bench failed: $message"
    exit 1
}
