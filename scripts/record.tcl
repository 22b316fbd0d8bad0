# ----------------------------------------------------------------------------
# record.tcl: bench figures of signoff sim runs as a reStructuredText table
# ----------------------------------------------------------------------------

# Reads every run folder that signoff sim left for the given benches of one
# configuration and writes, for each bench, a table of each figure's least
# and greatest value at each corner or sample, from the bench's logs and
# the log of its post-processing. A run that printed a failure
# or no figure is written down as such.

proc run_figures {folder} {
    set logs {}
    foreach name {command.log run.log post.log} {
        set log [file join $folder $name]
        if {[file readable $log]} {
            lappend logs $log
        }
    }
    if {[llength $logs] == 0} {
        return [dict create status "no log"]
    }
    set figures [dict create]
    set failure ""
    foreach log $logs {
        set handle [open $log]
        while {[gets $handle line] >= 0} {
            if {[regexp {^\s*(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
                dict lappend figures $name $value
            } elseif {$failure eq "" && [regexp -nocase {bench failed|error[: ]} $line]} {
                set failure [string trim $line]
            }
        }
        close $handle
    }
    if {$failure ne ""} {
        return [dict create status "failed: [string range $failure 0 160]" figures $figures]
    }
    if {[dict size $figures] == 0} {
        return [dict create status "no figures"]
    }
    return [dict create status ok figures $figures]
}

proc span {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low == $high} {
        return [format %.4g $low]
    }
    return "[format %.4g $low] to [format %.4g $high]"
}

proc bench_table {handle config bench} {
    set root [file join build signoff $config.sim.$bench spec $bench]
    set runs [lsort -dictionary [glob -nocomplain -type d -directory $root *]]
    puts $handle $bench
    puts $handle [string repeat - [string length $bench]]
    puts $handle ""
    if {[llength $runs] == 0} {
        puts $handle "Not run: no run folder under $root."
        puts $handle ""
        return
    }
    set results [dict create]
    set names {}
    foreach run $runs {
        set result [run_figures $run]
        dict set results [file tail $run] $result
        if {[dict exists $result figures]} {
            foreach name [dict keys [dict get $result figures]] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    puts $handle "The figures of the $bench bench at each run, least to greatest."
    puts $handle ""
    puts $handle ".. list-table::"
    puts $handle "   :header-rows: 1"
    puts $handle ""
    puts $handle "   * - Figure"
    foreach run [dict keys $results] {
        puts $handle "     - $run"
    }
    puts $handle "   * - Status"
    dict for {run result} $results {
        puts $handle "     - [dict get $result status]"
    }
    foreach name $names {
        puts $handle "   * - $name"
        dict for {run result} $results {
            if {[dict exists $result figures $name]} {
                puts $handle "     - [span [dict get $result figures $name]]"
            } else {
                puts $handle "     - none"
            }
        }
    }
    puts $handle ""
}

# One row for each run of one bench, with the listed figures; a figure
# printed more than once is given by its value farthest from zero.
proc runs_table {handle config bench names} {
    set root [file join build signoff $config.sim.$bench spec $bench]
    set runs [lsort -dictionary [glob -nocomplain -type d -directory $root *]]
    if {[llength $runs] == 0} {
        error "no run folder under $root"
    }
    puts $handle "Each run of the $bench bench, with its figures."
    puts $handle ""
    puts $handle ".. list-table::"
    puts $handle "   :header-rows: 1"
    puts $handle ""
    puts $handle "   * - Run"
    puts $handle "     - Status"
    foreach name $names {
        puts $handle "     - $name"
    }
    foreach run $runs {
        set result [run_figures $run]
        puts $handle "   * - [file tail $run]"
        puts $handle "     - [dict get $result status]"
        foreach name $names {
            if {[dict exists $result figures $name]} {
                set worst [lindex [dict get $result figures $name] 0]
                foreach value [dict get $result figures $name] {
                    if {abs($value) > abs($worst)} {
                        set worst $value
                    }
                }
                puts $handle "     - [format %.4g $worst]"
            } else {
                puts $handle "     - none"
            }
        }
    }
    puts $handle ""
}

proc main {argv} {
    set by_run [expr {[lindex $argv 0] eq "--runs"}]
    if {$by_run} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 4} {
        error "usage: tclsh scripts/record.tcl \[--runs\] OUTPUT TITLE CONFIG BENCH \[FIGURE...\]"
    }
    set benches [lassign $argv output title config]
    set handle [open $output w]
    puts $handle [string repeat = [string length $title]]
    puts $handle $title
    puts $handle [string repeat = [string length $title]]
    puts $handle ""
    set day [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    puts $handle "Generated by scripts/record.tcl on $day from the last signoff sim run of"
    puts $handle "each bench below in configuration $config, with the netlists that it lists."
    puts $handle "Rerun the make target that wrote this file rather than edit it."
    puts $handle ""
    if {$by_run} {
        runs_table $handle $config [lindex $benches 0] [lrange $benches 1 end]
    } else {
        foreach bench $benches {
            bench_table $handle $config $bench
        }
    }
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "record.tcl"} {
    if {[catch {main $argv} message]} {
        puts stderr "record failed: $message"
        exit 1
    }
}
