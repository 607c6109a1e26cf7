# Output folder, and the part drawn: the ring, or one stage with its bank (the floorplan)
set out [expr {[info exists env(RING_OUT)] ? $env(RING_OUT) : "build/layout"}]
set part [expr {[info exists env(RING_PART)] ? $env(RING_PART) : "ring"}]
file mkdir $out/cells
addpath $out/cells
units internal
snap internal

# UNITS AND PAINT
# Coordinates are in um; Magic's internal grid here is 5 nm.
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc um {v} { return [expr {$v / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# A wire of width w from (x0,y0) to (x1,y1), horizontal or vertical, ends extended by w/2.
proc run {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0,$x1) - $h}] [expr {$y0 - $h}] [expr {max($x0,$x1) + $h}] [expr {$y0 + $h}]
    } elseif {$x0 == $x1} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0,$y1) - $h}] [expr {$x0 + $h}] [expr {max($y0,$y1) + $h}]
    } else {
        error "wire $layer ($x0,$y0)-($x1,$y1) is not straight"
    }
}

# Via cuts and pads, each pad wide enough for the enclosure rules of both metals
array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set pad {li 0.29 m1 0.32 m2 0.4 m3 0.5 m4 0.5}
set stack {li mcon m1 via1 m2 via2 m3 via3 m4}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias from metal `from` up to metal `to` at one point, with a pad on every metal between.
proc via {from to x y} {
    global stack cut pad
    set i [lsearch $stack $from]
    set j [lsearch $stack $to]
    for {set k $i} {$k <= $j} {incr k} {
        set layer [lindex $stack $k]
        if {[info exists cut($layer)]} {
            square $layer $x $y $cut($layer)
        } else {
            square $layer $x $y $pad($layer)
        }
    }
}

proc netlabel {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# DEVICES FROM THE KIT'S GENERATORS
# Each device cell is drawn once by the kit's own procedure and read back from its saved file,
# so that the routes below are placed on its real contacts.
proc device {type args} {
    global out
    set params [magic::gencell_defaults $type sky130 [dict create {*}$args]]
    set params [sky130::${type}_check $params]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        save $out/cells/$name
        popstack
    }
    return $name
}

# Rectangles of a device cell by layer, in um, from the file that device wrote.
proc shapes {cell} {
    global out shapes_cache
    if {[info exists shapes_cache($cell)]} { return $shapes_cache($cell) }
    set d [dict create]
    set layer ""
    set scale 0.01
    set f [open $out/cells/$cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n m]} { set scale [expr {0.01 * $n / $m}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend d $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$e*$scale}]]
        }
    }
    close $f
    set shapes_cache($cell) $d
    return $d
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

proc bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c e
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$e)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Metal-1 islands of a MOSFET: source and drain strips left to right, gate pads, guard-ring bar.
proc mos_terms {cell} {
    set d [shapes $cell]
    set m1 [expr {[dict exists $d metal1] ? [dict get $d metal1] : {}}]
    set sd {}; set gates {}; set guard {}
    foreach v [dict get $d viali] {
        set island [list $v]
        foreach r $m1 { if {[overlaps $r $v]} { lappend island $r } }
        set box [bbox $island]
        set kind other
        foreach {layer k} {ndiffc sd pdiffc sd polycont gate psubdiffcont guard nsubdiffcont guard} {
            if {![dict exists $d $layer]} continue
            foreach r [dict get $d $layer] { if {[overlaps $r $v]} { set kind $k } }
        }
        switch $kind {
            sd { lappend sd $box }
            gate { lappend gates $box }
            guard { lappend guard $box }
        }
    }
    return [dict create sd [lsort -real -index 0 $sd] gates [lsort -real -index 0 $gates] guard $guard]
}

# PLACEMENT
# An instance is placed with its origin at (x, y); orient is 0, h (mirror in x), v (mirror in y) or 180.
proc place {cell x y {orient 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    set o [dict get {0 0 h h v v 180 180} $orient]
    if {$o eq "0"} {
        set inst [getcell $cell child 0 0]
    } else {
        set inst [getcell $cell $o child 0 0]
    }
    return [list $x $y $orient]
}

proc tx {at r} {
    lassign $at x y o
    lassign $r a b c e
    switch $o {
        0 { return [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$e}]] }
        h { return [list [expr {$x-$c}] [expr {$y+$b}] [expr {$x-$a}] [expr {$y+$e}]] }
        v { return [list [expr {$x+$a}] [expr {$y-$e}] [expr {$x+$c}] [expr {$y-$b}]] }
        180 { return [list [expr {$x-$c}] [expr {$y-$e}] [expr {$x-$a}] [expr {$y-$b}]] }
    }
}

proc cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# A placed MOSFET: its terminals in tile coordinates.
proc mos {cell x y {orient 0}} {
    set at [place $cell $x $y $orient]
    set t [mos_terms $cell]
    set sd {}
    foreach r [dict get $t sd] { lappend sd [tx $at $r] }
    set gates {}
    foreach r [dict get $t gates] { lappend gates [tx $at $r] }
    set guard {}
    foreach r [dict get $t guard] { lappend guard [tx $at $r] }
    return [dict create sd [lsort -real -index 0 $sd] gates [lsort -real -index 0 $gates] guard $guard]
}

# MIRRORED DRAWING
# The n half of a stage is the p half mirrored about the stage's centre line, so each half is
# drawn once in the p half's coordinates and mirrored when `flip` is set.
set flip 0
set tile_w 71.2
proc fx {x} { global flip tile_w; return [expr {$flip ? $tile_w - $x : $x}] }
proc frect {layer x0 y0 x1 y1} { rect $layer [fx $x0] $y0 [fx $x1] $y1 }
proc frun {layer w x0 y0 x1 y1} { run $layer $w [fx $x0] $y0 [fx $x1] $y1 }
proc fvia {from to x y} { via $from $to [fx $x] $y }
proc flabel {name layer x y} { netlabel $name $layer [fx $x] $y }
proc fplace {cell x y {orient 0}} {
    global flip
    if {$flip} {
        place $cell [fx $x] $y [dict get {0 h h 0 v 180 180 v} $orient]
    } else {
        place $cell $x $y $orient
    }
    return [list $x $y $orient]
}
proc fmos {cell x y {orient 0}} {
    set at [fplace $cell $x $y $orient]
    set t [mos_terms $cell]
    set result [dict create]
    foreach key {sd gates guard} {
        set list {}
        foreach r [dict get $t $key] { lappend list [tx $at $r] }
        dict set result $key [lsort -real -index 0 $list]
    }
    return $result
}
proc fmim {cell x y} {
    set at [fplace $cell $x $y]
    set d [shapes $cell]
    set tops {}
    foreach r [dict get $d mimcapcontact] { lappend tops [tx $at $r] }
    return [dict create plates [tx $at [bbox [dict get $d metal3]]] tops $tops \
        edge [tx $at [bbox [concat [dict get $d metal3] [dict get $d metal4]]]]]
}

# STAGE GEOMETRY (um, stage coordinates: x across, y from the bank's outer edge inwards)
set lift 1.7                 ;# core rows above the bank
set tile_h [expr {62.0 + $lift}]
set row_gap 9.0              ;# between the two rows of stages, for the links
# The other row's resistors end on this half's vss bar, so its height follows the row pitch.
set vss_bar_y [expr {2.0 * $tile_h + $row_gap - 81.75}]
set strap_x 24.5             ;# the half's own node strap, metal 4
set slot0 26.0               ;# first resistor slot; slots are 0.83 apart
set slot_pitch 0.83
set res_y 43.25              ;# resistor centre: plate end at 3.7, vss end at 82.8
set sel_y {0.5 1.1 1.7 2.3}  ;# band-select lines, bits 0 to 3
set switch_x 35.6
set hop_y {5.305 8.3 11.295 18.21}
set gate_tap_x {37.3 37.8 38.3 38.8}
set array_y 15.905
set column_x {3.035 9.105 15.175 21.245}
set pair_x 34.1
set pair_y [expr {38.3 + $lift}]
set cross_x 34.125

# Dummy gate above the diode load, its gate on the diode's gate bar.
proc dummy_gate {gate_bar} {
    global lift
    set dummy_cell [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
    set t [mos_terms $dummy_cell]
    set gpad [lindex [dict get $t gates] 0]
    set dummy [fmos $dummy_cell 22.4 [expr {[cy $gate_bar] + 3.1 - [cy $gpad]}]]
    set guard [lindex [dict get $dummy guard] 0]
    foreach s [dict get $dummy sd] {
        frect m1 [lindex $s 0] [expr {[lindex $s 3] - 0.1}] [lindex $s 2] [lindex $guard 1]
    }
    set gpad [lindex [dict get $dummy gates] 0]
    set tap [expr {[cx $gpad] - 0.8}]
    frect m1 [expr {$tap - 0.16}] [lindex $gate_bar 1] [lindex $gate_bar 2] [lindex $gate_bar 3]
    fvia m1 m2 $tap [cy $gate_bar]
    frun m2 0.2 $tap [cy $gate_bar] $tap [cy $gpad]
    fvia m1 m2 $tap [cy $gpad]
    frect m1 $tap [lindex $gpad 1] [cx $gpad] [lindex $gpad 3]
    set x [cx $gpad]
    frect m1 [expr {$x - 0.1}] [lindex $guard 3] [expr {$x + 0.1}] [expr {44.1 + $lift}]
}

# Bank and core of one half. node is p or n, other the opposite node; parity picks the
# resistor slots and layer the metal of the cross-coupled drain's run to the other strap.
proc half {node other parity layer dummy} {
    global tile_w tile_h strap_x slot0 slot_pitch res_y hop_y pair_x pair_y lift array_y column_x cross_x vss_bar_y
    set other_strap [expr {$tile_w - $strap_x}]

    # BANK: the 4 and 8 units in one array whose top plates are joined in columns; the outer
    # row holds the fixed load under column 0, the 2 units under columns 1 and 2, the 1 under 3
    set unit [device sky130_fd_pr__cap_mim_m3_1 w 3.01 l 3.01 nx 1 ny 1]
    set fixed [device sky130_fd_pr__cap_mim_m3_1 w 2.4 l 2.4 nx 1 ny 1]
    set twin [device sky130_fd_pr__cap_mim_m3_1 w 3.01 l 3.01 nx 2 ny 1]
    set array [device sky130_fd_pr__cap_mim_m3_1 w 3.01 l 3.01 nx 4 ny 3 bconnect 0]
    lassign $column_x c0 c1 c2 c3
    set row0 5.305
    set cf [fmim $fixed $c0 $row0]
    set g2 [fmim $twin [expr {($c1 + $c2) / 2.0}] $row0]
    set g1 [fmim $unit $c3 $row0]
    set bank [fmim $array 12.14 $array_y]
    lassign [dict get $bank plates] ax0 ay0 ax1 ay1
    set pitch [expr {($ay1 - $ay0 + 1.2) / 3.0}]

    # Bottom plates of a group merged on metal 3: row 0 of the array holds the 4, rows 1 and 2 the 8
    frect m3 {*}[dict get $g2 plates]
    set g4 [list $ax0 $ay0 $ax1 [expr {$ay0 + $pitch - 1.2}]]
    set g8 [list $ax0 [expr {$ay0 + $pitch}] $ax1 $ay1]
    frect m3 {*}$g4
    frect m3 {*}$g8

    # Top plates: outer-row units joined to their columns, columns joined by one bar at the inner end
    set edge [dict get $bank edge]
    foreach g [list $cf $g2 $g1] {
        foreach r [dict get $g tops] {
            set x [cx $r]
            foreach c $column_x {
                if {abs($x - ($c - 0.73)) < 1.0} { set x [expr {$c - 0.73}] }
            }
            frect m4 [expr {$x - 0.26}] [expr {[lindex $r 1] + 0.2}] [expr {$x + 0.26}] [expr {[lindex $edge 1] + 0.7}]
        }
    }
    set bar_lo [expr {[lindex $edge 3] + 0.3}]
    foreach c $column_x {
        frect m4 [expr {$c - 0.99}] [expr {[lindex $edge 3] - 0.5}] [expr {$c - 0.47}] [expr {$bar_lo + 0.5}]
    }
    frect m4 [expr {$c0 - 0.99}] $bar_lo [expr {$strap_x + 0.4}] [expr {$bar_lo + 0.5}]
    frect m4 [expr {$strap_x - 0.4}] $bar_lo [expr {$strap_x + 0.4}] [expr {$pair_y + 2.3}]
    flabel $node m4 $strap_x [expr {$bar_lo + 0.25}]

    # Fixed load's bottom plate to the outer vss rail
    set p [dict get $cf plates]
    frect m3 [lindex $p 0] 2.8 [expr {[lindex $p 0] + 1.0}] [lindex $p 3]
    fvia m1 m3 [expr {[lindex $p 0] + 0.5}] 3.0
    frect m1 0.1 2.7 23.7 3.3

    # Plate hops on metal 3 into the centre column, and the plate resistors
    set res [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 75 nx 1 guard 0]
    set right [list [lindex [dict get $g1 plates] 2] [lindex [dict get $g2 plates] 2] $ax1 $ax1]
    set g2p [dict get $g2 plates]
    frect m3 [expr {[lindex $g2p 2] - 1.0}] [expr {[lindex $g2p 3] - 0.1}] [lindex $g2p 2] [expr {[lindex $hop_y 1] + 0.15}]
    for {set b 0} {$b < 4} {incr b} {
        set y [lindex $hop_y $b]
        set start [expr {[lindex $right $b] - 0.5}]
        set hw [expr {$b == 1 ? 0.15 : 0.4}]
        if {$b == 1} { set start [expr {[lindex $g2p 2] - 1.0}] }
        frect m3 $start [expr {$y - $hw}] 34.4 [expr {$y + $hw}]
        set x [expr {$slot0 + $slot_pitch * (2 * $b + $parity)}]
        fplace $res $x $res_y
        set bottom [expr {$res_y - 39.55}]
        if {$y < $bottom + 2.0} {
            fvia m1 m3 $x $y
        } else {
            fvia m1 m2 $x [expr {$bottom + 1.05}]
            frun m2 0.2 $x [expr {$bottom + 1.05}] $x $y
            fvia m2 m3 $x $y
        }
        flabel plate_${node}_$b m3 [expr {$start + 0.3}] $y
    }

    # LOADS: the diode-connected PMOS beside the strap, the cross-coupled one in the centre column;
    # sources on the guard rings (vdd)
    set diode_cell [device sky130_fd_pr__pfet_01v8_lvt w 7 l 0.35 nf 2 guard 1 botc 0 viagb 100]
    set cross_cell [device sky130_fd_pr__pfet_01v8_lvt w 5.5 l 0.35 nf 2 guard 1 botc 0 viagb 100]
    set loads {}
    foreach {cell x} [list $diode_cell 22.4 $cross_cell $cross_x] {
        set g [lindex [dict get [mos_terms $cell] guard] 0]
        set m [fmos $cell $x [expr {22.5 + $lift - [lindex $g 1]}]]
        set guard [lindex [dict get $m guard] 0]
        foreach i {0 2} {
            set s [lindex [dict get $m sd] $i]
            frect m1 [lindex $s 0] [lindex $guard 3] [lindex $s 2] [expr {[lindex $s 1] + 0.1}]
        }
        set gates [dict get $m gates]
        frect m1 [lindex $gates 0 0] [lindex $gates 0 1] [lindex $gates end 2] [lindex $gates end 3]
        lappend loads $m
    }
    lassign $loads diode cross
    set d [lindex [dict get $diode sd] 1]
    set gate_bar [lindex [dict get $diode gates] 0]
    frect m1 [lindex $d 0] [expr {[lindex $d 3] - 0.1}] [lindex $d 2] [expr {[lindex $gate_bar 1] + 0.1}]
    set dy [expr {25.5 + $lift}]
    fvia m1 m2 [cx $d] $dy
    frun m2 0.2 [cx $d] $dy $strap_x $dy
    fvia m2 m4 $strap_x $dy
    frect m1 0.3 [expr {22.5 + $lift}] [expr {$tile_w / 2.0 + 0.1}] [expr {22.73 + $lift}]
    flabel vdd m1 21.0 [expr {22.6 + $lift}]
    set ::rail_y(vdd) [expr {22.615 + $lift}]

    # Cross-coupled drain: up beside its own gate bar, over to the other half's gate bar and on to
    # the other strap. The two halves use different metals where their runs cross.
    set cd [lindex [dict get $cross sd] 1]
    set cg [lindex [dict get $cross gates] 0]
    set gy [cy $cg]
    set rise_x [expr {$cross_x + 0.575}]
    set run_y [expr {$gy + ($parity ? 1.1 : 0.5)}]
    set drop_x [expr {$tile_w - $cross_x + 0.375}]
    set vdy [expr {[cy $cd] - 0.6}]
    fvia m1 m2 [cx $cd] $vdy
    frun m2 0.2 [cx $cd] $vdy $rise_x $vdy
    if {$layer eq "m3"} { fvia m2 m3 $rise_x $vdy }
    frun $layer [expr {$layer eq "m3" ? 0.3 : 0.2}] $rise_x $vdy $rise_x $run_y
    frun $layer [expr {$layer eq "m3" ? 0.3 : 0.2}] $rise_x $run_y $other_strap $run_y
    frun $layer [expr {$layer eq "m3" ? 0.3 : 0.2}] $drop_x $run_y $drop_x $gy
    fvia m1 $layer $drop_x $gy
    fvia $layer m4 $other_strap $run_y

    # DUMMY GATE: the output buffer's input, gate on the diode's gate bar, the rest on vss;
    # the stage that drives the buffer has none
    if {$dummy} { dummy_gate $gate_bar }

    # PAIR HALF: two lvt fingers whose alternate gate contacts are joined on metal 2 on the inner side
    set pair_cell [device sky130_fd_pr__nfet_01v8_lvt w 8 l 0.15 nf 2 guard 1]
    set pair [fmos $pair_cell $pair_x $pair_y]
    lassign [dict get $pair sd] s0 dr s1
    lassign [dict get $pair gates] low high
    set side [expr {[lindex $s1 2] + 0.35}]
    gate_via [cx $low] [cy $low]
    gate_via [cx $high] [cy $high]
    frun m2 0.2 [cx $low] [cy $low] $side [cy $low]
    frun m2 0.2 [cx $high] [cy $high] $side [cy $high]
    set in_y [expr {60.2 + $lift}]
    frun m2 0.2 $side [cy $low] $side $in_y
    fvia m2 m3 $side $in_y
    frect m3 [expr {$side - 0.3}] [expr {$in_y - 0.3}] [expr {$side + 0.3}] [expr {$in_y + 0.3}]
    flabel ${other}_in m2 $side [expr {$in_y - 1.0}]
    set tail_y [expr {36.3 + $lift}]
    set drain_y [expr {40.3 + $lift}]
    fvia m1 m2 [cx $dr] $drain_y
    frun m2 0.2 [cx $dr] $drain_y $strap_x $drain_y
    fvia m2 m4 $strap_x $drain_y
    foreach s [list $s0 $s1] { fvia m1 m2 [cx $s] $tail_y }
    frun m2 0.2 [cx $s0] $tail_y [cx $s1] $tail_y
    frun m1 0.2 [cx $s1] $tail_y [expr {$tile_w / 2.0}] $tail_y
    frun m2 0.2 [cx $s0] $tail_y 21.5 $tail_y

    # Output tap for the link to the next stage
    set tap_x [expr {[lindex $s0 0] - 0.4}]
    fvia m2 m3 $tap_x $drain_y
    frun m3 0.4 $tap_x $drain_y $tap_x [expr {60.7 + $lift}]

    # TAIL HALF: eight fingers of the tail, sources on the guard ring (vss), gates on the itail bar
    set tail_cell [device sky130_fd_pr__nfet_01v8 w 12 l 1 nf 8 guard 1 botc 0 viagb 100]
    set t [mos_terms $tail_cell]
    set g [lindex [dict get $t guard] 0]
    set edge [lindex [dict get $t sd] end]
    set tail [fmos $tail_cell [expr {23.6 - [lindex $edge 2]}] [expr {44.0 + $lift - [lindex $g 1]}]]
    set guard [lindex [dict get $tail guard] 0]
    set sd [dict get $tail sd]
    set bar_y [expr {51.0 + $lift}]
    for {set i 0} {$i < [llength $sd]} {incr i} {
        set s [lindex $sd $i]
        if {$i % 2 == 0} {
            frect m1 [lindex $s 0] [lindex $guard 3] [lindex $s 2] [expr {[lindex $s 1] + 0.1}]
        } else {
            fvia m1 m2 [cx $s] $bar_y
        }
    }
    frun m2 0.2 [cx [lindex $sd 1]] $bar_y [cx [lindex $sd end-1]] $bar_y
    frun m2 0.2 21.5 $tail_y 21.5 $bar_y
    set gates [dict get $tail gates]
    frect m1 0.3 [lindex $gates 0 1] [expr {$tile_w / 2.0}] [lindex $gates 0 3]
    frect m1 0.3 [lindex $guard 1] [lindex $guard 2] [lindex $guard 3]
    set s [lindex $sd end]
    frect m1 [lindex $s 0] [expr {$vss_bar_y - 0.1}] [expr {$tile_w / 2.0}] [expr {$vss_bar_y + 0.1}]
    frun m2 0.2 0.3 3.0 0.3 [cy $guard]
    fvia m1 m2 0.3 3.0
    fvia m1 m2 0.3 [cy $guard]
    flabel tail m2 [cx [lindex $sd 1]] $bar_y
    set ::rail_y(itail) [cy [lindex $gates 0]]
    set ::rail_y(vss) [cy $guard]
    flabel itail m1 [cx [lindex $gates 0]] [cy [lindex $gates 0]]
    flabel vss m1 5.0 [cy $guard]
}

# Via 1 on a gate contact: metal 1 grown only along the contact so that it keeps clear of the strips.
proc gate_via {x y} {
    frect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    frect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    frect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Band switches between the plates of each bit, gates tapped off the select lines.
proc switches {} {
    global tile_w sel_y switch_x hop_y gate_tap_x
    set widths {0.6 1.2 2.4 4.8}
    for {set b 0} {$b < 4} {incr b} {
        set cell [device sky130_fd_pr__nfet_01v8 w [lindex $widths $b] l 0.15 nf 1 guard 0 topc 0 botc 1]
        set t [mos_terms $cell]
        set y [lindex $hop_y $b]
        set m [mos $cell $switch_x [expr {$y - [cy [lindex [dict get $t sd] 0]]}]]
        lassign [dict get $m sd] left right
        set gate [lindex [dict get $m gates] 0]
        foreach {s x} [list $left 34.2 $right 37.0] {
            set c [cx $s]
            rect via1 [expr {$c - 0.13}] [expr {$y - 0.13}] [expr {$c + 0.13}] [expr {$y + 0.13}]
            rect m1 [expr {$c - 0.13}] [expr {$y - 0.16}] [expr {$c + 0.13}] [expr {$y + 0.16}]
            rect m2 [expr {$c - 0.13}] [expr {$y - 0.16}] [expr {$c + 0.13}] [expr {$y + 0.16}]
            run m2 0.2 $c $y $x $y
            via m2 m3 $x $y
        }
        set gx [lindex $gate_tap_x $b]
        set sy [lindex $sel_y $b]
        rect m1 [cx $gate] [lindex $gate 1] $gx [lindex $gate 3]
        run m1 0.2 $gx [cy $gate] $gx $sy
        via m1 m2 $gx $sy
    }
    for {set b 0} {$b < 4} {incr b} {
        set sy [lindex $sel_y $b]
        run m2 0.2 0.3 $sy [expr {$tile_w - 0.3}] $sy
        netlabel sel$b m2 1.0 $sy
    }

    # Substrate tap between the switches
    rect psubdiff 35.2 14.0 36.0 14.6
    rect psubdiffcont 35.515 14.215 35.685 14.385
    rect li 35.515 14.135 35.685 14.465
}

proc stage {name {dummy 1}} {
    global flip
    cellname create $name
    pushstack $name
    set flip 0
    half p n 0 m2 $dummy
    set flip 1
    half n p 1 m3 $dummy
    set flip 0
    switches
    popstack
}

# THE RING
# Stages 3 and 2 sit in the lower row, 0 and 1 turned half round in the upper row, so that the
# links 1 to 2 and 3 to 0 are short and every stage's resistors interleave with the other row's.
set x0 22.0                  ;# left edge of the stages; the tail diode, select inverters and ports are left of it
set top_y [expr {2.0 * $tile_h + $row_gap}]

# Stage origin and orientation, and a point of a stage in ring coordinates
array set stage_at [list \
    3 [list $x0 0 0] \
    2 [list [expr {$x0 + $tile_w}] 0 0] \
    0 [list [expr {$x0 + $tile_w}] $top_y 180] \
    1 [list [expr {$x0 + 2.0 * $tile_w}] $top_y 180]]
proc at {k x y} {
    global stage_at
    lassign $stage_at($k) ox oy o
    if {$o eq "180"} { return [list [expr {$ox - $x}] [expr {$oy - $y}]] }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# Links between stages: vertical runs on metal 3 from each output tap and input landing, joined
# by one metal-4 track each in the channel between the rows. Tracks are shared only by short
# links at opposite ends; the order keeps every vertical clear of the one that meets it from the
# other row and puts the long p and n links of one stage 3.4 um apart.
proc link {k_from x_from k_to x_to track} {
    global tile_w tile_h
    lassign [at $k_from $x_from [expr {60.7 + 1.7}]] xa ya
    lassign [at $k_to $x_to [expr {60.2 + 1.7}]] xb yb
    run m3 0.5 $xa $ya $xa $track
    run m3 0.5 $xb $yb $xb $track
    via m3 m4 $xa $track
    via m3 m4 $xb $track
    run m4 0.4 $xa $track $xb $track
}

proc ring {} {
    global tile_w tile_h top_y x0 row_gap sel_y
    stage stage
    stage stage_out 0
    cellname create ring
    pushstack ring
    foreach k {0 1 2 3} {
        global stage_at
        lassign $stage_at($k) ox oy o
        place [expr {$k == 3 ? "stage_out" : "stage"}] $ox $oy $o
    }

    # Output taps are at 33.1 (p) and 38.1 (n) in stage coordinates, input landings at 35.045
    # (MINB, the previous n) and 36.155 (MINA, the previous p); stage 0 takes n3 on MINA and
    # p3 on MINB.
    set tracks [dict create p2 62.9 n2 66.3 p3 67.2 p1 67.2 n3 68.1 n1 68.1 n0 70.0 p0 73.4]
    foreach {net k_from x_from k_to x_to} {
        p0 0 33.1 1 36.155
        n0 0 38.1 1 35.045
        p1 1 33.1 2 36.155
        n1 1 38.1 2 35.045
        p2 2 33.1 3 36.155
        n2 2 38.1 3 35.045
        p3 3 33.1 0 35.045
        n3 3 38.1 0 36.155
    } {
        link $k_from $x_from $k_to $x_to [dict get $tracks $net]
    }

    # Port labels on the stages' output straps
    foreach k {0 1 2 3} {
        foreach {net x} {p 24.5 n 46.7} {
            lassign [at $k $x 30.0] lx ly
            rect m4 [expr {$lx - 0.4}] [expr {$ly - 0.4}] [expr {$lx + 0.4}] [expr {$ly + 0.4}]
            netlabel $net$k m4 $lx $ly
        }
    }

    # Rails between the stages side by side: select lines, vdd, itail, vss
    global rail_y
    foreach {ka kb} {3 2 1 0} {
        foreach y $sel_y {
            lassign [at $ka [expr {$tile_w - 0.3}] $y] xa ya
            lassign [at $kb 0.3 $y] xb yb
            run m2 0.2 $xa $ya $xb $yb
        }
        foreach {layer y w} [list m1 $rail_y(vdd) 0.23 m1 $rail_y(itail) 0.23 m1 $rail_y(vss) 0.23 m1 3.0 0.6] {
            lassign [at $ka [expr {$tile_w - 0.3}] $y] xa ya
            lassign [at $kb 0.3 $y] xb yb
            run $layer $w $xa $ya $xb $yb
        }
    }

    side
    popstack
}
# Outline of a device cell from its drawn layers.
proc cell_box {cell} {
    set all {}
    dict for {layer rects} [shapes $cell] {
        if {$layer ne "checkpaint"} { set all [concat $all $rects] }
    }
    return [bbox $all]
}

# SIDE BLOCK: vertical rails, the tail diode in two halves facing the two itail bars, and the
# four select inverters drawn at the kit inverter's sizes
proc side {} {
    global x0 top_y sel_y rail_y
    array set rail_x {sel0 1.0 sel1 1.8 sel2 2.6 sel3 3.4 vss 4.2 vdd 5.0 itail 5.8}
    set edge [expr {$x0 + 0.3}]

    # Select lines: the horizontals clear every vertical that starts above them
    for {set b 0} {$b < 4} {incr b} {
        set x $rail_x(sel$b)
        set lo [lindex $sel_y $b]
        set hi [expr {$top_y - $lo}]
        run m2 0.3 $x $lo $x $hi
        run m2 0.2 $x $lo $edge $lo
        run m2 0.2 $x $hi $edge $hi
    }

    # Supplies and itail from both rows of stages
    foreach {net lo hi} [list vss 3.0 [expr {$top_y - 3.0}] \
            vdd $rail_y(vdd) [expr {$top_y - $rail_y(vdd)}] \
            itail $rail_y(itail) [expr {$top_y - $rail_y(itail)}]] {
        set x $rail_x($net)
        run m2 0.3 $x $lo $x $hi
        foreach y [list $lo $hi] {
            run m1 [expr {$net eq "vss" ? 0.6 : 0.23}] $x $y $edge $y
            via m1 m2 $x $y
        }
        netlabel $net m2 $x [expr {($lo + $hi) / 2.0}]
    }

    # TAIL DIODE: two halves of ten fingers, gates on the itail bars, drains tied to the gates
    set md [device sky130_fd_pr__nfet_01v8 w 16 l 1 nf 10 guard 1 botc 0 viagb 100]
    set t [mos_terms $md]
    set box [cell_box $md]
    set x [expr {$x0 - 0.6 - [lindex $box 2]}]
    foreach {y0 orient} [list $rail_y(itail) 0 [expr {$top_y - $rail_y(itail)}] v] {
        set pad [lindex [dict get $t gates] 0]
        set y [expr {$orient eq "v" ? $y0 + [cy $pad] : $y0 - [cy $pad]}]
        set m [mos $md $x $y $orient]
        set guard [lindex [dict get $m guard] 0]
        set sd [dict get $m sd]
        set gates [dict get $m gates]
        set mid [expr {($y0 + ($orient eq "v" ? 1 : -1) * 9.0)}]
        for {set i 0} {$i < [llength $sd]} {incr i} {
            set s [lindex $sd $i]
            if {$i % 2 == 0} {
                if {$orient eq "v"} {
                    rect m1 [lindex $s 0] [expr {[lindex $s 3] - 0.1}] [lindex $s 2] [lindex $guard 1]
                } else {
                    rect m1 [lindex $s 0] [lindex $guard 3] [lindex $s 2] [expr {[lindex $s 1] + 0.1}]
                }
            } else {
                via m1 m2 [cx $s] $mid
            }
        }
        run m2 0.2 [cx [lindex $sd 1]] $mid [cx [lindex $sd end-1]] $mid
        set g [lindex $gates 1]
        via m1 m2 [cx $g] $y0
        run m2 0.2 [cx $g] $y0 [cx $g] $mid
        rect m1 [lindex $gates 0 0] [lindex $gates 0 1] [lindex $gates end 2] [lindex $gates end 3]
        rect m1 $rail_x(vss) [lindex $guard 1] [lindex $guard 2] [lindex $guard 3]
        via m1 m2 $rail_x(vss) [cy $guard]
    }

    # SELECT INVERTERS: band bit in, select line out (a switch conducts while its bit is low)
    set nmos [device sky130_fd_pr__nfet_01v8 w 0.65 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100]
    set pmos [device sky130_fd_pr__pfet_01v8_hvt w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100]
    set nbox [cell_box $nmos]
    set pbox [cell_box $pmos]
    set yn [expr {61.2 - [lindex $nbox 1]}]
    set yp [expr {$yn + [lindex $nbox 3] + 0.6 - [lindex $pbox 1]}]
    for {set b 0} {$b < 4} {incr b} {
        set x [expr {8.0 + 2.6 * $b}]
        set n [mos $nmos $x $yn]
        set p [mos $pmos $x $yp]
        lassign [dict get $n sd] ns nd
        lassign [dict get $p sd] ps pd
        set ng [lindex [dict get $n gates] 0]
        set pg [lindex [dict get $p gates] 0]
        set gn [lindex [dict get $n guard] 0]
        set gp [lindex [dict get $p guard] 0]
        rect m1 [lindex $ns 0] [lindex $gn 3] [lindex $ns 2] [expr {[lindex $ns 1] + 0.1}]
        rect m1 [lindex $ps 0] [expr {[lindex $ps 3] - 0.1}] [lindex $ps 2] [lindex $gp 1]
        rect m1 [expr {[cx $ng] - 0.115}] [cy $ng] [expr {[cx $pg] + 0.115}] [cy $pg]
        netlabel band$b m1 [cx $ng] [expr {([cy $ng] + [cy $pg]) / 2.0}]
        via m1 m2 [cx $nd] [cy $nd]
        via m1 m2 [cx $pd] [cy $pd]
        run m2 0.2 [cx $nd] [cy $nd] [cx $pd] [cy $pd]
        set yo [expr {[cy $nd] + 0.1 + 0.9 * $b}]
        via m2 m3 [cx $nd] $yo
        run m3 0.3 [cx $nd] $yo $rail_x(sel$b) $yo
        via m2 m3 $rail_x(sel$b) $yo
        if {$b == 0} {
            rect m1 $rail_x(vss) [lindex $gn 1] [lindex $gn 2] [lindex $gn 3]
            via m1 m2 $rail_x(vss) [cy $gn]
            rect m1 $rail_x(vdd) [lindex $gp 1] [lindex $gp 2] [lindex $gp 3]
            via m1 m2 $rail_x(vdd) [cy $gp]
            set well_x0 [expr {$x + [lindex $pbox 0]}]
        } else {
            rect m1 $last_gn [lindex $gn 1] [lindex $gn 2] [lindex $gn 3]
            rect m1 $last_gp [lindex $gp 1] [lindex $gp 2] [lindex $gp 3]
        }
        set last_gn [lindex $gn 0]
        set last_gp [lindex $gp 0]
    }

    # One well under the four PMOS
    rect nwell $well_x0 [expr {$yp + [lindex $pbox 1]}] [expr {$x + [lindex $pbox 2]}] [expr {$yp + [lindex $pbox 3]}]
}

# BUILD
# Any error ends Magic with a non-zero status, so that make stops.
if {[catch {
    if {$part eq "ring"} {
        ring
        load ring
        gds write $out/ring.gds
        cd $out
        foreach cell {stage stage_out} {
            load $cell
            save $cell
        }
        load ring
        save ring
    } elseif {$part eq "stage"} {
        # FLOORPLAN: one stage and its bank alone, with its links drawn at the length of a
        # link between stages side by side
        stage stage
        load stage
        run m3 0.4 33.1 62.4 -36.9 62.4
        run m3 0.4 38.1 62.4 38.1 65.4
        run m3 0.4 38.1 65.4 -31.9 65.4
        gds write $out/stage.gds
        cd $out
        save stage
    } else {
        error "RING_PART is ring or stage, not $part"
    }
} err]} {
    puts stderr "ring.tcl: $err"
    exit 1
}
quit -noprompt
