# Column periphery: precharge, write driver, sense amplifier

namespace eval periphery {
    variable width 5.0
    variable devices {}
}

# Paint a rectangle in um
proc periphery::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc periphery::center {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Paint a via with square pads
proc periphery::via {level x y} {
    set lower [lindex {metal1 metal2 metal3} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stack vias from Metal1 up
proc periphery::stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y
    }
}

# Make a device cell and measure it
proc periphery::device {kind w l args} {
    variable devices
    set key [list $kind $w $l {*}$args]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args]
    set diffc [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
    pushstack $cell
    select top cell
    set all [box values]
    set geometry [dict create cell $cell]
    foreach {name type} [list chan $kind cont $diffc pc polycont] {
        box values {*}$all
        select clear
        select area $type
        dict set geometry $name [select bbox]
    }
    select clear
    popstack
    dict set devices $key $geometry
    return $geometry
}

# Turn a point
proc periphery::turn {orient x y} {
    switch -- $orient {
        0 { return [list $x $y] }
        90 { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h { return [list [expr {-$x}] $y] }
        v { return [list $x [expr {-$y}]] }
    }
}

proc periphery::turnbox {orient b ox oy} {
    lassign $b x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] ax ay
    lassign [turn $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx) + $ox}] [expr {min($ay, $by) + $oy}] \
        [expr {max($ax, $bx) + $ox}] [expr {max($ay, $by) + $oy}]]
}

# Place a device by its channel centre
proc periphery::put {geometry x y {orient 0}} {
    lassign [center [turnbox $orient [dict get $geometry chan] 0 0]] cx cy
    set ox [expr {$x - $cx}]
    set oy [expr {$y - $cy}]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell [dict get $geometry cell] $orient child 0 0 parent ${ox}um ${oy}um
    lassign [dict get $geometry cont] c1 c2 c3 c4
    set half [expr {($c3 - $c1) / 2.0}]
    set first [list $c1 $c2 [expr {$c1 + 0.16}] $c4]
    set second [list [expr {$c3 - 0.16}] $c2 $c3 $c4]
    set shapes [dict create]
    dict set shapes chan [turnbox $orient [dict get $geometry chan] $ox $oy]
    dict set shapes a [turnbox $orient $first $ox $oy]
    dict set shapes b [turnbox $orient $second $ox $oy]
    dict set shapes pc [turnbox $orient [dict get $geometry pc] $ox $oy]
    return $shapes
}

# Paint a compact via, endcaps along y or x
proc periphery::cut {level x y {dir v}} {
    set lower [lindex {metal1 metal2 metal3} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
    set long 0.15
    set narrow [expr {$level == 1 ? 0.11 : 0.105}]
    if {$dir eq "v"} {
        rect $lower [expr {$x - $narrow}] [expr {$y - $long}] [expr {$x + $narrow}] [expr {$y + $long}]
        rect $upper [expr {$x - 0.1}] [expr {$y - $long}] [expr {$x + 0.1}] [expr {$y + $long}]
    } else {
        rect $lower [expr {$x - $long}] [expr {$y - $narrow}] [expr {$x + $long}] [expr {$y + $narrow}]
        rect $upper [expr {$x - $long}] [expr {$y - 0.1}] [expr {$x + $long}] [expr {$y + 0.1}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place devices that share one diffusion run
# A shared region must be 0.38 um, where the two devices' contact rows coincide,
# or at least 0.72 um, where they stand apart; between the two the cuts would overlap.
proc periphery::run {kind y x items} {
    set diffusion [expr {$kind eq "nmos" ? "ndiff" : "pdiff"}]
    set shapes [dict create]
    set regions {}
    set widths {}
    set edge $x
    foreach item $items {
        if {[llength $item] == 1} {
            lappend regions [list $edge [expr {$edge + $item}]]
            set edge [expr {$edge + $item}]
            continue
        }
        lassign $item name w l contact
        set flags [dict get {top {topc 1 botc 0} bot {topc 0 botc 1} none {topc 0 botc 0}} $contact]
        set device [device $kind $w $l {*}$flags]
        dict set shapes $name [put $device [expr {$edge + $l / 2.0}] $y]
        lappend widths $w
        set edge [expr {$edge + $l}]
    }

    # Fill stretched and wide regions
    # Two contact rows 0.18 um apart leave their Metal1 too close, so it is joined.
    set last [expr {[llength $regions] - 1}]
    set names [lmap item $items {expr {[llength $item] > 1 ? [lindex $item 0] : [continue]}}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $regions $index] left right
        if {$index == 0} {
            set w [lindex $widths 0]
        } elseif {$index == $last} {
            set w [lindex $widths end]
        } else {
            set w [expr {min([lindex $widths [expr {$index - 1}]], [lindex $widths $index])}]
            set length [expr {$right - $left}]
            if {$length > 0.5 && $length < 0.8} {
                lassign [dict get $shapes [lindex $names [expr {$index - 1}]] b] x1 y1 - y2
                lassign [dict get $shapes [lindex $names $index] a] - - x2 -
                set half [expr {$w / 2.0 - 0.07}]
                rect metal1 [expr {$x1 - 0.05}] [expr {$y - $half}] [expr {$x2 + 0.05}] [expr {$y + $half}]
            }
        }
        rect $diffusion $left [expr {$y - $w / 2.0}] $right [expr {$y + $w / 2.0}]
    }
    dict set shapes regions $regions
    return $shapes
}

# Paint half dummies at the column edges
# Each column holds half of every end dummy, at least 0.13 um, so that the
# dummies of two abutted columns form one gate of the row's length.
proc periphery::dummies {l y1 y2} {
    rect poly 0 $y1 [expr {$l / 2.0}] $y2
    rect poly [expr {5.0 - $l / 2.0}] $y1 5.0 $y2
}

# Label a net on metal
proc periphery::name {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# Draw the bit lines and supply straps
proc periphery::frame {height straps} {
    rect metal2 0.35 0 0.65 $height
    rect metal2 4.35 0 4.65 $height
    foreach strap $straps {
        set x [dict get {VSS 1.10 VDD 2.25} $strap]
        rect metal4 $x 0 [expr {$x + 0.5}] $height
    }
}

# Draw a rail with its ties
proc periphery::rail {net y {x ""}} {
    rect metal1 0 [expr {$y - 0.2}] 5.0 [expr {$y + 0.2}]
    if {$net eq "VDD"} {
        rect nsd 0.4 [expr {$y - 0.17}] 4.6 [expr {$y + 0.17}]
        rect nsc 0.5 [expr {$y - 0.08}] 4.5 [expr {$y + 0.08}]
    } else {
        rect psd 0.4 [expr {$y - 0.17}] 4.6 [expr {$y + 0.17}]
        rect psc 0.5 [expr {$y - 0.08}] 4.5 [expr {$y + 0.08}]
    }
    if {$x eq ""} {
        stack [dict get {VSS 1.35 VDD 2.5} $net] $y 4
    } else {
        tower $x $y 1 4
    }
}

# Stack narrow vias, pads 0.2 um wide
proc periphery::tower {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$level < 3} {
            rect $upper [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
        }
    }
    if {$low == 1} {
        rect metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    }
}

# Open a leaf cell
proc periphery::open {cell} {
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    cellname create $cell
    pushstack $cell
}

# Draw precharge_eq
proc periphery::precharge_eq {} {
    set height 4.5
    open precharge_eq
    frame $height {VDD}

    # Place the pull-ups and equaliser
    set pull [device pmos 0.6 0.13 topc 0 botc 1]
    set equal [device pmos 0.4 0.13 topc 1 botc 0]
    set bl [put $pull 1.2 2.34]
    set blb [put $pull 3.8 2.34]
    set eq [put $equal 2.5 1.4]

    # Join the gates to PCH_B
    rect metal1 1.07 1.74 3.93 1.90
    stack 2.5 1.94 3
    rect metal3 0 1.74 5.0 2.14

    # Tie the pull-ups to the bit lines
    lassign [dict get $bl a] x1 y1 x2 y2
    rect metal1 0.30 $y1 [expr {$x2 + 0.05}] $y2
    via 1 0.5 2.34
    lassign [dict get $blb b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 4.70 $y2
    via 1 4.5 2.34

    # Tie the equaliser across
    lassign [dict get $eq a] x1 y1 x2 y2
    rect metal1 0.30 $y1 [expr {$x2 + 0.05}] $y2
    via 1 0.5 1.33
    lassign [dict get $eq b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 4.70 $y2
    via 1 4.5 1.33

    # Take the sources to VDD
    rail VDD 3.18
    foreach side [list [dict get $bl b] [dict get $blb a]] {
        lassign $side x1 y1 x2 y2
        rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] 3.18
    }
    rect nwell 0 0.8 5.0 3.7

    name PCH_B metal3 0 1.74 5.0 2.14
    name BL metal2 0.35 0 0.65 $height
    name BLB metal2 4.35 0 4.65 $height
    name VDD metal4 2.25 0 2.75 $height
    popstack
    return $height
}

# Draw write_driver
proc periphery::write_driver {} {
    set height 3.7
    open write_driver
    frame $height {VSS VDD}

    # Lay the rails
    # The VDD rail straddles the top edge; the sense amplifier draws the same one.
    rail VSS 0.2
    rail VDD $height
    rect nwell 0 2.1 5.0 [expr {$height + 0.45}]

    # Place the pull-down stacks
    set st [run nmos 1.25 1.47 {0.34 {BLD 1 0.13 top} 0.38 {BLE 1 0.13 top} 0.38
        {BLBE 1 0.13 top} 0.38 {BLBD 1 0.13 top} 0.34}]
    drop $st BLE b 0.2

    # Place the data inverter
    set in [run nmos 1.25 0.45 {0.34 {INV 0.3 0.13 none} 0.34}]
    set ip [run pmos 2.92 0.45 {0.34 {INV 0.5 0.13 none} 0.34}]
    bridge [dict get $in INV] [dict get $ip INV]
    drop $in INV a 0.2
    drop $ip INV a $height

    # Route DB
    lassign [dict get $in INV b] x1 y1 x2 -
    lassign [dict get $ip INV b] - - - y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    lassign [dict get $st BLD pc] - py1 px2 py2
    rect metal1 [expr {$x1 - 0.05}] $py1 $px2 $py2

    # Route D
    # The inverter's gate is contacted on a poly runner; beside a 0.13 um gate a contact
    # would sit 0.05 um from its own drain's Metal1.
    rect poly 0.8 2.35 1.6 2.55
    polypad 1.6 2.45
    rect metal1 1.44 2.29 1.76 2.61
    cut 1 1.6 2.45 h
    set gate [cx [dict get $st BLBD pc]]
    rect metal2 1.45 2.35 3.7 2.55
    rect metal2 [expr {$gate - 0.1}] [expr {($py1 + $py2) / 2.0}] [expr {$gate + 0.1}] 2.55
    cut 1 $gate [expr {($py1 + $py2) / 2.0}] h
    rect metal1 [expr {$gate - 0.15}] $py1 [expr {$gate + 0.15}] [expr {$py2 + 0.13}]
    rect metal2 3.5 0 3.7 2.55

    # Route WDEN
    lassign [dict get $st BLE pc] x1
    lassign [dict get $st BLBE pc] - - x2
    rect metal1 $x1 $py1 $x2 $py2
    cut 1 2.4 [expr {($py1 + $py2) / 2.0}] h
    rect metal2 2.25 1.55 2.55 2.07
    rect via2 2.3 1.6 2.5 1.8
    rect metal3 0 1.5 5.0 1.9

    # Tie the stacks to the bit lines
    set bl [cx [dict get $st BLD a]]
    cut 1 $bl 1.25
    rect metal2 0.5 1.15 [expr {$bl + 0.1}] 1.35
    lassign [dict get $st BLBD b] x1
    rect metal1 [expr {$x1 - 0.05}] 1.1 4.61 1.4
    cut 1 4.5 1.25

    name WDEN metal3 0 1.5 5.0 1.9
    name D metal2 3.5 0 3.7 0.4
    name BL metal2 0.35 0 0.65 $height
    name BLB metal2 4.35 0 4.65 $height
    name VDD metal4 2.25 0 2.75 $height
    name VSS metal4 1.10 0 1.60 $height
    popstack
    return $height
}

# Get the centre x of a box
proc periphery::cx {b} {
    lassign $b x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# Drop Metal1 from a contact row to a rail
proc periphery::drop {row device side y} {
    lassign [dict get $row $device $side] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] [expr {min($y, $y1)}] [expr {$x2 + 0.05}] [expr {max($y, $y2)}]
}

# Paint a poly contact with its pads
proc periphery::polypad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# Join two gates in poly
proc periphery::bridge {lower upper} {
    lassign [dict get $lower chan] x1 - x2 y1
    lassign [dict get $upper chan] - y2 - -
    rect poly $x1 $y1 $x2 $y2
}

# Draw sense_amp
proc periphery::sense_amp {} {
    set height 15.75
    open sense_amp
    frame $height {VSS VDD}

    # Lay the rails
    rail VDD 0
    rail VSS 5.15 1.3
    rail VDD 15.3
    rect nwell 0 -0.45 5.0 2.81
    rect nwell 0 11.8 5.0 15.75

    # Place the SR latch and output stage
    # Pull-ups and pull-downs share their gates in poly; each gate is contacted once,
    # at its own height, so the wires can pass between the contacts.
    set sp [run pmos 1.5 0.15 {0.34 {SI 0.7 0.13 none} 0.72 {SF 0.5 0.13 none} 0.89
        {RF 0.5 0.13 none} 0.72 {RI 0.7 0.13 none} 0.34}]
    set op [run pmos 1.5 3.89 {0.34 {OP 2 0.13 none} 0.34}]
    set ns [run nmos 4.1 0.15 {0.34 {SI 1 0.13 none} 0.72 {SF 1 0.13 none} 0.34}]
    set nr [run nmos 4.1 2.02 {0.34 {RF 1 0.13 none} 0.72 {RI 1 0.13 none} 0.34}]
    set on [run nmos 4.1 3.89 {0.34 {ON 1 0.13 none} 0.34}]
    foreach {lower upper device} [list $sp $ns SI $sp $ns SF $sp $nr RF $sp $nr RI] {
        bridge [dict get $lower $device] [dict get $upper $device]
    }
    bridge [dict get $op OP] [dict get $on ON]

    # Take the SR latch to its rails
    drop $sp SI a 0
    drop $sp SF b 0
    drop $sp RF a 0
    drop $sp RI b 0
    drop $op OP b 0
    drop $ns SI a 5.15
    drop $nr RI b 5.15
    drop $on ON b 5.15

    # Route HOLD
    set rf [cx [dict get $sp RF chan]]
    lassign [dict get $sp SF a] x1
    rect metal1 0.68 1.32 [expr {$x1 + 0.21}] 1.78
    rect metal1 [expr {$x1 - 0.05}] 1.6 [expr {$x1 + 0.21}] 2.16
    rect metal1 [expr {$x1 - 0.05}] 2.0 [expr {$rf + 0.08}] 2.16
    polypad $rf 2.08
    set hold [cx [dict get $ns SF b]]
    cut 1 $hold 2.08 h
    cut 1 $hold 4.1
    rect metal2 [expr {$hold - 0.1}] 2.0 [expr {$hold + 0.1}] 4.1

    # Route HOLD_B
    set sf [cx [dict get $sp SF chan]]
    set out [cx [dict get $op OP chan]]
    polypad $sf 2.85
    polypad $out 2.85
    rect metal1 [expr {$sf - 0.08}] 2.77 [expr {$out + 0.08}] 2.93
    lassign [dict get $sp RI a] x1 - x2 -
    rect metal1 $x1 1.6 $x2 2.93
    lassign [dict get $nr RF a] x1 y1 x2 -
    rect metal1 $x1 2.77 $x2 $y1

    # Contact the SR latch inputs
    set si [cx [dict get $sp SI chan]]
    set ri [cx [dict get $sp RI chan]]
    polypad $si 3.3
    polypad $ri 3.3
    rect metal1 [expr {$si - 0.08}] 3.15 1.07 3.45
    tower 0.96 3.3 1 3
    rect metal1 [expr {$ri - 0.15}] 3.12 [expr {$ri + 0.15}] 3.48
    tower $ri 3.3 1 3

    # Route Q to the edge
    set q [cx [dict get $op OP a]]
    cut 1 $q 1.5
    cut 1 $q 4.1
    rect metal2 [expr {$q - 0.1}] -0.2 [expr {$q + 0.1}] 4.1

    # Place the tail on the axis
    set tl [run nmos 6.2 1.84 {0.34 {T1 1 0.13 top} 0.38 {T2 1 0.13 top} 0.34}]
    drop $tl T1 b 5.15
    lassign [dict get $tl T1 pc] x1 y1
    lassign [dict get $tl T2 pc] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    cut 1 2.5 $y h
    rect metal2 2.35 [expr {$y - 0.27}] 2.65 [expr {$y + 0.23}]
    rect via2 2.4 [expr {$y - 0.1}] 2.6 [expr {$y + 0.1}]

    # Place the input pair ABBA
    # The MID_BLB middle is as long as the two MID_BL ends together, so both nodes
    # carry the same junction area.
    set pr [run nmos 8.01 0.4 {0.36 {A1 1 0.5 bot} 0.38 {B1 1 0.5 top} 0.72
        {B2 1 0.5 top} 0.38 {A2 1 0.5 bot} 0.36}]
    dummies 0.5 7.33 8.69

    # Route TAIL
    set tail_l [cx [dict get $tl T1 a]]
    set tail_r [cx [dict get $tl T2 b]]
    set pair_l [cx [dict get $pr B1 a]]
    set pair_r [cx [dict get $pr B2 b]]
    foreach {x y} [list $tail_l 6.2 $tail_r 6.2 $pair_l 8.01 $pair_r 8.01] {
        cut 1 $x $y
    }
    rect metal2 [expr {$tail_l - 0.1}] 6.2 [expr {$tail_l + 0.1}] 7.56
    rect metal2 [expr {$tail_r - 0.1}] 6.2 [expr {$tail_r + 0.1}] 7.56
    rect metal2 [expr {$pair_l - 0.1}] 7.36 [expr {$pair_r + 0.1}] 7.56
    rect metal2 [expr {$pair_l - 0.1}] 7.36 [expr {$pair_l + 0.1}] 8.01
    rect metal2 [expr {$pair_r - 0.1}] 7.36 [expr {$pair_r + 0.1}] 8.01

    # Route BL and BLB to the pair
    # The two straps are one shape turned half a turn about the pair centre, so both
    # inputs see the same layers and length.
    lassign [dict get $pr A2 pc] - y1 x2 y2
    rect metal1 0.39 $y1 $x2 $y2
    cut 1 0.5 [expr {($y1 + $y2) / 2.0}] h
    lassign [dict get $pr B1 pc] - y1 - y2
    rect metal1 [expr {5.0 - $x2}] $y1 4.61 $y2
    cut 1 4.5 [expr {($y1 + $y2) / 2.0}] h

    # Place the latch NMOS CDDC
    set lc1 [run nmos 10.45 0.28 {0.34 {C1 2 0.4 top} 0.34}]
    set ld [run nmos 10.45 1.57 {0.34 {D1 2 0.4 top} 0.38 {D2 2 0.4 top} 0.34}]
    set lc2 [run nmos 10.45 3.64 {0.34 {C2 2 0.4 top} 0.34}]
    dummies 0.4 9.27 11.63

    # Route MID_BL
    foreach {row device side pair_side x} [list $lc1 C1 a A1 0.96 $lc2 C2 b A2 4.04] {
        lassign [dict get $pr $pair_side $side] px1 - px2 -
        rect metal1 [expr {min($px1 - 0.05, $x - 0.11)}] 7.86 [expr {max($px2 + 0.05, $x + 0.11)}] 8.16
        cut 1 $x 8.01
        rect metal2 [expr {$x - 0.1}] 8.01 [expr {$x + 0.1}] 9.17
        cut 1 $x 9.17
        lassign [dict get $row $device $side] lx1 ly1 lx2 -
        rect metal1 [expr {min($lx1 - 0.05, $x - 0.11)}] 9.02 [expr {max($lx2 + 0.05, $x + 0.11)}] 9.32
        rect metal1 [expr {$lx1 - 0.05}] 9.02 [expr {$lx2 + 0.05}] $ly1
    }
    rect metal1 0.3 9.02 4.7 9.32

    # Route MID_BLB
    set mid_l [cx [dict get $ld D1 a]]
    set mid_r [cx [dict get $ld D2 b]]
    cut 1 2.5 8.01
    rect metal2 2.4 8.01 2.6 9.25
    rect metal2 [expr {$mid_l - 0.1}] 9.05 3.73 9.25
    rect metal2 3.38 9.0 3.73 9.3
    rect metal2 [expr {$mid_l - 0.1}] 9.05 [expr {$mid_l + 0.1}] 9.85
    rect metal2 [expr {$mid_r - 0.1}] 9.05 [expr {$mid_r + 0.1}] 9.85
    cut 1 $mid_l 9.7
    cut 1 $mid_r 9.7

    # Take MID nodes to the resets
    rect metal2 0.86 8.6 1.53 8.8
    rect via2 1.28 8.6 1.48 8.8
    rect metal3 1.28 8.55 1.48 14.72
    rect via2 3.52 9.05 3.72 9.25
    rect metal3 3.52 9.0 3.72 14.72

    # Place the latch PMOS EFFE
    # The LATCH_BLB ends are drawn long to make up for the shared LATCH_BLB drain of
    # the NMOS, so both latch nodes carry the same junction capacitance.
    set pe1 [run pmos 13.45 0.24 {0.34 {E1 1 0.25 bot} 0.34}]
    set pf [run pmos 13.45 1.38 {0.68 {F1 1 0.25 bot} 0.38 {F2 1 0.25 bot} 0.68}]
    set pe2 [run pmos 13.45 3.83 {0.34 {E2 1 0.25 bot} 0.34}]
    dummies 0.26 12.77 14.13

    # Route LATCH_BL
    lassign [dict get $ld D1 pc] - y1 - y2
    rect metal1 1.18 $y1 3.82 $y2
    rect metal1 1.18 11.38 1.34 $y2
    rect metal1 3.66 11.38 3.82 $y2
    foreach device {F1 F2} {
        lassign [dict get $pf $device pc] x1 - x2 y3
        rect metal1 $x1 $y1 $x2 $y3
    }
    lassign [dict get $pe1 E1 b] - ey1
    rect metal1 1.18 $y1 1.34 [expr {$ey1 + 0.3}]
    rect metal1 1.02 [expr {$y2 + 0.18}] 1.34 [expr {$ey1 + 0.3}]
    rect metal1 3.66 $y1 3.82 [expr {$ey1 + 0.3}]
    rect metal1 3.66 [expr {$y2 + 0.18}] 3.98 [expr {$ey1 + 0.3}]

    # Route LATCH_BLB
    foreach {lower upper} [list [dict get $lc1 C1] [dict get $pe1 E1] [dict get $lc2 C2] [dict get $pe2 E2]] {
        lassign [dict get $upper chan] ux1 uy1 ux2 -
        lassign [dict get $lower chan] lx1 - lx2 ly2
        rect poly [expr {max($lx1, $ux1)}] $ly2 [expr {min($lx2, $ux2)}] $uy1
        lassign [dict get $lower pc] - py1 - -
        lassign [dict get $upper pc] qx1 - qx2 qy2
        set x [expr {($qx1 + $qx2) / 2.0 + ($qx1 < 2.5 ? 0.035 : -0.035)}]
        rect metal1 [expr {$x - 0.09}] $py1 [expr {$x + 0.09}] $qy2
    }
    rect poly 0.7 12.15 1.65 12.35
    rect poly 3.35 12.15 4.3 12.35
    foreach x {1.65 3.35} {
        polypad $x 12.25
        rect metal1 [expr {$x - 0.11}] 12.03 [expr {$x + 0.11}] 12.47
        cut 1 $x 12.25
    }
    cut 1 2.5 11.2
    rect metal2 2.4 11.2 2.6 12.35
    rect metal2 1.55 12.15 3.45 12.35
    set blb_l [cx [dict get $pf F1 a]]
    set blb_r [cx [dict get $pf F2 b]]
    rect metal2 1.55 12.15 [expr {$blb_l + 0.1}] 12.4
    rect metal2 [expr {$blb_r - 0.1}] 12.15 3.45 12.4
    rect metal2 [expr {$blb_l - 0.1}] 12.15 [expr {$blb_l + 0.1}] 13.45
    rect metal2 [expr {$blb_r - 0.1}] 12.15 [expr {$blb_r + 0.1}] 13.45
    cut 1 $blb_l 13.45
    cut 1 $blb_r 13.45

    # Take the latch nodes to the SR latch and resets
    lassign [dict get $ld D1 pc] - y1 - y2
    set y [expr {($y1 + $y2) / 2.0}]
    cut 1 1.8 $y h
    rect metal1 1.65 [expr {$y - 0.11}] 2.265 [expr {$y + 0.11}]
    rect metal2 1.61 [expr {$y - 0.19}] 1.99 [expr {$y + 0.19}]
    rect via2 1.7 [expr {$y - 0.1}] 1.9 [expr {$y + 0.1}]
    rect metal3 1.7 3.2 1.9 [expr {$y + 0.19}]
    rect metal3 0.86 3.2 1.9 3.42
    rect metal3 1.7 [expr {$y - 0.1}] 2.08 [expr {$y + 0.19}]
    rect metal3 1.88 [expr {$y - 0.1}] 2.08 14.87
    rect via2 3.1 12.15 3.3 12.35
    rect metal3 3.1 3.2 3.3 12.4
    rect metal3 3.1 3.2 [expr {$ri + 0.1}] 3.42
    rect metal3 2.92 12.2 3.3 12.4
    rect metal3 2.92 12.2 3.12 14.87

    # Place the resets
    set rl [run pmos 14.57 0.81 {0.34 {R1 0.3 0.13 bot} 0.38 {R2 0.3 0.13 bot} 0.34}]
    set rr [run pmos 14.57 2.87 {0.34 {R3 0.3 0.13 bot} 0.38 {R4 0.3 0.13 bot} 0.34}]
    drop $rl R1 b 15.3
    drop $rr R3 b 15.3
    foreach {row device side} [list $rl R1 a $rl R2 b $rr R3 a $rr R4 b] {
        set x [cx [dict get $row $device $side]]
        rect metal1 [expr {$x - 0.15}] 14.49 [expr {$x + 0.15}] 14.87
        rect via1 [expr {$x - 0.1}] 14.62 [expr {$x + 0.1}] 14.82
        if {$x < 1.5 || $x > 3.5} {
            rect metal2 [expr {$x - 0.1}] 14.36 [expr {$x + 0.1}] 15.08
        } else {
            rect metal2 [expr {$x - 0.36}] 14.62 [expr {$x + 0.36}] 14.82
        }
        rect via2 [expr {$x - 0.1}] 14.62 [expr {$x + 0.1}] 14.82
    }
    rect metal3 0.86 14.52 1.48 14.72
    rect metal3 0.86 14.52 1.06 14.87
    rect metal3 3.52 14.52 4.14 14.72
    rect metal3 3.94 14.52 4.14 14.87

    # Take the PMOS sources to VDD
    drop $pe1 E1 a 15.3
    drop $pf F1 b 15.3
    drop $pe2 E2 b 15.3

    # Route SAE
    rect metal3 0 0.6 5.0 1.0
    foreach {row a b} [list $rl R1 R2 $rr R3 R4] {
        lassign [dict get $row $a pc] x1 y1
        lassign [dict get $row $b pc] - - x2 y2
        rect metal1 [expr {min($x1, 2.85)}] $y1 [expr {max($x2, 2.15)}] $y2
    }
    set y [expr {($y1 + $y2) / 2.0}]
    cut 1 2.0 $y h
    cut 1 3.0 $y h
    rect metal2 1.85 [expr {$y - 0.1}] 3.15 [expr {$y + 0.1}]
    rect via2 2.4 [expr {$y - 0.1}] 2.6 [expr {$y + 0.1}]
    rect metal3 2.4 0.6 2.6 [expr {$y + 0.15}]

    name SAE metal3 0 0.6 5.0 1.0
    name Q metal2 [expr {$q - 0.1}] -0.2 [expr {$q + 0.1}] 0.4
    name BL metal2 0.35 0 0.65 $height
    name BLB metal2 4.35 0 4.65 $height
    name VDD metal4 2.25 0 2.75 $height
    name VSS metal4 1.10 0 1.60 $height
    popstack
    return $height
}

# Set microns and the internal grid
# The caller's units and snap are kept and given back by leave.
proc periphery::enter {} {
    variable saved [list [units] [snap]]
    units microns noprint
    snap internal
}

# Give back the caller's grid
proc periphery::leave {} {
    variable saved
    lassign $saved unit grid
    units {*}$unit
    snap $grid
}

# Place a leaf cell
proc periphery::place {cell y} {
    box values 0um ${y}um 0um ${y}um
    getcell $cell 0 child 0 0 parent 0um ${y}um
}

# Paint and label a port
proc periphery::port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    name $net $layer $x1 $y1 $x2 $y2
}

# Draw the bottom block and return its top
proc periphery::draw_bottom {y0} {
    enter
    set driver [write_driver]
    set amplifier [sense_amp]
    place write_driver $y0
    set y1 [expr {$y0 + $driver}]
    place sense_amp $y1
    set top [expr {$y1 + $amplifier}]

    # Label the ports; Q passes the write driver
    port Q metal2 3.94 $y0 4.14 [expr {$y1 + 0.2}]
    port D metal2 3.5 $y0 3.7 [expr {$y0 + 0.4}]
    port WDEN metal3 0 [expr {$y0 + 1.5}] 5.0 [expr {$y0 + 1.9}]
    port SAE metal3 0 [expr {$y1 + 0.6}] 5.0 [expr {$y1 + 1.0}]
    port VDD metal4 2.25 $y0 2.75 $top
    leave
    return $top
}

# Draw the top block and return its top
proc periphery::draw_top {y0} {
    enter
    set height [precharge_eq]
    place precharge_eq $y0
    set top [expr {$y0 + $height}]
    port PCH_B metal3 0 [expr {$y0 + 1.74}] 5.0 [expr {$y0 + 2.14}]
    port VDD metal4 2.25 $y0 2.75 $top
    leave
    return $top
}
