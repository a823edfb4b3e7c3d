#!/usr/bin/env tclsh
# Tie distance and wide-metal space
# Usage: tclsh layout/rules.tcl FLAT.mag (exit 1 on a violation, 2 on input it cannot read)

namespace eval rules {
    # LU.b: every part of N+ active outside an NWell within this of a substrate tie
    variable tie_limit_um 20.0
    variable sample_step_um 0.1

    # Magic types that carry each layer; contacts and vias belong to both their layers
    variable metal1_contacts {polycont ndiffc pdiffc nsubdiffcont psubdiffcont ndiodec pdiodec
        nemitterc ntapdiffcont ptapdiffcont varcontact hvndiffc hvpdiffc hvnsubdiffcont
        hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc}
    variable layer_types
    array set layer_types [list \
        n_active {ndiff ndiffc nmos hvndiff hvndiffc hvnmos} \
        substrate_tie {psubdiff psubdiffcont ptapdiff ptapdiffcont hvpsubdiff hvpsubdiffcont} \
        nwell {nwell} \
        metal1 [concat {metal1 rmetal1 via1} $metal1_contacts] \
        metal2 {metal2 rmetal2 via1 via2} \
        metal3 {metal3 rmetal3 via2 via3} \
        metal4 {metal4 rmetal4 via3 via4} \
        metal5 {metal5 rmetal5 via4 via5} \
        topmetal2 {metal7 rmetal7 via6}]

    # wide-metal rules: layer, width above which a line is wide, run, space; then the
    # 10 um tier, which applies where width and run both pass 10 um
    variable wide_rules {
        {metal1    0.30  1.0 0.22}
        {metal2    0.39  1.0 0.24}
        {metal3    0.39  1.0 0.24}
        {metal4    0.39  1.0 0.24}
        {metal5    0.39  1.0 0.24}
        {metal1   10.0  10.0 0.60}
        {metal2   10.0  10.0 0.60}
        {metal3   10.0  10.0 0.60}
        {metal4   10.0  10.0 0.60}
        {metal5   10.0  10.0 0.60}
        {topmetal2 5.0  50.0 5.00}
    }
}

# read a flat .mag file into a dict: type -> list of {x1 y1 x2 y2} in um
proc rules::read_mag {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    if {[string trim [lindex $lines 0]] ne "magic"} { error "$path: not a Magic layout (first line)" }
    set scale 0.01
    set type ""
    set shapes [dict create]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} continue
        if {$ended} { error "$path:$number: text after << end >>" }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set type $section
            if {$section eq "end"} { set ended 1 }
            continue
        }
        switch -regexp -- $line {
            {^tech } {
                if {[lindex $line 1] ne "ihp-sg13g2"} { error "$path:$number: technology [lindex $line 1]" }
            }
            {^magscale \d+ \d+$} {
                set scale [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
            }
            {^timestamp } {}
            {^rect -?\d+ -?\d+ -?\d+ -?\d+$} {
                if {$type eq ""} { error "$path:$number: rect outside a layer section" }
                if {$type in {labels properties checkpaint}} {
                    if {$type eq "checkpaint"} continue
                    error "$path:$number: rect in section $type"
                }
                lassign [lrange $line 1 4] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} { error "$path:$number: empty rect" }
                dict lappend shapes $type [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
            {^(r|f)label } -
            {^port } -
            {^string } {
                if {$type ni {labels properties}} { error "$path:$number: label outside labels" }
            }
            {^use } {
                error "$path:$number: subcell [lindex $line 1]: the layout must be flat"
            }
            default { error "$path:$number: unparsed line: $line" }
        }
    }
    if {!$ended} { error "$path: no << end >> line (file cut short?)" }
    return $shapes
}

# all rectangles of a layer, from the types that carry it
proc rules::layer {shapes name} {
    variable layer_types
    set out {}
    foreach type $layer_types($name) {
        if {[dict exists $shapes $type]} { lappend out {*}[dict get $shapes $type] }
    }
    return $out
}

# join tiles that share a whole edge, until none does; Magic cuts a wire into strips
proc rules::coalesce {rects} {
    set rects [lsort -unique $rects]
    while 1 {
        set before [llength $rects]
        set rects [merge_runs $rects 1 0]
        set rects [merge_runs $rects 0 1]
        if {[llength $rects] == $before} { return $rects }
    }
}

proc rules::oriented {along_x start stop a1 a2} {
    if {$along_x} { return [list $start $a1 $stop $a2] }
    return [list $a1 $start $a2 $stop]
}

# merge rectangles with the same extent across, end to end along one axis
proc rules::merge_runs {rects along_x along_y} {
    set groups [dict create]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$along_x} { dict lappend groups [list $y1 $y2] [list $x1 $x2] } else { dict lappend groups [list $x1 $x2] [list $y1 $y2] }
    }
    set out {}
    dict for {across spans} $groups {
        lassign $across a1 a2
        set spans [lsort -real -index 0 $spans]
        lassign [lindex $spans 0] start stop
        foreach span [lrange $spans 1 end] {
            lassign $span s1 s2
            if {$s1 <= $stop + 1e-6} {
                if {$s2 > $stop} { set stop $s2 }
                continue
            }
            lappend out [oriented $along_x $start $stop $a1 $a2]
            set start $s1
            set stop $s2
        }
        lappend out [oriented $along_x $start $stop $a1 $a2]
    }
    return $out
}

proc rules::inside_any {x y rects} {
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return 1 }
    }
    return 0
}

# distance from a point to the nearest rectangle
proc rules::nearest {x y rects} {
    set best Inf
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
        set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
        set d [expr {hypot($dx, $dy)}]
        if {$d < $best} { set best $d }
    }
    return $best
}

# sample points of a rectangle: its corners and a grid inside
proc rules::samples {rect} {
    variable sample_step_um
    lassign $rect x1 y1 x2 y2
    set nx [expr {max(1, int(ceil(($x2 - $x1) / $sample_step_um)))}]
    set ny [expr {max(1, int(ceil(($y2 - $y1) / $sample_step_um)))}]
    set points {}
    for {set i 0} {$i <= $nx} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / double($nx)}]
        for {set j 0} {$j <= $ny} {incr j} {
            lappend points $x [expr {$y1 + ($y2 - $y1) * $j / double($ny)}]
        }
    }
    return $points
}

# LU.b: the farthest point of N+ outside NWell from any substrate tie
proc rules::tie_distance {shapes} {
    variable tie_limit_um
    set wells [layer $shapes nwell]
    set ties {}
    foreach r [layer $shapes substrate_tie] {
        lassign $r x1 y1 x2 y2
        if {![inside_any [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $wells]} { lappend ties $r }
    }
    set actives [layer $shapes n_active]
    set worst 0.0
    set where {}
    set violations 0
    set parts 0
    foreach r $actives {
        set far 0.0
        set far_at {}
        foreach {x y} [samples $r] {
            if {[inside_any $x $y $wells]} continue
            set d [nearest $x $y $ties]
            if {$d > $far} { set far $d; set far_at [list $x $y] }
        }
        if {$far_at eq ""} continue
        incr parts
        if {$far > $tie_limit_um} { incr violations }
        if {$far > $worst} { set worst $far; set where $far_at }
    }
    if {$parts > 0 && [llength $ties] == 0} { set worst Inf }
    return [list $parts [llength $ties] $worst $where $violations]
}

# wide-metal spacing of one rule: every wide piece against every other piece of its layer
proc rules::wide_space {shapes rule} {
    lassign $rule name width run space
    set pieces [coalesce [layer $shapes $name]]
    set checked 0
    set violations 0
    set worst Inf
    set where {}
    foreach wide $pieces {
        lassign $wide wx1 wy1 wx2 wy2
        if {min($wx2 - $wx1, $wy2 - $wy1) <= $width} continue
        foreach other $pieces {
            if {$other eq $wide} continue
            lassign $other ox1 oy1 ox2 oy2
            set overlap_x [expr {min($wx2, $ox2) - max($wx1, $ox1)}]
            set overlap_y [expr {min($wy2, $oy2) - max($wy1, $oy1)}]
            # touching or overlapping pieces are one shape
            if {$overlap_x >= 0 && $overlap_y >= 0} continue
            if {$overlap_x > 0} {
                set parallel $overlap_x
                set gap [expr {-$overlap_y}]
            } elseif {$overlap_y > 0} {
                set parallel $overlap_y
                set gap [expr {-$overlap_x}]
            } else {
                continue
            }
            if {$parallel <= $run} continue
            incr checked
            set margin [expr {$gap - $space}]
            if {$margin < -1e-9} { incr violations }
            if {$margin < $worst} { set worst $margin; set where [list $wx1 $wy1 $ox1 $oy1] }
        }
    }
    return [list $checked $violations $worst $where]
}

proc rules::format_um {value} {
    if {$value eq "Inf"} { return inf }
    return [format %.3f $value]
}

proc rules::main {argv} {
    variable wide_rules
    variable tie_limit_um
    if {[llength $argv] != 1} { error "usage: tclsh layout/rules.tcl FLAT.mag" }
    set path [lindex $argv 0]
    set shapes [read_mag $path]
    set count 0
    dict for {type rects} $shapes { incr count [llength $rects] }
    puts "rules: $path, $count rectangles"

    # latch-up tie distance
    lassign [tie_distance $shapes] parts ties worst where violations
    puts "rules: LU.b, $parts N+ rectangles outside NWell against $ties substrate-tie rectangles"
    if {$parts == 0} { error "$path: no N+ active outside an NWell to measure" }
    puts "lu_b_worst_um = [format_um $worst]"
    if {$where ne ""} { puts "rules: farthest N+ point at ([format %.3f [lindex $where 0]], [format %.3f [lindex $where 1]])" }
    puts "lu_b_violations = $violations"
    set failed [expr {$violations > 0}]

    # wide-metal spacing
    set total_checked 0
    set total_violations 0
    set total_worst Inf
    foreach rule $wide_rules {
        lassign $rule name width run space
        lassign [wide_space $shapes $rule] checked bad worst where
        puts "rules: $name wider than $width um, run above $run um, space $space um: $checked pairs, $bad below"
        if {$worst ne "Inf" && $worst < 0} {
            puts "rules: $name space [format %.3f [expr {$worst + $space}]] um between pieces at ([format %.3f [lindex $where 0]], [format %.3f [lindex $where 1]]) and ([format %.3f [lindex $where 2]], [format %.3f [lindex $where 3]])"
        }
        incr total_checked $checked
        incr total_violations $bad
        if {$worst ne "Inf" && ($total_worst eq "Inf" || $worst < $total_worst)} { set total_worst $worst }
    }
    puts "wide_space_pairs = $total_checked"
    puts "wide_space_violations = $total_violations"
    puts "wide_space_worst_margin_um = [format_um $total_worst]"
    if {$total_violations > 0} { set failed 1 }
    return $failed
}

if {[info script] eq $::argv0} {
    if {[catch {rules::main $argv} failed]} {
        puts stderr "rules: error: $failed"
        exit 2
    }
    exit [expr {$failed ? 1 : 0}]
}
