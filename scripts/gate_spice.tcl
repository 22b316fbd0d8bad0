# ----------------------------------------------------------------------------
# gate_spice.tcl: write the mapped gate netlist as kit-cell SPICE
# ----------------------------------------------------------------------------
#
# usage: tclsh scripts/gate_spice.tcl MAPPED.v KIT_CELLS.spice OUT.spice PORTS
#
# The cells' supply pins are tied to the macro's VDD and VSS, wells included.

proc read_cell_ports {kit_spice} {
    set ports [dict create]
    set handle [open $kit_spice]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set ports $cell [string trim $pins]
        }
    }
    close $handle
    return $ports
}

proc spice_net {name} {
    switch -- $name {
        1'h1 - 1'b1 { return VDD }
        1'h0 - 1'b0 { return VSS }
    }
    set name [string map {\\ "" " " ""} $name]
    return [string map {[ _ ] ""} $name]
}

proc gate_spice {mapped_v kit_spice out_spice port_order} {
    set cell_ports [read_cell_ports $kit_spice]
    set handle [open $mapped_v]
    set text [read $handle]
    close $handle

    # module header
    if {![regexp {module\s+(\w+)\s*\(([^)]*)\)\s*;} $text -> module_name port_list]} {
        error "no module header in $mapped_v"
    }
    if {[regexp {\massign\M} $text]} {
        error "$mapped_v has assign statements, which a SPICE netlist cannot carry"
    }

    # cell instances
    set instances {}
    set pattern {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:\s*\.\w+\([^()]*\)\s*,?)+)\s*\)\s*;}
    foreach {all cell instance body} [regexp -all -inline $pattern $text] {
        if {![dict exists $cell_ports $cell]} {
            error "cell $cell is not in $kit_spice"
        }
        set pins [dict create VGND VSS VNB VSS VPWR VDD VPB VDD]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
            dict set pins $pin [spice_net [string trim $net]]
        }
        set nodes {}
        foreach pin [dict get $cell_ports $cell] {
            if {![dict exists $pins $pin]} {
                error "pin $pin of $instance ($cell) is not connected"
            }
            lappend nodes [dict get $pins $pin]
        }
        lappend instances "X[spice_net $instance] [join $nodes] $cell"
    }
    if {[llength $instances] == 0} {
        error "no kit cells found in $mapped_v"
    }

    set header [lsort [lmap port [split $port_list ,] {string trim $port}]]
    if {$header ne [lsort $port_order]} {
        error "ports of $module_name are {$header}, expected {$port_order}"
    }
    set out [open $out_spice w]
    puts $out "* $module_name: written by scripts/gate_spice.tcl from $mapped_v"
    puts $out ".subckt $module_name VDD VSS [join $port_order]"
    puts $out [join $instances \n]
    puts $out ".ends $module_name"
    close $out
    return [llength $instances]
}

if {[info exists argv0] && [file tail $argv0] eq "gate_spice.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh gate_spice.tcl MAPPED.v KIT_CELLS.spice OUT.spice PORTS"
        exit 2
    }
    puts "[gate_spice {*}$argv] cells written to [lindex $argv 2]"
}
