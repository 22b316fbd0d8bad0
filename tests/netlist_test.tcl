# ----------------------------------------------------------------------------
# netlist_test.tcl: the checked leaf netlister on broken schematic copies
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts netlist.tcl]

set leaf    [file normalize [file join [file dirname [info script]] .. xschem ring.sch]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] netlist_test_[pid]]
set rcfile  [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

# Copy of the leaf as ring.sch in a folder of its own, changed by edit, a
# command prefix that takes and returns the schematic text.
proc leaf_copy {name edit} {
    global leaf scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open $leaf]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder ring.sch] w]
    puts -nonewline $handle [{*}$edit $text]
    close $handle
    return [file join $folder ring.sch]
}

proc unchanged {text} {
    return $text
}

# Drops the closing brace at the end of the first record that matches
# pattern, as a slip of the editor would.
proc drop_brace {pattern text} {
    if {![regexp -indices "\n${pattern}\[^\n\]*(\\\})\n" $text -> brace]} {
        error "the leaf has no record matching $pattern"
    }
    lassign $brace close
    return [string replace $text $close $close]
}

# Drops the first record that matches pattern.
proc drop_record {pattern text} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines "^$pattern"]
    if {$index < 0} {
        error "the leaf has no record matching $pattern"
    }
    return [join [lreplace $lines $index $index] \n]
}

test::case "a copy of a leaf netlists with every net named" {
    set output [netlist_leaf [leaf_copy good unchanged] [file join $scratch good out] $rcfile]
    set handle [open $output]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt ring } $text]} {
        error "no .subckt ring in $output"
    }
}

test::case "a device record with a missing brace is refused" {
    test::fails "*record inside an unclosed brace*" {
        netlist_leaf [leaf_copy device {drop_brace {C \{sky130_fd_pr/}}] [file join $scratch device out] $rcfile
    }
    if {[file exists [file join $scratch device out ring.spice]]} {
        error "a netlist was left under its own name"
    }
}

test::case "a wire record with a missing brace is refused" {
    test::fails "*record inside an unclosed brace*" {
        netlist_leaf [leaf_copy wire {drop_brace {N }}] [file join $scratch wire out] $rcfile
    }
}

test::case "a wire taken out is refused as an automatically named net" {
    test::fails "*automatically named nets: net*" {
        netlist_leaf [leaf_copy open {drop_record {N }}] [file join $scratch open out] $rcfile
    }
}

test::case "a missing xschemrc is named" {
    test::fails "missing */nokit/xschemrc" {
        netlist_leaf [leaf_copy rc unchanged] [file join $scratch rc out] /tmp/nokit/xschemrc
    }
}

file delete -force $scratch
