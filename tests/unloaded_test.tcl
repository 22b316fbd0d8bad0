# ----------------------------------------------------------------------------
# unloaded_test.tcl: wire loads dropped from a drawn block's netlist
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. scripts unloaded.tcl]

set sample [join {
    ".subckt cell A B VSS"
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1"
    "+ nf=1 m=1"
    "CW1 A VSS 2f m=1"
    "+ m=1"
    "cw_b B VSS 10f"
    "XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1"
    "* wire loads"
    ".ends"
} \n]

test::case "ideal capacitors and their continuation lines are dropped" {
    set lines [split [unloaded $sample] \n]
    test::equal [llength $lines] 6 "line count"
    test::equal [lsearch -regexp $lines {^[cC]}] -1 "capacitor line"
}

test::case "devices, their continuation lines and kit capacitors stay" {
    set text [unloaded $sample]
    test::equal [regexp -line {^\+ nf=1 m=1$} $text] 1 "device continuation"
    test::equal [regexp -line {^XC1 } $text] 1 "kit MIM"
    test::equal [regexp -line {^\.ends$} $text] 1 "end of subcircuit"
}
