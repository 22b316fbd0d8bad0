# ----------------------------------------------------------------------------
# probes_test.tcl: ring devices found in flat and hierarchical netlists
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts probes.tcl]

# ---------------------------------------------------------------- netlists
# A flat core with one inverter device of each kind that the ring bench
# reads, and the hierarchical form that the schematic gives.
proc flat_core {} {
    set lines {"* core, extracted by Magic" ".subckt core VDD VSS OUT OUTB"}
    set number 0
    for {set stage 2} {$stage <= 5} {incr stage} {
        set input xring_osc[expr {$stage - 1}]
        lappend lines "X[incr number] xring_osc$stage $input xring_psrc$stage VRAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=1"
        lappend lines "X[incr number] xring_nsrc$stage $input xring_osc$stage VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5"
    }
    lappend lines "X[incr number] OUTB xring_osc5 xring_bufp1 VRAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35"
    lappend lines "X[incr number] xring_bufn1 xring_osc5\n+ OUTB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1"
    lappend lines "X[incr number] xring_osc3 VSS sky130_fd_pr__cap_mim_m3_1 l=7 w=7"
    lappend lines "Cw0 VSS xring_osc3 8e-15" "Cw1 xring_osc2 xring_osc3 1.5e-15" ".ends core"
    return [join $lines \n]
}

test::case "ring devices of a flat core" {
    set ring [probes::ring [flat_core] xdut.xcore]
    test::equal [dict get $ring pi2] @m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt pi2
    test::equal [dict get $ring ni5] @m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8_lvt ni5
    test::equal [dict get $ring nb1i] @m.xdut.xcore.x10.msky130_fd_pr__nfet_01v8_lvt nb1i
    test::equal [dict get $ring mim] @c.xdut.xcore.x11.c1 mim
    test::equal [dict get $ring osc1] xdut.xcore.xring_osc1 osc1
    test::near [dict get $ring wire3] 9.5e-15 1e-20 wire3
    test::near [dict get $ring wire2] 1.5e-15 1e-20 wire2
}

test::case "ring devices of the core's schematic" {
    set text ".subckt core VDD VSS\nxring VRAIL VSS RUN IOSC OUT OUTB ring\n.ends core\n.subckt ring VRAIL VSS RUN IOSC OUT OUTB\n.ends ring"
    set ring [probes::ring $text xcore]
    test::equal [dict get $ring pi3] @m.xcore.xring.xmpi3.msky130_fd_pr__pfet_01v8_lvt pi3
    test::equal [dict get $ring node2] v(xcore.xring.osc2) node2
    test::equal [dict get $ring wire1] 0.0 wire1
}

test::case "a core without its ring" {
    test::fails "no device of the ring matches*" {probes::ring ".subckt core A B\nR1 A B 1k\n.ends core" xcore}
}
