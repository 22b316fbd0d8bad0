# ----------------------------------------------------------------------------
# netlist.tcl: leaf schematic to SPICE subcircuit, checked
# ----------------------------------------------------------------------------

# A refused netlist is kept beside the good ones under another name, so
# that no later step can pick it up.
proc reject {output} {
    if {[file exists $output]} {
        file rename -force $output $output.rejected
    }
}

# An unclosed brace in a schematic makes xschem read the records after it as
# part of one property string, so devices or wires vanish without an error.
# Every record must start at brace depth zero, and the file must end there.
proc brace_check {schematic} {
    set handle [open $schematic]
    set lines [split [read $handle] \n]
    close $handle
    set depth 0
    set number 0
    foreach line $lines {
        incr number
        if {$depth > 0 && [regexp {^(C \{|N -?[0-9]|[LBPAT] -?[0-9]|T \{)} $line]} {
            error "$schematic line $number: record inside an unclosed brace"
        }
        set escaped 0
        foreach char [split $line ""] {
            if {$escaped} {
                set escaped 0
            } elseif {$char eq "\\"} {
                set escaped 1
            } elseif {$char eq "\{"} {
                incr depth
            } elseif {$char eq "\}"} {
                incr depth -1
                if {$depth < 0} {
                    error "$schematic line $number: closing brace with none open"
                }
            }
        }
    }
    if {$depth != 0} {
        error "$schematic: $depth brace(s) left open at the end"
    }
}

# Netlists one leaf with xschem and refuses the result on an unclosed brace,
# an xschem error or message, a missing symbol, a missing .subckt line, or a net that xschem
# named itself (net1, net2, ...), which is what a broken wire or a syntax
# error in the schematic leaves behind.
proc netlist_leaf {schematic folder rcfile} {
    foreach path [list $schematic $rcfile] {
        if {![file readable $path]} {
            error "missing $path"
        }
    }
    brace_check $schematic
    set cell [file rootname [file tail $schematic]]
    set folder [file normalize $folder]
    set output [file join $folder $cell.spice]
    file mkdir $folder
    file delete $output

    set command [list xschem -n -s -q -x --rcfile [file normalize $rcfile] \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o [file normalize $folder] [file tail $schematic]]
    set previous [pwd]
    cd [file dirname $schematic]
    set status [catch {exec {*}$command << "" 2>@1} messages options]
    cd $previous
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        reject $output
        error "xschem failed on $schematic (exit $code): [string trim $messages]"
    }
    if {[regexp -nocase -line {^.*(error|warning|not found|missing).*$} $messages line]} {
        reject $output
        error "xschem reported on $schematic: $line"
    }
    if {![file readable $output]} {
        error "xschem wrote no netlist for $schematic"
    }

    set handle [open $output]
    set text [read $handle]
    close $handle
    set problems {}
    if {[regexp -line {^.*IS MISSING.*$} $text line]} {
        lappend problems "missing symbol: $line"
    }
    if {![regexp -line "^\\.subckt $cell " $text]} {
        lappend problems "no .subckt $cell"
    }
    set automatic [lsort -unique [regexp -all -inline -nocase {\mnet[0-9]+\M} $text]]
    if {[llength $automatic] > 0} {
        lappend problems "automatically named nets: [join $automatic {, }]"
    }
    if {[llength $problems] > 0} {
        reject $output
        error "$schematic: [join $problems {; }]"
    }
    return $output
}

if {[info exists argv0] && [file tail $argv0] eq "netlist.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/netlist.tcl SCHEMATIC FOLDER XSCHEMRC"
        exit 2
    }
    if {[catch {netlist_leaf {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
