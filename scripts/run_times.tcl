#!/usr/bin/env tclsh
# Run times of a signoff run, for the README's table: each bench run's folder from its first to
# its last write (the deck written before ngspice starts, the log's last line when it ends),
# and the sum in core-minutes, one core a run.
# Usage: tclsh scripts/run_times.tcl build/signoff/clinch [more signoff folders ...]

proc walk {dir} {
    set files [glob -nocomplain -type f -directory $dir *]
    foreach sub [glob -nocomplain -type d -directory $dir *] {
        lappend files {*}[walk $sub]
    }
    return $files
}

set total 0.0
set rows {}
set folders {}
foreach top $argv {
    if {![file isdirectory $top]} { puts stderr "run_times: no folder $top"; exit 1 }
    # a run folder is one that holds a run.log or a command.log
    foreach log [lsort [walk $top]] {
        if {[file tail $log] ni {run.log command.log}} { continue }
        set folder [file dirname $log]
        # a tool's log folder inside a run folder is part of that run
        set inside 0
        foreach done $folders {
            if {[string first "$done/" "$folder/"] == 0 && $done ne $folder} { set inside 1 }
        }
        if {$inside || $folder in $folders} { continue }
        lappend folders $folder
        set times {}
        # a link's own time (the d_cosim image is a link to the build's)
        foreach f [walk $folder] { file lstat $f st; lappend times $st(mtime) }
        set seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        set total [expr {$total + $seconds}]
        lappend rows [list [string range $folder [string length $top]+1 end] $seconds]
    }
}
if {![llength $rows]} { puts stderr "run_times: no run folders under $argv"; exit 1 }
foreach row $rows {
    lassign $row name seconds
    puts [format "%-70s %7d s %6.1f min" $name $seconds [expr {$seconds / 60.0}]]
}
puts [format "%-70s %7.0f s %6.1f core-minutes" "all runs" $total [expr {$total / 60.0}]]
