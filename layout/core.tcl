# ----------------------------------------------------------------------------
# core.tcl: drawn frequency DAC and ring as one cell
# ----------------------------------------------------------------------------

# Every device is the kit's own cell, placed in rows. Each terminal drops
# on metal2 to a metal3 track of its net in the channel below its row, or
# above it for a gate under 1 um long, whose pad would crowd its source and
# drain drops. Tracks of one net meet on a metal2 trunk in the corridor on
# the right, where the ports are labelled. The ring's stage nodes are the
# exception: each comes down from its MIM on a metal4 riser that meets its
# inverter's drains on stacked vias and its short tracks in the ring's
# channels.

set cell    core
set pitch   0.8
set margin  2.0
set near    1.0
set ring_pitch 0.8
set spacing 0.6
set origin  11.5

# MIM cell width with its gap, and where each plate comes down, from the
# MIM's left edge
set mim_pitch 10.26
array set plate_pin {top 3.70 bottom 8.60}

drc off
load $cell -silent

# ---------------------------------------------------------------- shapes
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via with its two metals, the lower and upper pads stretched along y
# where the enclosure rule asks more at one pair of sides.
proc via {kind x y} {
    switch $kind {
        via1 {set layers {m1 m2}; set half 0.13; set long 0.16}
        via2 {set layers {m2 m3}; set half 0.14; set long 0.185}
        via3 {set layers {m3 m4}; set half 0.16; set long 0.2}
    }
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
    square $kind $x $y $half
}

# A terminal's metal2 drop to its track.
proc drop {x from to {first via1}} {
    via $first $x $from
    rect m2 [expr {$x - 0.14}] [expr {min($from, $to)}] [expr {$x + 0.14}] [expr {max($from, $to)}]
    via via2 $x $to
}

# ---------------------------------------------------------------- devices
# Offsets of the kit's cell with the gate contact on top: diffusion centre
# below the origin, and gate pad above the diffusion.
array set below {pfet 0.18 nfet 0.155}
array set pad   {pfet 0.32 nfet 0.275}

proc polarity {model} {
    return [string range $model 0 3]
}

proc width {device} {
    lassign $device kind name model w l
    if {$kind eq "mim"} {
        return 9.66
    }
    return [expr {$l + 0.58}]
}

proc height {device} {
    global pad
    lassign $device kind name model w l
    if {$kind eq "mim"} {
        return 10.0
    }
    return [expr {$w + $pad([polarity $model]) + 0.4}]
}

# One instance of a kit device at its origin cx cy. The kit's cell is made
# once for each size and then repeated.
proc kit_cell {name cx cy device args} {
    global cells
    if {![info exists cells($device/$args)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device probe {*}$args
        set cells($device/$args) [instance list celldef probe]
        select cell probe
        delete
    }
    box 0 0 0 0
    getcell $cells($device/$args) child 0 0 parent [grid $cx]um [grid $cy]um
    identify $name
}

# A MIM with both plates brought down on metal4 and stepped to metal3 pads
# 1.45 um under the bottom plate, outside its keep-out for other metal3.
proc place_mim {device x y draw} {
    global plate_pin
    lassign $device kind name model w l top bottom
    set plate [expr {$y + 2.6}]
    set pins {}
    foreach {net px} [list $top [expr {$x + $plate_pin(top)}] $bottom [expr {$x + $plate_pin(bottom)}]] {
        lappend pins [list $net $px [expr {$plate - 2.2}] down via2]
        if {$draw} {
            rect m4 [expr {$px - 0.2}] [expr {$plate - 1.9}] [expr {$px + 0.2}] [expr {$plate + 0.6}]
            via via3 $px [expr {$plate - 1.7}]
            rect m3 [expr {$px - 0.2}] [expr {$plate - 2.5}] [expr {$px + 0.2}] [expr {$plate - 1.45}]
        }
    }
    if {$draw} {
        kit_cell $name [expr {$x + 4.43}] [expr {$plate + 3.7}] $model w $w l $l
    }
    return $pins
}

proc place_fet {device x y draw} {
    global below pad
    lassign $device kind name model w l d g s gate joins
    set type [polarity $model]
    set cx [expr {$x + $l / 2.0 + 0.29}]
    set column [expr {$l / 2.0 + 0.145}]
    if {$gate eq ""} {
        set gate [expr {$l < 1 ? "up" : "down"}]
    }
    if {$draw} {
        kit_cell $name $cx [expr {$y + $w / 2.0 + $below($type)}] $model \
            w $w l $l nf 1 guard 0 topc 1 botc 0
    }
    set pins {}
    foreach {terminal net px} [list d $d [expr {$cx - $column}] s $s [expr {$cx + $column}]] {
        if {[lsearch $joins $terminal] >= 0} {
            lappend pins [list $net $px [expr {$y + max($w / 2.0, $w - 0.35)}] riser via1]
        } else {
            lappend pins [list $net $px [expr {$y + 0.16}] down via1]
        }
    }
    lappend pins [list $g $cx [expr {$y + $w + $pad($type) + 0.06}] $gate via1]
    return $pins
}

# Places one device with its left edge at x and its body's bottom at y, and
# returns its terminals as {net x y direction first-via}. With draw 0 it
# only returns them. A terminal going up through the channel above to that
# channel's lower part says "up", one going up to its upper part, where the
# row above drops, says "line", and one that joins its net's riser from the
# MIM above on a stack of vias says "riser".
proc place {device x y draw} {
    return [place_[lindex $device 0] $device $x $y $draw]
}

# ---------------------------------------------------------------- guard rings
# Tap band with its contacts on the inner side and the metal1 contacts on
# the outer side, so that the two contact layers never meet. The ring is
# tied to its net by a drop from its lower right corner.
proc guard {tap x1 y1 x2 y2} {
    lassign [expr {$tap eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    foreach {layer inner outer} [list \
            $diffusion -0.37 0.04  li -0.33 0.33  $contact -0.25 -0.08 \
            viali 0.08 0.25  m1 0.02 0.31] {
        rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}]
        rect $layer [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
        rect $layer [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]
        rect $layer [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    }
}

# A tap line across a group, for the latch-up distance, drawn on its
# centreline from end to end.
proc strap {tap x1 y1 x2 y2} {
    lassign [expr {$tap eq "n" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    foreach layer [list li $contact] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

# ---------------------------------------------------------------- netlist
proc fet {name model w l d g s {gate ""} {joins ""}} {
    return [list fet $name $model $w $l $d $g $s $gate $joins]
}

proc mim {name top bottom} {
    return [list mim $name cap_mim_m3_1 7 7 $top $bottom]
}

# DAC units in an 8 x 8 centroid array, made of pairs that mirror about the
# centre. The centre pair holds the one-unit group and a spare; the other
# pairs go outward from the centre in ruler order, so that each binary group
# spreads over the whole array.
proc dac_array {} {
    set pairs {}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            set distance [expr {hypot($r - 3.5, $c - 3.5)}]
            lappend pairs [list [format %.3f $distance] $r $c]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]
    set count 0
    foreach pair $pairs {
        lassign $pair distance r c
        if {$count == 0} {
            set groups {0 spare}
        } else {
            set bit 5
            for {set n $count} {$n % 2 == 0} {set n [expr {$n / 2}]} {
                incr bit -1
            }
            set groups [list $bit $bit]
        }
        set unit([expr {$r + 1}],[expr {$c + 1}]) [lindex $groups 0]
        set unit([expr {8 - $r}],[expr {8 - $c}]) [lindex $groups 1]
        incr count
    }

    set rows {}
    for {set r 0} {$r < 10} {incr r} {
        set row {}
        for {set c 0} {$c < 10} {incr c} {
            set group spare
            if {[info exists unit($r,$c)]} {
                set group $unit($r,$c)
            }
            if {$group eq "spare"} {
                lappend row [fet dummy_${r}_$c pfet_01v8 10 20 VDD VDD VDD]
            } else {
                lappend row [fet unit${group}_${r}_$c pfet_01v8 10 20 D$group ISUM VDD]
            }
        }
        lappend rows $row
    }
    return $rows
}

# Diode and base units mirror about the row's centre, with a dummy diode
# at each end.
proc mirror_row {} {
    set half {}
    set diode 0
    set base 0
    for {set i 0} {$i < 18} {incr i} {
        if {$i % 3 == 0 && $i > 0} {
            lappend half base
        } else {
            lappend half diode
        }
    }
    set row [list [fet dummy_left pfet_01v8 33.6 4 VDD VDD VDD]]
    foreach kind [concat $half [lreverse $half]] {
        if {$kind eq "base"} {
            lappend row [fet base$base pfet_01v8 20.2 4 IOSC ISUM VDD]
            incr base
        } else {
            lappend row [fet diode$diode pfet_01v8 33.6 4 ISUM ISUM VDD]
            incr diode
        }
    }
    lappend row [fet dummy_right pfet_01v8 33.6 4 VDD VDD VDD]
    return $row
}

proc logic_pfets {} {
    set row [list [fet off pfet_01v8 1 0.15 ISUM RUN VDD]]
    foreach {name d g s} {
        p1a NOR1  SENSE VDD   p1b DONEB DONE  NOR1
        p2a NOR2  RUNB  VDD   p2b DONE  DONEB NOR2
        p3a NOR3  RUNB  VDD   p3b BOOST DONE  NOR3
    } {
        lappend row [fet $name pfet_01v8 0.42 0.15 $d $g $s]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [fet invp$bit pfet_01v8 0.42 0.15 FREQ${bit}_N FREQ$bit VDD]
        lappend row [fet sw$bit   pfet_01v8 1 0.5 IOSC FREQ${bit}_N D$bit]
        lappend row [fet dump$bit pfet_01v8 1 0.5 DUMP FREQ$bit D$bit]
    }
    return $row
}

proc logic_nfets {} {
    set row {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend row [fet invn$bit nfet_01v8 0.42 0.15 FREQ${bit}_N FREQ$bit VSS]
    }
    foreach {name d g s} {
        n1a DONEB SENSE VSS   n1b DONEB DONE  VSS
        n2a DONE  RUNB  VSS   n2b DONE  DONEB VSS
        n3a BOOST RUNB  VSS   n3b BOOST DONE  VSS
        clear SENSE RUNB VSS
    } {
        lappend row [fet $name nfet_01v8 0.42 0.15 $d $g $s]
    }
    lappend row [fet boost nfet_01v8 1 4 ISUM BOOST VSS]
    lappend row [fet dumpd nfet_01v8_lvt 1 4 DUMP DUMP VSS]
    return $row
}

# The detector's reference, eight long nfets in series, in a row of its
# own so that the rows next to the ring stay short.
proc reference_nfets {} {
    set row {}
    set previous SENSE
    for {set i 1} {$i <= 8} {incr i} {
        set next [expr {$i < 8 ? "REF$i" : "VSS"}]
        lappend row [fet ref$i nfet_01v8 0.42 8 $previous BOOST $next]
        set previous $next
    }
    return $row
}

# The ring stands in the MIM columns, each stage's devices under its own
# MIM, in an order that puts every stage at most two columns from the one
# it drives. The bias devices sit under the left dummy, the buffer's input
# pair beside the last stage, and the rest of the buffer right of it.
set stages {3 2 4 1 5}

proc column {j} {
    global mim_pitch
    return [expr {$j * $mim_pitch}]
}

proc stage_input {i} {
    return OSC[expr {$i == 1 ? 5 : $i - 1}]
}

# The x of a stage's gate line, which the nfet and pfet of its inverter
# share. Their drains stand under the riser from the MIM plate of the
# stage node, 0.125 um either side of its centre, so the inverter lies
# right of the riser where the node is the top plate, and left of it for
# stage 1, whose node is the bottom plate.
proc gate_line {j i} {
    global plate_pin
    if {$i == 1} {
        return [expr {[column $j] + $plate_pin(bottom) - 0.52}]
    }
    return [expr {[column $j] + $plate_pin(top) + 0.52}]
}

proc left_edge {gate l} {
    return [expr {$gate - $l / 2.0 - 0.29}]
}

proc ring_nfets {} {
    global stages spacing
    set row [list {at 0.3} [fet nb nfet_01v8_lvt 1 4 IOSC IOSC VSS] [fet nc nfet_01v8_lvt 1 4 VBP IOSC VSS]]
    set j 1
    foreach i $stages {
        set x [left_edge [gate_line $j $i] 0.5]
        set input [stage_input $i]
        if {$i == 5} {
            lappend row [list at [expr {[column $j] + 0.75}]]
            lappend row [fet nb1i nfet_01v8_lvt 1 1 OUTB OSC5 BUFN1 up]
        }
        if {$i == 1} {
            lappend row [list at [expr {$x - $spacing - 4.58}]]
            lappend row [fet ns$i nfet_01v8_lvt 1 4 VSS IOSC NSRC$i]
            lappend row [fet ni$i nfet_01v8_lvt 4 0.5 NSRC$i $input OSC$i line s]
        } else {
            lappend row [list at $x]
            lappend row [fet ni$i nfet_01v8_lvt 4 0.5 OSC$i $input NSRC$i line d]
            lappend row [fet ns$i nfet_01v8_lvt 1 4 NSRC$i IOSC VSS]
        }
        incr j
    }
    lappend row [list at [expr {[column 6] + 1.2}]]
    lappend row [fet nb1sa nfet_01v8_lvt 1 4 BUFN1 IOSC VSS]
    lappend row [fet nb1sb nfet_01v8_lvt 1 4 VSS IOSC BUFN1]
    lappend row [fet nb2i  nfet_01v8_lvt 1 0.25 OUT OUTB BUFN2]
    lappend row [fet nb2s  nfet_01v8_lvt 1 4 BUFN2 IOSC VSS]
    return $row
}

proc ring_pfets {} {
    global stages spacing
    set row [list {at 0.3} [fet pb pfet_01v8_lvt 1 4 VBP VBP VRAIL]]
    set j 1
    foreach i $stages {
        set x [left_edge [gate_line $j $i] 1]
        set input [stage_input $i]
        if {$i == 5} {
            lappend row [list at [expr {[column $j] + 0.75}]]
            lappend row [fet pb1i pfet_01v8_lvt 1 0.35 OUTB OSC5 BUFP1]
        }
        if {$i == 1} {
            lappend row [list at [expr {$x - $spacing - 4.58}]]
            lappend row [fet ps$i pfet_01v8_lvt 1 4 VRAIL VBP PSRC$i]
            lappend row [fet pi$i pfet_01v8_lvt 1 1 PSRC$i $input OSC$i "" s]
            lappend row [fet ph pfet_01v8_lvt 1 0.35 OSC$i RUN VRAIL]
        } else {
            lappend row [list at $x]
            lappend row [fet pi$i pfet_01v8_lvt 1 1 OSC$i $input PSRC$i "" d]
            lappend row [fet ps$i pfet_01v8_lvt 1 4 PSRC$i VBP VRAIL]
        }
        incr j
    }
    lappend row [list at [expr {[column 6] + 1.2}]]
    lappend row [fet pb1s pfet_01v8_lvt 1 4 BUFP1 VBP VRAIL]
    lappend row [fet pb2s pfet_01v8_lvt 1 4 VRAIL VBP BUFP2]
    lappend row [fet pb2i pfet_01v8_lvt 1 0.35 BUFP2 OUTB OUT]
    return $row
}

# Equal MIMs side by side, with a dummy at each end so that every stage
# sees the same neighbours.
proc mim_row {} {
    global stages
    set row [list [mim mim_left VSS VSS]]
    foreach i $stages {
        if {$i == 1} {
            lappend row [mim c$i VRAIL OSC$i]
        } else {
            lappend row [mim c$i OSC$i VSS]
        }
    }
    lappend row [mim mim_right VSS VSS]
    return $row
}

# Rows from the bottom up, each with the gap between its devices, the
# track pitch of the channel under it, and whether that channel packs its
# tracks. The mirror row's wider gaps hold well taps, which its 33.6 um
# devices need within the latch-up distance. The ring's channels have
# twice the pitch, which keeps the coupling between its nets small.
set rows [list [list 1.6 $pitch [mirror_row] 0]]
foreach row [concat [dac_array] [list [logic_pfets] [reference_nfets] [logic_nfets]]] {
    lappend rows [list $spacing $pitch $row 0]
}
foreach row [list [ring_nfets] [ring_pfets] [mim_row]] {
    lappend rows [list $spacing $ring_pitch $row 1]
}

# Stage nodes have a riser in place of a trunk.
set local {OSC1 OSC2 OSC3 OSC4 OSC5}
set ports {VDD VSS VRAIL RUN RUNB FREQ5 FREQ4 FREQ3 FREQ2 FREQ1 FREQ0 ISUM OUT OUTB}

# ---------------------------------------------------------------- placement
# Each row's devices with their left edges, and each track's terminals
# with their x. An "at" entry moves the next device to a given distance
# from the origin.
set count [llength $rows]
for {set k 0} {$k <= $count} {incr k} {
    set nets($k,up) {}
    set nets($k,down) {}
}
for {set k 0} {$k < $count} {incr k} {
    set x $origin
    set tall($k) 0
    set placed($k) {}
    lassign [lindex $rows $k] gap
    foreach device [lindex $rows $k 2] {
        if {[lindex $device 0] eq "at"} {
            set x [expr {$origin + [lindex $device 1]}]
            continue
        }
        lappend placed($k) [list $device $x]
        foreach pin [place $device $x 0 0] {
            lassign $pin net px py direction
            if {[lindex $device 0] eq "mim" && [lsearch $local $net] >= 0} {
                set riser($net) $px
                continue
            }
            switch $direction {
                down  {set key $k,down}
                line  {set key [expr {$k + 1}],down}
                up    {set key [expr {$k + 1}],up}
                riser {continue}
            }
            lappend nets($key) $net
            lappend reach($key,$net) $px
        }
        set tall($k) [expr {max($tall($k), [height $device])}]
        set x [expr {$x + [width $device] + $gap}]
    }
}
lappend nets(0,down) VDD SENSE ISUM

foreach key [array names nets] {
    foreach net [lsort -unique $nets($key)] {
        lappend keys($net) $key
    }
}

# ---------------------------------------------------------------- channels
# Channel k lies under row k. Its upper tracks take the drops from row k,
# its lower tracks the rising gates of row k-1, and a net with both gets a
# track in each part.

# A packed part shares a line between tracks that do not overlap, and
# gives stage nodes the lines nearest the row they serve. A track bound
# for a trunk runs to the right end. Returns the number of lines and each
# net's line, counted from that row.
proc pack {k part} {
    global nets reach riser local ports keys
    set first {}
    set rest {}
    foreach net [lsort -unique $nets($k,$part)] {
        if {[lsearch $local $net] >= 0} {
            lappend first $net
        } else {
            lappend rest $net
        }
    }
    set lines {}
    set result {}
    foreach net [concat $first $rest] {
        set xs $reach($k,$part,$net)
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
        }
        set low  [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        if {[lsearch $ports $net] >= 0 || ([lsearch $local $net] < 0 && [llength $keys($net)] > 1)} {
            set high 1e9
        }
        set n 0
        foreach line $lines {
            set free 1
            foreach span $line {
                lassign $span a b
                if {$low < $b && $high > $a} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr n
        }
        if {$n == [llength $lines]} {
            lappend lines {}
        }
        lset lines $n [concat [lindex $lines $n] [list [list $low $high]]]
        lappend result $net $n
    }
    return [list [llength $lines] $result]
}

set y 0
for {set k 0} {$k <= $count} {incr k} {
    set step [expr {$k < $count ? [lindex $rows $k 1] : $pitch}]
    set packed [expr {$k < $count && [lindex $rows $k 3]}]
    set edge [expr {$packed ? $near : $margin}]
    set ty [expr {$y + $edge}]
    if {$packed} {
        lassign [pack $k up] lines order
        foreach {net line} $order {
            set track($k,up,$net) [expr {$ty + $line * $step}]
        }
        set ty [expr {$ty + $lines * $step}]
        lassign [pack $k down] lines order
        foreach {net line} $order {
            set track($k,down,$net) [expr {$ty + ($lines - 1 - $line) * $step}]
        }
        set ty [expr {$ty + $lines * $step}]
    } else {
        foreach part {up down} {
            foreach net [lsort -unique $nets($k,$part)] {
                set track($k,$part,$net) $ty
                set ty [expr {$ty + $step}]
            }
        }
    }
    set base($k) [expr {$ty - $step + $edge}]
    if {$k < $count} {
        set y [expr {$base($k) + $tall($k)}]
    }
}

# ---------------------------------------------------------------- rows
# Each drop is kept as {channel part net x}, so that the tracks can be
# drawn from the drops they serve.
set drops {}
for {set k 0} {$k < $count} {incr k} {
    set straps($k) {}
    lassign [lindex $rows $k] gap
    foreach item $placed($k) {
        lassign $item device x
        foreach pin [place $device $x $base($k) 1] {
            lassign $pin net px py direction first
            if {[info exists riser($net)] && [lindex $device 0] eq "mim"} {
                set stub($net) [expr {$py + 0.5}]
                continue
            }
            switch $direction {
                down  {set key [list $k down $net]}
                line  {set key [list [expr {$k + 1}] down $net]}
                up    {set key [list [expr {$k + 1}] up $net]}
                riser {
                    foreach kind {via1 via2 via3} {
                        via $kind $px $py
                    }
                    rect m3 [expr {$px - 0.2}] [expr {$py - 0.35}] [expr {$px + 0.2}] [expr {$py + 0.35}]
                    rect m4 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
                    lappend stacks($net) $py
                    continue
                }
            }
            drop $px $py $track([join $key ,]) $first
            lappend drops [concat $key $px]
        }
        if {$gap > $spacing} {
            lappend straps($k) [expr {$x + [width $device] + $gap / 2.0}]
        }
    }
    lassign [lindex $placed($k) end] device x
    set right($k) [expr {$x + [width $device]}]
    if {$gap > $spacing} {
        set straps($k) [lrange $straps($k) 0 end-1]
    }
}

# The detector is 387.5 um tall and stands alone at the left, its terminals
# dropping into channel 0.
set detector [fet detect pfet_01v8 387.5 4 SENSE ISUM VDD]
foreach pin [place $detector 1.0 $base(0) 1] {
    lassign $pin net px py
    drop $px $py $track(0,down,$net)
    lappend drops [list 0 down $net $px]
}

# ---------------------------------------------------------------- wells and guard rings
set taken {}

# Each ring sits 1.2 um outside its devices and is tied by a drop from its
# lower right corner to its net's track under the group's first row.
proc ring {tap net x1 y1 x2 y2 channel} {
    global track drops taken
    set x1 [expr {$x1 - 1.2}]
    set y1 [expr {$y1 - 1.2}]
    set x2 [expr {$x2 + 1.2}]
    set y2 [expr {$y2 + 1.2}]
    guard $tap $x1 $y1 $x2 $y2
    if {$tap eq "n"} {
        rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    }
    set x [expr {$x2 - 0.6}]
    drop $x [expr {$y1 - 0.4}] $track($channel,down,$net)
    lappend drops [list $channel down $net $x]
    lappend taken [list $x $track($channel,down,$net) [expr {$y1 - 0.4}]]
}

foreach {tap net first last} {
    n VDD   0  11
    p VSS   12 14
    n VRAIL 15 15
} {
    set x2 0
    for {set k $first} {$k <= $last} {incr k} {
        set x2 [expr {max($x2, $right($k))}]
    }
    ring $tap $net $origin $base($first) $x2 [expr {$base($last) + $tall($last)}] $first
    for {set k $first} {$k <= $last} {incr k} {
        set y1 [expr {$base($k) - 1.2}]
        set y2 [expr {$k < $last ? $base([expr {$k + 1}]) - 1.2 : $base($k) + $tall($k) + 1.2}]
        if {$k > $first} {
            strap $tap [expr {$origin - 1.2}] $y1 [expr {$x2 + 1.2}] $y1
        }
        foreach x $straps($k) {
            strap $tap $x $y1 $x $y2
        }
    }
}
ring n VDD 1.0 $base(0) 5.58 [expr {$base(0) + 388.3}] 0

# ---------------------------------------------------------------- tracks and trunks
# A net with tracks in more than one channel, or a port, gets a trunk. The
# trunk stands 3 um right of the rows it passes, and further right where
# another trunk or a ring's tie is in the way, so that the ring's tracks
# stay short and couple little.
foreach item $drops {
    lassign $item k part net x
    lappend span($k,$part,$net) $x
    lappend levels($net) $track($k,$part,$net)
    lappend channels($net) $k
}
set trunks $ports
foreach net [lsort [array names levels]] {
    if {[lsearch $trunks $net] < 0 && [lsearch $local $net] < 0 && [llength [lsort -unique $levels($net)]] > 1} {
        lappend trunks $net
    }
}
set top [expr {$base($count) + $margin}]
foreach net $trunks {
    set ks [lsort -integer $channels($net)]
    set ys [lsort -real $levels($net)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    set last [expr {min([lindex $ks end], $count - 1)}]
    if {[lsearch $ports $net] >= 0} {
        set y2 $top
        set last [expr {$count - 1}]
    }
    set x 0
    for {set r [expr {max([lindex $ks 0] - 1, 0)}]} {$r <= $last} {incr r} {
        set x [expr {max($x, $right($r))}]
    }
    set x [expr {$x + 3.0}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $taken {
            lassign $other ox oy1 oy2
            if {abs($ox - $x) < 0.9 && $oy1 < $y2 + 1.0 && $oy2 > $y1 - 1.0} {
                set x [expr {$x + 1.0}]
                set moved 1
            }
        }
    }
    set trunk($net) [list $x $y1 $y2]
    lappend taken $trunk($net)
}

foreach key [array names span] {
    lassign [split $key ,] k part net
    set ty $track($k,$part,$net)
    set xs $span($key)
    if {[info exists trunk($net)]} {
        set x [lindex $trunk($net) 0]
        lappend xs $x
        via via2 $x $ty
    }
    if {[info exists riser($net)]} {
        lappend xs $riser($net)
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
}
foreach net $trunks {
    lassign $trunk($net) x y1 y2
    rect m2 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] $y2
}

# ---------------------------------------------------------------- risers
foreach net $local {
    set x $riser($net)
    set ys $stacks($net)
    foreach key [array names track *,$net] {
        lappend ys $track($key)
        via via3 $x $track($key)
    }
    rect m4 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.2}] $stub($net)
}

# ---------------------------------------------------------------- ports
set index 0
foreach net $ports {
    incr index
    set x [lindex $trunk($net) 0]
    rect m2 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top
    label $net c m2
    port make $index
}

# ---------------------------------------------------------------- output
select top cell
puts "core area: [format %.1f [expr {[magic::i2u [box width]] * [magic::i2u [box height]]}]] um2"
file mkdir build/layout
gds write build/layout/core.gds
extract path build/layout
extract all
ext2spice lvs
ext2spice -p build/layout -o build/layout/core_extracted.spice
quit -noprompt
