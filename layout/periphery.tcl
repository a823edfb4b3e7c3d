# Column periphery: precharge, write driver, sense amplifier

namespace eval periphery {
    variable width 5.0
    variable devices {}
}

# Paint one rectangle in um
proc periphery::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Grow a box by dx and dy
proc periphery::grow {b dx dy} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc periphery::center {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Paint a square pad and via of one level at a point
proc periphery::via {level x y} {
    set lower [lindex {metal1 metal2 metal3} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stack vias from metal1 up to a given metal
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

# Map a local point through an orientation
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

# Place a device with its channel centred at x y; return its shapes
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

# Label a net on a box of metal
proc periphery::name {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
}

# Draw the parts shared by every leaf: bit lines and supply straps
proc periphery::frame {height straps} {
    rect metal2 0.35 0 0.65 $height
    rect metal2 4.35 0 4.65 $height
    foreach strap $straps {
        set x [dict get {VSS 1.10 VDD 2.25} $strap]
        rect metal4 $x 0 [expr {$x + 0.5}] $height
    }
}

# Draw a supply rail with its well or substrate ties
proc periphery::rail {net y} {
    rect metal1 0 [expr {$y - 0.2}] 5.0 [expr {$y + 0.2}]
    if {$net eq "VDD"} {
        rect nsd 0.4 [expr {$y - 0.17}] 4.6 [expr {$y + 0.17}]
        rect nsc 0.5 [expr {$y - 0.08}] 4.5 [expr {$y + 0.08}]
        stack 2.5 $y 4
    } else {
        rect psd 0.4 [expr {$y - 0.17}] 4.6 [expr {$y + 0.17}]
        rect psc 0.5 [expr {$y - 0.08}] 4.5 [expr {$y + 0.08}]
        stack 1.35 $y 4
    }
}

# Open a leaf cell for drawing
proc periphery::open {cell} {
    if {[cellname list exists $cell] ne "0"} {
        cellname delete $cell
    }
    cellname create $cell
    pushstack $cell
}

# precharge_eq: pull-ups and equaliser under PCH_B
proc periphery::precharge_eq {} {
    set height 4.5
    open precharge_eq
    frame $height {VDD}

    # pull-ups with the gate contact below, equaliser with it above
    set pull [device pmos 0.6 0.13 topc 0 botc 1]
    set equal [device pmos 0.4 0.13 topc 1 botc 0]
    set bl [put $pull 1.2 2.34]
    set blb [put $pull 3.8 2.34]
    set eq [put $equal 2.5 1.4]

    # gate bar and its stack to PCH_B
    rect metal1 1.07 1.74 3.93 1.90
    stack 2.5 1.94 3
    rect metal3 0 1.74 5.0 2.14

    # bit-line ends of the pull-ups
    lassign [dict get $bl a] x1 y1 x2 y2
    rect metal1 0.30 $y1 [expr {$x2 + 0.05}] $y2
    via 1 0.5 2.34
    lassign [dict get $blb b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 4.70 $y2
    via 1 4.5 2.34

    # equaliser across the bit lines
    lassign [dict get $eq a] x1 y1 x2 y2
    rect metal1 0.30 $y1 [expr {$x2 + 0.05}] $y2
    via 1 0.5 1.33
    lassign [dict get $eq b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 4.70 $y2
    via 1 4.5 1.33

    # sources up to the VDD rail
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

# write_driver: data inverter over two pull-down stacks
proc periphery::write_driver {} {
    set height 7.4
    open write_driver
    frame $height {VSS VDD}
    rail VSS 0.65
    rail VSS 4.05
    rail VDD 6.05
    rect nwell 0 4.6 5.0 6.6

    # pull-down stacks in one diffusion: BL, DB, NBL, WDEN, VSS, WDEN, NBLB, D, BLB
    set pull [device nmos 1.0 0.13 topc 1 botc 0]
    set data_bl [put $pull 1.735 1.8]
    put $pull 2.245 1.8
    put $pull 2.755 1.8
    set data_blb [put $pull 3.265 1.8]

    # bit lines and the shared source
    lassign [dict get $data_bl a] x1 y1 x2 y2
    rect metal1 0.30 $y1 [expr {$x2 + 0.05}] $y2
    via 1 0.5 1.8
    lassign [dict get $data_blb b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 4.70 $y2
    via 1 4.5 1.8
    rect metal1 2.37 0.65 2.63 1.5

    # enable gates to WDEN
    rect metal1 2.115 2.44 2.885 2.60
    stack 2.5 2.64 3
    rect metal3 0 2.44 5.0 2.84

    # data inverter
    set inverter_n [put [device nmos 0.3 0.13 topc 0 botc 1] 3.265 3.4]
    set inverter_p [put [device pmos 0.5 0.13 topc 0 botc 1] 3.0 5.2]

    # D: track on metal2, stack gate, inverter gates
    rect metal2 3.8 0 4.0 4.93
    rect metal1 3.135 2.44 3.395 3.11
    rect metal1 3.135 2.60 4.1 2.90
    via 1 3.9 2.75
    rect metal1 2.87 4.65 4.1 4.81
    via 1 3.9 4.73

    # DB: inverter drains to the BL stack gate
    rect metal1 1.605 2.44 1.865 3.48
    lassign [dict get $inverter_n a] x1 y1 x2 y2
    rect metal1 1.605 $y1 [expr {$x2 + 0.05}] $y2
    via 1 2.0 3.40
    rect metal2 1.9 3.40 2.1 5.2
    via 1 2.0 5.2
    lassign [dict get $inverter_p a] x1 y1 x2 y2
    rect metal1 1.8 $y1 [expr {$x2 + 0.05}] $y2

    # inverter sources to the rails
    lassign [dict get $inverter_n b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] 4.05
    lassign [dict get $inverter_p b] x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] 6.05

    name WDEN metal3 0 2.44 5.0 2.84
    name D metal2 3.8 0 4.0 4.93
    name BL metal2 0.35 0 0.65 $height
    name BLB metal2 4.35 0 4.65 $height
    name VDD metal4 2.25 0 2.75 $height
    name VSS metal4 1.10 0 1.60 $height
    popstack
    return $height
}
