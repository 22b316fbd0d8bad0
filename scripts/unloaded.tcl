# ----------------------------------------------------------------------------
# unloaded.tcl: a netlist without its estimated wire loads
# ----------------------------------------------------------------------------

# Every ideal capacitor in a leaf or in core.spice is an estimated wire
# load, since the design's own capacitors are the kit's MIM devices. A drawn
# block is compared and simulated without them.
proc unloaded {text} {
    set kept {}
    set dropping 0
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            if {!$dropping} {
                lappend kept $line
            }
            continue
        }
        set dropping [string match -nocase {c*} $line]
        if {!$dropping} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc unload_file {source target} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts -nonewline $handle [unloaded $text]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "unloaded.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/unloaded.tcl NETLIST TARGET"
        exit 2
    }
    unload_file {*}$argv
}
