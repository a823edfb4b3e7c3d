# Trim search procedures
# Sourced by scripts/trim.tcl, scripts/trim_record.tcl and tests/run.tcl.

namespace eval trim {
    variable limit_mv 90.0
    variable codes {7 6 5 4 3 2 1 0}
    variable ends {{1.08 -40} {1.32 -40} {1.08 125} {1.32 125}}
    variable step_header {wiring,code,vdd,temp,split_mv,t_access_ns,t_sae_ns,status,seconds,cause}
}

proc trim::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc trim::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Scale factor of the wire capacitors for the corner's cap setting (wcs, bcs or typ)
proc trim::wiring_factor {cap} {
    switch -- $cap {
        wcs { return 1.1 }
        bcs { return 0.9 }
        typ { return 1.0 }
        default { error "unknown cap corner '$cap'" }
    }
}

# Scale every Cw capacitor inside the extracted column; returns the new text and the count
proc trim::scale_wires {text factor} {
    set lines {}
    set inside 0
    set found_column 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+column\s} $line]} {
            set inside 1
            set found_column 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^Cw\S*\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                error "cannot read wire capacitor '$line'"
            }
            lset fields 3 [format %.6g [expr {[lindex $fields 3] * $factor}]]
            set line [join $fields " "]
            incr count
        }
        lappend lines $line
    }
    if {!$found_column} { error "no .subckt column in the netlist" }
    if {$inside} { error "the column's .subckt has no .ends" }
    if {$count == 0} { error "no Cw wire capacitor in the column" }
    return [list [join $lines \n] $count]
}

# Set the supply and temperature of a corner header
proc trim::header_at {text vdd temp} {
    set temps [regexp -all -line {^\.temp\s} $text]
    set vdds [regexp -all -line {^\.param vdd\s*=} $text]
    if {$temps != 1 || $vdds != 1} { error "header has $temps .temp and $vdds .param vdd lines, expected one each" }
    regsub -line {^\.temp\s.*$} $text ".temp $temp" text
    regsub -line {^\.param vdd\s*=.*$} $text ".param vdd=$vdd" text
    return $text
}

# Inline the deck's $ROOT includes, as signoff does, and fix the trim code
proc trim::expand_deck {path root} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> relative]} {
            lappend lines {*}[split [expand_deck [file join $root $relative] $root] \n]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

proc trim::set_code {text code} {
    set count [regsub -all -line {^\.param trim_use = \{trim_code\}$} $text ".param trim_use = $code" text]
    if {$count != 1} { error "deck has $count trim_use lines, expected one" }
    return $text
}

# Figures printed as "name = number"
proc trim::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Judge one end's run: pass, short or error
proc trim::end_status {figures exit_code} {
    variable limit_mv
    if {$exit_code != 0} { return error }
    if {![dict exists $figures split_mv]} { return error }
    if {[dict get $figures split_mv] >= $limit_mv} { return pass }
    return short
}

# Read a step table into a list of dicts
proc trim::read_steps {path} {
    variable step_header
    set handle [open $path]
    set header [gets $handle]
    if {$header ne $step_header} {
        close $handle
        error "$path: unexpected header '$header'"
    }
    set names [split $step_header ,]
    set steps {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {
            close $handle
            error "$path: cannot read '$line'"
        }
        set step [dict create]
        foreach name $names value $fields { dict set step $name $value }
        dict with step {
            set good [expr {[string is integer -strict $code] && $code >= 0 && $code <= 7
                && [string is double -strict $vdd] && [string is double -strict $temp]
                && $wiring in {scaled nominal} && $status in {pass short error}}]
            if {$good && $status ne "error"} {
                set good [string is double -strict $split_mv]
            }
        }
        if {!$good} {
            close $handle
            error "$path: cannot read '$line'"
        }
        lappend steps $step
    }
    close $handle
    return $steps
}

proc trim::same_end {step end} {
    lassign $end vdd temp
    expr {abs([dict get $step vdd] - $vdd) < 1e-6 && abs([dict get $step temp] - $temp) < 1e-6}
}

# Status of one code at one end: pass, short, error or missing
proc trim::status_at {steps wiring code end} {
    variable limit_mv
    set result missing
    foreach step $steps {
        if {[dict get $step wiring] ne $wiring || [dict get $step code] != $code} continue
        if {![same_end $step $end]} continue
        if {$result ne "missing"} { error "code $code has two runs at [join $end { V, }] C" }
        set result [dict get $step status]
        if {$result eq "pass" && [dict get $step split_mv] < $limit_mv} {
            error "code $code is marked pass at [dict get $step split_mv] mV"
        }
    }
    return $result
}

# Wirings that a code must pass, the thinner first: more wire capacitance leaves less split.
# At a factor of 1.0 the scaled wiring is the nominal one, so each end runs once.
proc trim::wirings {factor} {
    if {$factor == 1.0} { return {nominal} }
    if {$factor < 1.0} { return {nominal scaled} }
    return {scaled nominal}
}

# Whether a code passes at every end in every wiring: 1, or 0 with a failing end recorded,
# or missing
proc trim::code_passes {steps wirings code} {
    variable ends
    set passes 0
    set fails 0
    foreach wiring $wirings {
        foreach end $ends {
            switch -- [status_at $steps $wiring $code $end] {
                pass { incr passes }
                short - error { incr fails }
            }
        }
    }
    if {$passes == [llength $ends] * [llength $wirings]} { return 1 }
    if {$fails > 0} { return 0 }
    return missing
}

# First code from 7 down that passes at every end in every wiring; every code above it must
# have a recorded failing end, or the table is cut short. Returns -1 when no code passes.
proc trim::first_code {steps {wirings scaled}} {
    variable codes
    foreach code $codes {
        switch -- [code_passes $steps $wirings $code] {
            1 { return $code }
            missing { error "code $code has no failing end and is not passed at every end" }
        }
    }
    return -1
}

# Finished runs of a code at the four ends, in the given wirings: a list of step dicts
proc trim::finished_runs {steps code wirings} {
    variable ends
    set runs {}
    foreach step $steps {
        if {[dict get $step code] != $code || [dict get $step status] eq "error"} continue
        if {[dict get $step wiring] ni $wirings} continue
        foreach end $ends {
            if {[same_end $step $end]} { lappend runs $step }
        }
    }
    return $runs
}

# The run of a list with the smallest split, the first of equals
proc trim::lowest {runs} {
    set lowest [lindex $runs 0]
    foreach run $runs {
        if {[dict get $run split_mv] < [dict get $lowest split_mv]} { set lowest $run }
    }
    return $lowest
}

# End and wiring where a code's split is smallest, the code passing everywhere: {vdd temp wiring split}
proc trim::thinnest_end {steps wirings code} {
    variable ends
    foreach wiring $wirings {
        foreach end $ends {
            if {[status_at $steps $wiring $code $end] ne "pass"} {
                error "code $code does not pass $wiring at [join $end { V, }] C"
            }
        }
    }
    set lowest [lowest [finished_runs $steps $code $wirings]]
    foreach end $ends {
        if {[same_end $lowest $end]} { return [list {*}$end [dict get $lowest wiring] [dict get $lowest split_mv]] }
    }
}

# Run of a code with the smallest split, in either wiring, failed runs left out: a step dict
proc trim::lowest_run {steps code} {
    set runs [finished_runs $steps $code {scaled nominal}]
    if {![llength $runs]} { error "code $code has no finished run" }
    return [lowest $runs]
}

# Smallest split of a code over the four ends in one wiring
proc trim::smallest_split {steps wiring code} {
    variable ends
    set runs [finished_runs $steps $code [list $wiring]]
    foreach end $ends {
        set found 0
        foreach run $runs { if {[same_end $run $end]} { set found 1 } }
        if {!$found} { error "code $code has no $wiring split at [join $end { V, }] C" }
    }
    return [dict get [lowest $runs] split_mv]
}
