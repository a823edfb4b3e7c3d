# Bit-cell array of one column

namespace eval array {
    variable height 3.1
    variable width 5.0
    variable rows 16
    variable margin 0.6

    # supply straps on Metal4, x from and to in um
    variable strap_vss  {1.10 1.60}
    variable strap_vdd  {2.25 2.75}
    variable strap_vddc {3.40 3.90}

    # bit lines on Metal2
    variable bl  {0.35 0.65}
    variable blb {4.35 4.65}

    variable devices [dict create]
}

# paint one rectangle given in um
proc array::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a coordinate in um for Magic, whatever units the caller has set
proc array::um {value} {
    return [format %.3fum $value]
}

# make a kit device once for each set of parameters
proc array::devcell {type w args} {
    variable devices
    set params [list w $w l 0.13 nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args]
    set key [list $type {*}$params]
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$params]
    }
    return [dict get $devices $key]
}

# place a kit device with its centre at x, y
proc array::device {name type w x y args} {
    set devcell [devcell $type $w {*}$args]
    getcell $devcell child 0 0 parent [um $x] [um $y]
    identify $name
}

# stack vias from a Metal1 rail up to a Metal4 strap
proc array::rail_stack {x1 x2 y} {
    set xc [expr {($x1 + $x2) / 2.0}]
    rect via1 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
    rect metal2 [expr {$xc - 0.20}] [expr {$y - 0.20}] [expr {$xc + 0.20}] [expr {$y + 0.20}]
    rect via2 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
    rect metal3 [expr {$xc - 0.20}] [expr {$y - 0.20}] [expr {$xc + 0.20}] [expr {$y + 0.20}]
    rect via3 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}]
    rect metal4 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
}

# stack vias from an access gate's Metal1 up to the Metal3 word line
proc array::wl_stack {x y left right} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect metal2 $left [expr {$y - 0.20}] $right [expr {$y + 0.20}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# draw st8t_cell with its VSS rail centred on y = 0 and its VDDC rail on y = height
proc array::cell {} {
    variable height
    variable width
    variable strap_vss
    variable strap_vddc
    variable bl
    variable blb
    set h $height

    magic::suspendall
    cellname create st8t_cell
    magic::pushstack st8t_cell

    # place the pull-down row: N1, then each stack device as two fingers
    device N1   nmos 0.60 1.655 0.66
    device N2b  nmos 0.60 2.165 0.66
    device N2a  nmos 0.60 2.675 0.66
    device N2a1 nmos 0.60 3.185 0.66
    device N2b1 nmos 0.60 3.695 0.66

    # A device with one gate contact is centred on its bounding box, so its
    # channel sits above the placement point (0.095 um at 0.30u, 0.13 um at 0.16u).
    device NA nmos 0.30 0.755 1.535 botc 1
    device NB nmos 0.30 4.245 1.535 botc 1
    device NF nmos 0.16 3.725 2.37 botc 1

    # place the pull-ups on one shared VDDC contact
    device P1 pmos 0.30 1.655 2.55
    device P2 pmos 0.30 2.165 2.55

    # draw the VSS rail with its substrate ties
    rect metal1 0 -0.15 $width 0.15
    rect psd 0.30 -0.15 1.25 0.15
    rect psc 0.40 -0.08 1.15 0.08
    rect psd 4.06 -0.15 4.90 0.15
    rect psc 4.16 -0.08 4.76 0.08
    rect metal1 1.78 0 2.04 0.50
    rect metal1 3.82 0 4.08 0.50
    rail_stack {*}$strap_vss 0

    # draw the VDDC rail with its well tie; the mirrored row shares the well
    rect nwell 0 2.09 2.88 [expr {2 * $h - 2.09}]
    rect metal1 0 [expr {$h - 0.15}] $width [expr {$h + 0.15}]
    rect nsd 0.45 [expr {$h - 0.15}] 1.25 [expr {$h + 0.15}]
    rect nsc 0.52 [expr {$h - 0.08}] 1.18 [expr {$h + 0.08}]
    rect metal1 1.78 2.50 2.04 $h
    rect metal1 3.88 2.50 4.14 $h
    rail_stack {*}$strap_vddc $h

    # join the gates: qb line of N1 and P1, q line of the stack and P2
    rect poly 1.59 0.90 1.72 2.45
    rect poly 2.10 0.90 2.23 2.45
    rect poly 2.10 1.03 3.76 1.18

    # wire q: drains of N1, NA and P1 to the q gate line
    rect metal1 1.32 0.50 1.48 2.55
    rect metal1 0.93 1.55 1.48 1.71
    rect poly 2.015 1.05 2.315 1.35
    rect pc 2.085 1.12 2.245 1.28
    rect metal1 1.32 1.12 2.295 1.28

    # wire qb: drains of N2a, P2 and NB to the gates of N1, P1 and NF
    rect poly 1.59 1.53 1.89 1.83
    rect pc 1.66 1.60 1.82 1.76
    rect metal1 1.66 1.55 1.82 1.81
    rect metal1 1.66 1.55 4.07 1.71
    rect metal1 2.85 0.50 3.01 1.71
    rect metal1 2.34 1.55 2.50 2.55
    rect metal1 3.645 1.55 3.805 2.21

    # wire the stack's middle node to the feedback source on Metal2
    foreach x {2.42 3.44} {
        rect metal1 [expr {$x - 0.105}] 0.51 [expr {$x + 0.105}] 0.81
        rect via1 [expr {$x - 0.10}] 0.56 [expr {$x + 0.10}] 0.76
    }
    rect metal2 2.27 0.555 3.59 0.765
    rect metal2 3.335 0.555 3.545 2.69
    rect metal1 3.29 2.42 3.59 2.72
    rect via1 3.34 2.44 3.54 2.64

    # strap both access gates to the Metal3 word line
    rect metal1 0.625 1.18 1.135 1.34
    wl_stack 1.03 1.22 0.86 1.23
    rect metal1 3.865 1.18 4.375 1.34
    wl_stack 3.97 1.22 3.77 4.14
    rect metal3 0 1.07 $width 1.37

    # run the bit lines on Metal2 and drop to the access drains
    rect metal1 0.395 1.55 0.605 1.95
    rect via1 0.40 1.70 0.60 1.90
    rect metal1 4.395 1.55 4.605 1.95
    rect via1 4.40 1.70 4.60 1.90
    rect metal2 [lindex $bl 0] 0 [lindex $bl 1] $h
    rect metal2 [lindex $blb 0] 0 [lindex $blb 1] $h

    # label the ports in netlist order
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
            WL   metal3 0.10 1.12 0.30 1.32 \
            BL   metal2 0.40 0.20 0.60 0.40 \
            BLB  metal2 4.40 0.20 4.60 0.40 \
            VDDC metal1 0.10 [expr {$h - 0.10}] 0.30 [expr {$h + 0.10}] \
            VSS  metal1 0.10 -0.10 0.30 0.10] {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
        incr index
    }

    # label the storage nodes for probes
    rect metal1 1.34 0.60 1.46 0.70
    label q c metal1
    rect metal1 2.87 1.0 2.99 1.1
    label qb c metal1

    magic::popstack
    magic::resumeall
}

# place 16 rows from y0 upwards into the edit cell and return the top edge
proc array::draw {y0} {
    variable height
    variable width
    variable rows
    variable margin
    variable strap_vss
    variable strap_vdd
    variable strap_vddc
    variable bl
    variable blb

    # draw the cell once
    if {[lsearch -exact [cellname list allcells] st8t_cell] < 0} {
        cell
    }
    set base [expr {$y0 + $margin}]
    set top [expr {round(($base + $rows * $height + $margin) * 1000) / 1000.0}]

    # place the rows, every odd one mirrored onto the next VSS rail
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            getcell st8t_cell child 0 0 parent 0um [um [expr {$base + $row * $height}]]
        } else {
            getcell st8t_cell v child 0 0 parent 0um [um [expr {$base + ($row + 1) * $height}]]
        }
        identify xcell$row
    }

    # run the straps and bit lines over the whole height
    foreach strap [list $strap_vss $strap_vdd $strap_vddc] {
        rect metal4 [lindex $strap 0] $y0 [lindex $strap 1] $top
    }
    rect metal2 [lindex $bl 0] $y0 [lindex $bl 1] $top
    rect metal2 [lindex $blb 0] $y0 [lindex $blb 1] $top

    # label the word lines on their rows
    for {set row 0} {$row < $rows} {incr row} {
        if {$row % 2 == 0} {
            set y [expr {$base + $row * $height + 1.22}]
        } else {
            set y [expr {$base + ($row + 1) * $height - 1.22}]
        }
        rect metal3 0.10 [expr {$y - 0.10}] 0.30 [expr {$y + 0.10}]
        label WL$row c metal3
    }

    # label the supplies on their straps and the bit lines
    set y [expr {($y0 + $top) / 2.0}]
    foreach {name x1 x2 layer} [list \
            VSS  {*}$strap_vss  metal4 \
            VDDC {*}$strap_vddc metal4 \
            BL   {*}$bl         metal2 \
            BLB  {*}$blb        metal2] {
        rect $layer $x1 [expr {$y - 0.10}] $x2 [expr {$y + 0.10}]
        label $name c $layer
    }
    return $top
}
