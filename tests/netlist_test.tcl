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

# Drops the closing brace of the first net label on a device pin, as a slip
# of the editor would.
proc drop_brace {text} {
    if {![regexp -indices {C \{lab_(?:pin|wire)\.sym\}[^\n]*lab=[^\}]*(\})} $text -> brace]} {
        error "the leaf has no net label"
    }
    lassign $brace close
    return [string replace $text $close $close]
}

# Drops the first net label on a device pin, leaving that pin on no net.
proc drop_label {text} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^C \{lab_(pin|wire)\.sym\}}]
    if {$index < 0} {
        error "the leaf has no net label to drop"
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

test::case "a schematic with a missing brace is refused" {
    test::fails "*ring.sch*" {
        netlist_leaf [leaf_copy brace drop_brace] [file join $scratch brace out] $rcfile
    }
    if {[file exists [file join $scratch brace out ring.spice]]} {
        error "the refused netlist was left under its own name"
    }
}

test::case "a pin left on no net is refused as an automatically named net" {
    test::fails "*automatically named nets: net*" {
        netlist_leaf [leaf_copy label drop_label] [file join $scratch label out] $rcfile
    }
}

test::case "a missing xschemrc is named" {
    test::fails "missing */nokit/xschemrc" {
        netlist_leaf [leaf_copy rc unchanged] [file join $scratch rc out] /tmp/nokit/xschemrc
    }
}

file delete -force $scratch
