# ----------------------------------------------------------------------------
# probes.tcl: ring devices and wiring found in the core's netlist
# ----------------------------------------------------------------------------

namespace eval probes {}

# Lines of one subcircuit, with continuation lines joined.
proc probes::subcircuit {text name} {
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $name]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside && [llength $words] > 0} {
            lappend lines $words
        }
    }
    return $lines
}

# Whether the netlist holds the ring as a subcircuit of its own, as the
# core's schematic does. The netlist extracted from the layout is flat.
proc probes::hierarchical {text} {
    return [regexp -nocase -line {^\.subckt\s+ring\s} $text]
}

# For the core placed as instance core (such as xdut.xcore): its ring
# nodes, the devices and MIM that the ring bench reads, and the wiring
# capacitance on each stage node. Each device is named as ngspice names the model
# inside the kit's cell, so that @NAME[id] reaches it.
proc probes::ring {text core} {
    set result [dict create]
    if {[probes::hierarchical $text]} {
        set ring $core.xring
        for {set stage 1} {$stage <= 5} {incr stage} {
            dict set result node$stage v($ring.osc$stage)
            dict set result wire$stage 0.0
        }
        dict set result osc1 $ring.osc1
        foreach {key device model} {
            pi2 xmpi2 pfet_01v8_lvt  pi3 xmpi3 pfet_01v8_lvt  pi4 xmpi4 pfet_01v8_lvt
            ni2 xmni2 nfet_01v8_lvt  ni3 xmni3 nfet_01v8_lvt  ni4 xmni4 nfet_01v8_lvt
            ni5 xmni5 nfet_01v8_lvt  pb1i xmpb1i pfet_01v8_lvt  nb1i xmnb1i nfet_01v8_lvt
        } {
            dict set result $key @m.$ring.$device.msky130_fd_pr__$model
        }
        dict set result mim @c.$ring.xc3.c1
        return $result
    }

    set lines [probes::subcircuit $text core]
    if {[llength $lines] == 0} {
        error "the netlist holds no subcircuit core"
    }
    for {set stage 1} {$stage <= 5} {incr stage} {
        dict set result node$stage v($core.xring_osc$stage)
        set wire($stage) 0.0
    }
    dict set result osc1 $core.xring_osc1

    # inverter devices by gate and channel nets, buffer input pair on OSC5
    set wanted {}
    for {set stage 2} {$stage <= 5} {incr stage} {
        set input xring_osc[expr {$stage - 1}]
        lappend wanted pi$stage pfet_01v8_lvt $input xring_osc$stage
        lappend wanted ni$stage nfet_01v8_lvt $input xring_osc$stage
    }
    lappend wanted pb1i pfet_01v8_lvt xring_osc5 outb nb1i nfet_01v8_lvt xring_osc5 outb

    foreach words $lines {
        set name [string tolower [lindex $words 0]]
        if {[string match c* $name] && [llength $words] >= 4} {
            foreach node [lrange $words 1 2] {
                if {[regexp -nocase {^xring_osc([1-5])$} $node -> stage]} {
                    set wire($stage) [expr {$wire($stage) + [lindex $words 3]}]
                }
            }
            continue
        }
        set model ""
        foreach word $words {
            if {[regexp -nocase {^sky130_fd_pr__(\S+)$} $word -> found]} {
                set model [string tolower $found]
            }
        }
        set nodes [lmap word [lrange $words 1 4] {string tolower $word}]
        if {$model eq "cap_mim_m3_1" && [lindex $nodes 0] eq "xring_osc3"} {
            dict set result mim @c.$core.$name.c1
            continue
        }
        foreach {key kind gate channel} $wanted {
            lassign $nodes drain gate_node source
            if {$model eq $kind && $gate_node eq $gate && $channel in [list $drain $source]} {
                if {[dict exists $result $key]} {
                    error "two devices of the ring match $key"
                }
                dict set result $key @m.$core.$name.msky130_fd_pr__$model
            }
        }
    }
    foreach {key kind gate channel} $wanted {
        if {![dict exists $result $key]} {
            error "no device of the ring matches $key"
        }
    }
    if {![dict exists $result mim]} {
        error "no MIM on the ring node OSC3"
    }
    for {set stage 1} {$stage <= 5} {incr stage} {
        dict set result wire$stage $wire($stage)
    }
    return $result
}
