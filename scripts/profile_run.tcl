#!/usr/bin/env tclsh
# Where a bench's time goes: reruns one run folder's deck (run.sp, as signoff sim wrote it) in
# FOLDER/profile/, pausing the transient at each phase boundary for ngspice's rusage, and
# prints per phase: wall seconds, time points accepted and rejected, Newton iterations.
# Usage: tclsh scripts/profile_run.tcl RUN_FOLDER T1 T2 ... (boundaries in ns, ascending)
#        tclsh scripts/profile_run.tcl -parse RUN_FOLDER T1 T2 ... (the table again from its log)
# Give a first boundary of 0.001 ns to have the operating point (with loading) as a row of its own.

# -parse reads the log of an earlier profile run of the same folder without running again
set rerun 1
if {[lindex $argv 0] eq "-parse"} { set rerun 0; set argv [lrange $argv 1 end] }
lassign $argv folder
set bounds [lrange $argv 1 end]
set deck [file join $folder run.sp]
if {![file exists $deck]} { puts stderr "profile_run: no $deck"; exit 1 }
set prof [file join $folder profile]
file mkdir $prof

# the run's .spiceinit sits in ../../../spice of a signoff sim folder
set init [file join $folder .. .. .. spice .spiceinit]
if {![file exists $init]} { puts stderr "profile_run: no .spiceinit beside $folder"; exit 1 }
file copy -force $init [file join $prof .spiceinit]
# the deck's own files (cells, the d_cosim image), not its log
foreach f [glob -nocomplain -type f -directory $folder *] {
    if {[file tail $f] ni {run.sp run.log run.log.cmd}} { file copy -force $f $prof }
}

# pause at each boundary, rusage at each pause and at the end
set in [open $deck]
set text [read $in]
close $in
set out ""
set found 0
foreach line [split $text \n] {
    if {!$found && [regexp {^\s*tran\s} $line]} {
        set found 1
        append out "stop when time > [lindex $bounds 0]n\n$line\nrusage all\n"
        foreach t [lrange $bounds 1 end] {
            append out "delete all\nstop when time > ${t}n\nresume\nrusage all\n"
        }
        append out "delete all\nresume\nrusage all\n"
        continue
    }
    append out "$line\n"
}
if {!$found} { puts stderr "profile_run: no tran line in $deck"; exit 1 }
set f [open [file join $prof run.sp] w]
puts -nonewline $f $out
close $f

set start [clock milliseconds]
if {$rerun && [catch {exec sh -c "cd $prof && ngspice -b run.sp > run.log 2>&1"} err]} {
    puts stderr "profile_run: ngspice failed: $err"
    exit 1
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]

# parse the rusage blocks: cumulative figures at each pause
set log [open [file join $prof run.log]]
set rows {}
set cur {}
foreach line [split [read $log] \n] {
    if {[regexp {^(Total analysis time|Transient analysis time|Matrix load time|Accepted timepoints|Rejected timepoints|Transient iterations|Total iterations|Total elapsed time|AC solve time) (\(seconds\) )?= *([-0-9.eE+]+)} $line -> key - value]} {
        dict set cur $key $value
        # each rusage block ends with the AC figures
        if {$key eq "AC solve time"} { lappend rows $cur; set cur {} }
    }
}
close $log
if {[llength $rows] != [llength $bounds] + 1} {
    puts stderr "profile_run: [llength $rows] rusage blocks for [expr {[llength $bounds] + 1}] phases (see $prof/run.log)"
    exit 1
}
set parse 0.0
foreach key {{Netlist loading time} {Subckt and Param expansion time} {Netlist parsing time}} {
    if {![regexp "$key = (\\S+)" [exec cat [file join $prof run.log]] -> v]} {
        puts stderr "profile_run: no '$key' in the log"; exit 1
    }
    set parse [expr {$parse + $v}]
}
set edges [concat 0 $bounds end]
puts [format "%-24s %9s %9s %9s %11s" phase seconds accepted rejected iterations]
puts [format "%-24s %9.1f" "reading the netlist" $parse]
set prev {"Total elapsed time" 0 "Accepted timepoints" 0 "Rejected timepoints" 0 "Total iterations" 0}
set k 0
foreach row $rows {
    set label "[lindex $edges $k] to [lindex $edges [expr {$k + 1}]] ns"
    if {$k == 0} { append label " (with the op)" }
    set d {}
    foreach key {{Total elapsed time} {Accepted timepoints} {Rejected timepoints} {Total iterations}} {
        lappend d [expr {[dict get $row $key] - [dict get $prev $key]}]
    }
    lassign $d secs acc rej it
    if {$k == 0} { set secs [expr {$secs - $parse}] }
    puts [format "%-24s %9.1f %9d %9d %11d" $label $secs $acc $rej $it]
    set prev $row
    incr k
}
puts [format "%-24s %9.1f" "whole run (wall)" $wall]
