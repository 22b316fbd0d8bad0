# ----------------------------------------------------------------------------
# gate_spice_test.tcl: the mapped-gate SPICE writer
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts gate_spice.tcl]

set cases [file join [file dirname [info script]] cases]
set cells [file join $cases gate_cells.spice]
set out   [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gate_spice_test_[pid].spice]

test::case "cells are written in the kit's pin order" {
    gate_spice [file join $cases gate_mapped.v] $cells $out {a b clk q}
    set handle [open $out]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    file delete $out
    test::equal [lindex $lines 1] ".subckt toy VDD VSS a b clk q" header
    test::equal [lindex $lines 2] "X_1_ a b VSS VSS VDD VDD n_0 sky130_fd_sc_hd__and2_0" "and gate"
    test::equal [lindex $lines 3] "X_2_ clk n_0 b VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1" "flip-flop"
}

test::case "an unknown cell fails" {
    test::fails "*or2_0 is not in*" {gate_spice [file join $cases gate_unknown_cell.v] $cells $out {a b clk q}}
}

test::case "an open pin fails" {
    test::fails "*RESET_B*not connected*" {gate_spice [file join $cases gate_open_pin.v] $cells $out {a b clk q}}
}

test::case "an assign fails" {
    test::fails "*assign*" {gate_spice [file join $cases gate_assign.v] $cells $out {a b clk q}}
}

test::case "a port list that differs fails" {
    test::fails "*expected*" {gate_spice [file join $cases gate_mapped.v] $cells $out {a b q}}
}

test::case "a missing netlist fails" {
    test::fails "*couldn't open*" {gate_spice [file join $cases no_such.v] $cells $out {a b clk q}}
}
