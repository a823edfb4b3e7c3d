# Readers of OpenSTA path reports and the detailed router's log

proc read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# split a report_checks report into paths: a list of {arrival slack} pairs
proc report_paths {path} {
    set text [read_text $path]
    set blocks [lrange [split [string map [list "Startpoint:" \x01] $text] \x01] 1 end]
    if {[llength $blocks] == 0} { error "no path in $path" }
    set number {-?[0-9]+\.[0-9]+}
    set paths {}
    foreach block $blocks {
        if {![regexp -line "^\\s+($number)\\s+data arrival time\$" $block -> arrival]} {
            error "a path without its arrival time in $path"
        }
        set slacks {}
        foreach {line value} [regexp -all -inline -line "^\\s+($number)\\s+slack \\((?:MET|VIOLATED)\\)\$" $block] {
            lappend slacks $value
        }
        if {[llength $slacks] != 1} { error "a path without exactly one slack in $path" }
        lappend paths [list $arrival [lindex $slacks 0]]
    }
    return $paths
}

# smallest slack of every path in a report
proc worst_slack {path} {
    set worst {}
    foreach item [report_paths $path] {
        set slack [lindex $item 1]
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    return $worst
}

# earliest or latest data arrival over the paths of a report
proc arrival {path which} {
    set found {}
    foreach item [report_paths $path] {
        set time [lindex $item 0]
        if {$found eq {}
                || ($which eq "earliest" && $time < $found)
                || ($which eq "latest" && $time > $found)} {
            set found $time
        }
    }
    return $found
}

# violations left by the last iteration of detailed routing
proc route_violations {path} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} [read_text $path]]
    if {[llength $counts] == 0} { error "no violation count in $path" }
    return [lindex $counts end]
}
