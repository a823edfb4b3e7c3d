#!/usr/bin/env tclsh
# A variant of one bench run for the cost-of-proof comparisons (records/ci_cost.md): copies a
# run folder that signoff sim wrote, edits its deck, runs it on one core and prints the deck's
# figures, the wall time and ngspice's count of time points.
# Usage: tclsh scripts/run_variant.tcl FROM_FOLDER TO_FOLDER [EDIT ...]
#   tran=LINE          replaces the deck's tran line (e.g. "tran 100p 656n 0 1n")
#   option=TEXT        adds ".option TEXT" after the deck's last .option line
#   grid=A:B:PS        adds a source with a corner every PS ps from A to B ns (more than one may be given)
#   line=TEXT          adds a netlist line after the deck's last .option line (a source, say)
#   wires=F            scales the extracted column's wire capacitors (Cw) by F, as make trim does
#   nogrid             drops the deck's own time grid (the source Vgrid and its resistor)
#   sub=OLD=>NEW       replaces the text OLD by NEW in every line of the deck
#   pre=LINE           adds a control line before the tran line (a save, say)
#   meas=LINE          adds a control line after the tran line (a meas, say)
#   echo=NAME          prints "NAME = value" of a vector after the added lines
# FROM_FOLDER is a folder DIR/spec/BENCH/CORNER of signoff sim; its DIR/spice/.spiceinit is used.

lassign $argv from to
set edits [lrange $argv 2 end]
set deck [file join $from run.sp]
if {![file exists $deck]} { puts stderr "run_variant: no $deck"; exit 1 }
set init [file join $from .. .. .. spice .spiceinit]
if {![file exists $init]} { puts stderr "run_variant: no .spiceinit beside $from"; exit 1 }
file mkdir $to
file copy -force $init [file join $to .spiceinit]
# the deck's own files (cells, the d_cosim image), not its log
foreach f [glob -nocomplain -type f -directory $from *] {
    if {[file tail $f] ni {run.sp run.log run.log.cmd}} { file copy -force $f $to }
}

set tran ""
set options {}
set grids {}
set nogrid 0
set added {}
set before {}
set subs {}
set lines_added {}
set wires ""
foreach edit $edits {
    if {[regexp {^tran=(.*)$} $edit -> v]} { set tran $v
    } elseif {[regexp {^option=(.*)$} $edit -> v]} { lappend options $v
    } elseif {[regexp {^grid=([0-9.]+):([0-9.]+):([0-9.]+)$} $edit -> a b ps]} { lappend grids [list $a $b $ps]
    } elseif {$edit eq "nogrid"} { set nogrid 1
    } elseif {[regexp {^line=(.*)$} $edit -> v]} { lappend lines_added $v
    } elseif {[regexp {^wires=([0-9.]+)$} $edit -> v]} { set wires $v
    } elseif {[regexp {^meas=(.*)$} $edit -> v]} { lappend added $v
    } elseif {[regexp {^pre=(.*)$} $edit -> v]} { lappend before $v
    } elseif {[regexp {^sub=(.*)=>(.*)$} $edit -> a b]} { lappend subs $a $b
    } elseif {[regexp {^echo=(\w+)$} $edit -> v]} { lappend added "echo \"$v = \$&$v\""
    } else { puts stderr "run_variant: unknown edit $edit"; exit 1 }
}

set in [open $deck]
set text [read $in]
if {[llength $subs]} {
    foreach {a b} $subs {
        if {[string first $a $text] < 0} { puts stderr "run_variant: no '$a' in the deck"; exit 1 }
    }
    set text [string map $subs $text]
}
set lines [split $text \n]
close $in
# the last .option line, where added options go
set last_option -1
set k 0
foreach line $lines {
    if {[regexp -nocase {^\s*\.option} $line]} { set last_option $k }
    incr k
}
set out {}
set k 0
set found 0
set skipping 0
foreach line $lines {
    if {$nogrid && [regexp -nocase {^\s*vgrid\s} $line]} { set skipping 1; incr k; continue }
    if {$nogrid && [regexp -nocase {^\s*rgrid\s} $line]} { incr k; continue }
    if {$skipping && [regexp {^\+} $line]} { incr k; continue }
    set skipping 0
    if {!$found && [regexp {^\s*tran\s} $line]} {
        set found 1
        foreach b $before { lappend out $b }
        lappend out [expr {$tran ne "" ? $tran : $line}] "rusage all"
        foreach a $added { lappend out $a }
    } else {
        lappend out $line
    }
    if {$k == $last_option} {
        foreach o $options { lappend out ".option $o" }
        foreach l $lines_added { lappend out $l }
        set n 0
        foreach g $grids {
            lassign $g a b ps
            set points [expr {int(round(($b - $a) * 1000 / $ps))}]
            set pwl "Vvgrid$n vgrid$n 0 pwl(0 0"
            for {set i 0} {$i <= $points} {incr i} {
                append pwl [format " %.4fn %d" [expr {$a + $i * $ps / 1000.0}] [expr {$i % 2}]]
            }
            lappend out "$pwl)" "Rvgrid$n vgrid$n 0 1meg"
            incr n
        }
    }
    incr k
}
if {!$found} { puts stderr "run_variant: no tran line in $deck"; exit 1 }
if {$nogrid && [string match -nocase "*vgrid grid*" [join $out \n]]} { puts stderr "run_variant: the grid is still there"; exit 1 }
# scale the column's wiring in the copied netlist
if {$wires ne ""} {
    source [file join [file dirname [info script]] trim_search.tcl]
    set cells [file join $to cells.spice]
    lassign [trim::scale_wires [trim::read_text $cells] $wires] scaled count
    trim::write_text $cells $scaled
    puts "wires_scaled = $count"
}
set f [open [file join $to run.sp] w]
puts -nonewline $f [join $out \n]
close $f

set start [clock milliseconds]
set status [catch {exec sh -c "cd $to && ngspice -b run.sp > run.log 2>&1"} err]
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set log [open [file join $to run.log]]
set text [read $log]
close $log
foreach line [split $text \n] {
    if {[regexp {^\s*(\w+)\s*=\s*([-0-9.eE+]+)\s*$} $line -> name value]} { puts "$name = $value" }
}
foreach key {{Accepted timepoints} {Rejected timepoints} {Transient iterations} {Transient time}} {
    if {[regexp "$key = (\\S+)" $text -> n]} { puts "[string map {{ } _} [string tolower $key]] = $n" }
}
puts "wall_s = $wall"
if {$status} { puts stderr "run_variant: ngspice failed: $err"; exit 1 }
