# Trim search procedures
# Sourced by scripts/trim.tcl, scripts/trim_record.tcl and tests/run.tcl.

namespace eval trim {
    variable limit_mv 90.0
    variable codes {7 6 5 4 3 2 1 0}
    variable ends {{1.08 -40} {1.32 -40} {1.08 125} {1.32 125}}
    variable order {{1.08 125} {1.08 -40} {1.32 125} {1.32 -40}}
    variable seeds {1 2 3 4 5 6 7 8 9 10}
    variable offset_samples 40
    variable step_header {wiring,code,vdd,temp,split_mv,t_access_ns,t_sae_ns,status,seconds,cause}
    variable seed_header {code,seed,wiring,vdd,temp,split_mv,t_access_ns,t_sae_ns,status,seconds,cause}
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

# Make one mismatch sample of a corner header as signoff makes its samples. The MOS,
# resistor, capacitor and HBT libraries take their _mismatch sections and the seed is set.
proc trim::header_mismatch {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} { error "seed '$seed' is not a positive integer" }
    set lines {}
    set devices 0
    set seed_lines 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_\w+)\s*$} $line -> path section kind]} {
            if {![string match -nocase *_mismatch $section]} { append section _mismatch }
            if {![regexp -nocase -line "^\\.lib\\s+$section\\s*$" [read_text $path]]} {
                error "$path has no section $section"
            }
            set line ".lib $path $section"
            if {[string tolower $kind] eq "mos"} { incr devices }
        } elseif {[regexp -nocase {^\.option\s+seed\s*=} $line]} {
            set line ".option seed=$seed"
            incr seed_lines
        }
        lappend lines $line
    }
    if {$devices == 0} { error "header has no MOS library" }
    if {$seed_lines != 1} { error "header has $seed_lines .option seed lines, expected one" }
    return [join $lines \n]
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

# Name why a run could not finish, or return "" when ngspice ran the deck to its end. Failed
# measures are left to the caller, because a wrong read fails the measures of the outputs that
# did not switch.
proc trim::run_failure {text exit_code} {
    if {![string is integer -strict $exit_code] || $exit_code ni {0 1}} {
        return "crash: ngspice [expr {[string is integer -strict $exit_code] ? "exit status $exit_code" : $exit_code}]"
    }
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {transient op failed|operating point could not|initial timepoint} $line]} {
            set kind "no operating point"
        } elseif {[regexp -nocase {timestep too small} $line]} {
            set kind "timestep too small"
        } elseif {[regexp {^Error: measure\M} $line]} {
            continue
        } elseif {[regexp -nocase {^(error|fatal)\M|simulation\(s\) aborted|no simulations run|transient solution failed|segmentation fault|core dumped} $line]
                  || ([regexp {^\w+: error: } $line] && [read_failure $line] eq "")} {
            set kind "ngspice error"
        } else {
            continue
        }
        if {![dict exists $found $kind]} { dict set found $kind $line }
    }
    foreach kind {{no operating point} {timestep too small} {ngspice error}} {
        if {[dict exists $found $kind]} { return "$kind: [dict get $found $kind]" }
    }
    return ""
}

# Return the line if read_path reports in it an output that did not switch in its own cycle
proc trim::read_failure {line} {
    if {[regexp {^read_path: error: (q\d+ did not (fall|rise)|q\d+ (fell|rose) outside the cycle|\d+ outputs did not switch)} $line]} {
        return $line
    }
    return ""
}

# Judge a read_path run from its log, giving its status (pass, short, wrong or error), cause
# and figures. A wrong read is a finished run whose outputs did not all switch. An error is a
# run that could not finish, whatever it printed.
proc trim::judge_run {text exit_code} {
    set figures [read_figures $text]
    set cause [run_failure $text $exit_code]
    if {$cause ne ""} { return [dict create status error cause $cause figures $figures] }

    # collect unswitched outputs and failed measures
    set reads {}
    set measures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[read_failure $line] ne ""} { lappend reads $line }
        if {[regexp {^Error: measure\M} $line]} { lappend measures $line }
    }
    if {[llength $reads]} {
        if {$exit_code != 1} {
            return [dict create status error cause "ngspice error: read failures with exit status $exit_code" figures $figures]
        }
        set cause [lindex $reads 0]
        if {[llength $reads] > 1} { append cause " and [expr {[llength $reads] - 1}] more" }
        return [dict create status wrong cause $cause figures $figures]
    }
    if {$exit_code != 0} {
        return [dict create status error cause "ngspice error: exit status $exit_code" figures $figures]
    }
    if {[llength $measures]} {
        return [dict create status error cause "ngspice error: [lindex $measures 0]" figures $figures]
    }
    if {![dict exists $figures split_mv]} {
        return [dict create status error cause "no figure: no split_mv printed" figures $figures]
    }
    return [dict create status [end_status $figures 0] cause "" figures $figures]
}

# Judge one end's figures: pass, short or error
proc trim::end_status {figures exit_code} {
    variable limit_mv
    if {$exit_code != 0} { return error }
    if {![dict exists $figures split_mv]} { return error }
    if {[dict get $figures split_mv] >= $limit_mv} { return pass }
    return short
}

# Read a table of runs into a list of dicts
proc trim::read_rows {path header} {
    set handle [open $path]
    set first [gets $handle]
    if {$first ne $header} {
        close $handle
        error "$path: unexpected header '$first'"
    }
    set names [split $header ,]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        set good [expr {[llength $fields] == [llength $names]}]
        if {$good} {
            set row [dict create]
            foreach name $names value $fields { dict set row $name $value }
            set good [good_row $row]
        }
        if {!$good} {
            close $handle
            error "$path: cannot read '$line'"
        }
        lappend rows $row
    }
    close $handle
    return $rows
}

proc trim::good_row {row} {
    dict with row {
        set good [expr {[string is integer -strict $code] && $code >= 0 && $code <= 7
            && [string is double -strict $vdd] && [string is double -strict $temp]
            && $wiring in {scaled nominal} && $status in {pass short wrong error}}]
        if {$good && [dict exists $row seed]} {
            set good [expr {[string is integer -strict $seed] && $seed >= 1}]
        }
        if {$good} {
            set good [expr {$status in {pass short} ? [string is double -strict $split_mv] : $split_mv eq ""}]
        }
    }
    return $good
}

proc trim::read_steps {path} {
    variable step_header
    return [read_rows $path $step_header]
}

proc trim::read_seeds {path} {
    variable seed_header
    return [read_rows $path $seed_header]
}

proc trim::same_end {step end} {
    lassign $end vdd temp
    expr {abs([dict get $step vdd] - $vdd) < 1e-6 && abs([dict get $step temp] - $temp) < 1e-6}
}

# Name a run for the record and the errors
proc trim::describe {row} {
    set where "[dict get $row vdd] V, [dict get $row temp] C, [dict get $row wiring] wiring"
    if {[dict exists $row seed]} { return "seed [dict get $row seed] of code [dict get $row code] at $where" }
    return "code [dict get $row code] at $where"
}

# Name a run's folder under the corner's runs/
proc trim::run_name {row} {
    set name "[dict get $row wiring]_code[dict get $row code]_[dict get $row vdd]V_[dict get $row temp]C"
    if {[dict exists $row seed]} { append name _seed[dict get $row seed] }
    return $name
}

# Stop the corner at a run that could not finish. It never counts as a short split or a
# failing code.
proc trim::stop_on_error {rows} {
    foreach row $rows {
        if {[dict get $row status] eq "error"} {
            error "[describe $row] could not finish: [dict get $row cause]"
        }
    }
}

# Find the status of one run (pass, short, wrong, error or missing), a seed run by its seed
proc trim::status_at {steps wiring code end {seed ""}} {
    variable limit_mv
    set result missing
    foreach step $steps {
        if {[dict get $step wiring] ne $wiring || [dict get $step code] != $code} continue
        if {![same_end $step $end]} continue
        if {$seed ne "" && [dict get $step seed] != $seed} continue
        if {$result ne "missing"} { error "[describe $step] has two runs" }
        set result [dict get $step status]
        if {$result eq "pass" && [dict get $step split_mv] < $limit_mv} {
            error "code $code is marked pass at [dict get $step split_mv] mV"
        }
        if {$result eq "short" && [dict get $step split_mv] >= $limit_mv} {
            error "code $code is marked short at [dict get $step split_mv] mV"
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
                short - wrong { incr fails }
                error { error "code $code could not finish at [join $end { V, }] C" }
            }
        }
    }
    if {$passes == [llength $ends] * [llength $wirings]} { return 1 }
    if {$fails > 0} { return 0 }
    return missing
}

# First code from 7 down that passes at every end in every wiring, the candidate of the
# mismatch guard; every code above it must have a recorded failing end, or the table is cut
# short. Returns -1 when no code passes.
proc trim::first_code {steps {wirings scaled}} {
    variable codes
    stop_on_error $steps
    foreach code $codes {
        switch -- [code_passes $steps $wirings $code] {
            1 { return $code }
            missing { error "code $code has no failing end and is not passed at every end" }
        }
    }
    return -1
}

# Select the seed runs of one code
proc trim::seeds_of {seed_rows code} {
    set runs {}
    foreach row $seed_rows {
        if {[dict get $row code] == $code} { lappend runs $row }
    }
    return $runs
}

# Decide the next step of the search from the runs made so far. The result is a dict whose
# action is nominal (one end to run), seeds (the seeds to run at a code's thinnest end), done
# (the recorded code) or none. Codes step down from 7, and a code is left at its first failing
# nominal run, in the order of the ends with the thinner wiring first. At the first code that
# passes every end, the seeds run at its thinnest end. A wrong read or a split below the limit
# there steps one code slower, whose ends and seeds run again.
proc trim::decide {steps seed_rows wirings} {
    variable codes
    variable order
    variable seeds
    stop_on_error [concat $steps $seed_rows]
    foreach code $codes {
        set failed 0
        foreach end $order {
            foreach wiring $wirings {
                switch -- [status_at $steps $wiring $code $end] {
                    missing {
                        return [dict create action nominal code $code wiring $wiring vdd [lindex $end 0] temp [lindex $end 1]]
                    }
                    short - wrong { set failed 1 }
                }
                if {$failed} break
            }
            if {$failed} break
        }
        if {$failed} continue

        # mismatch guard at the thinnest end
        lassign [thinnest_end $steps $wirings $code] vdd temp wiring
        foreach row [seeds_of $seed_rows $code] {
            if {![same_end $row [list $vdd $temp]] || [dict get $row wiring] ne $wiring} {
                error "[describe $row] is not at the code's thinnest end, $vdd V, $temp C, $wiring wiring"
            }
            if {[dict get $row seed] ni $seeds} { error "[describe $row] is not one of seeds [join $seeds {, }]" }
        }
        set missing {}
        foreach seed $seeds {
            switch -- [status_at $seed_rows $wiring $code [list $vdd $temp] $seed] {
                missing { lappend missing $seed }
                short - wrong { set failed 1 }
            }
        }
        if {$failed} continue
        if {[llength $missing]} {
            return [dict create action seeds code $code wiring $wiring vdd $vdd temp $temp seeds $missing]
        }
        return [dict create action done code $code]
    }
    return [dict create action none]
}

# Finished runs of a code at the four ends, in the given wirings: a list of step dicts
proc trim::finished_runs {steps code wirings} {
    variable ends
    set runs {}
    foreach step $steps {
        if {[dict get $step code] != $code || [dict get $step status] ni {pass short}} continue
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

# Find the run that failed a code, a wrong read first and else the smallest split below the
# limit, among the nominal runs and then the seeds
proc trim::failing_run {steps seed_rows code} {
    variable limit_mv
    foreach rows [list $steps [seeds_of $seed_rows $code]] {
        set short {}
        foreach row $rows {
            if {[dict get $row code] != $code} continue
            switch -- [dict get $row status] {
                wrong { return $row }
                short { lappend short $row }
            }
        }
        if {[llength $short]} { return [lowest $short] }
    }
    error "code $code has no failing run"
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

# Find the worst of a code's seeds once every seed has run and read correctly
proc trim::worst_seed {seed_rows code} {
    variable seeds
    set runs [seeds_of $seed_rows $code]
    foreach seed $seeds {
        set found 0
        foreach run $runs {
            if {[dict get $run seed] == $seed && [dict get $run status] in {pass short}} { set found 1 }
        }
        if {!$found} { error "seed $seed of code $code has no finished run" }
    }
    return [lowest $runs]
}

# Compute mean, sigma and abs(mean) + 6 sigma of the sense amplifier's offsets, with sigma
# over n - 1 as signoff gives it
proc trim::offset_guard {offsets} {
    set count [llength $offsets]
    if {$count < 2} { error "$count offset samples, two or more needed" }
    set sum 0.0
    foreach value $offsets { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $offsets { set squares [expr {$squares + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list $mean $sigma [expr {abs($mean) + 6.0 * $sigma}]]
}

# Read the sense amplifier's offsets (mV) from a signoff sim folder of sa_offset samples, each
# checked to have run at the given corner, supply and temperature
proc trim::read_offsets {folder corner vdd temp} {
    set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d *_sample_*]]
    if {![llength $samples]} { error "no sa_offset samples in $folder" }
    set offsets {}
    foreach sample $samples {
        set name [file tail $sample]
        foreach file {run.sp run.log} {
            if {![file exists [file join $sample $file]]} { error "$name has no $file" }
        }
        set title [lindex [split [read_text [file join $sample run.sp]] \n] 0]
        if {![regexp {^\* run at (\w+), (\S+) V, (\S+) C\M} $title -> at_corner at_vdd at_temp]
            || $at_corner ne $corner || ![string is double -strict $at_vdd] || ![string is double -strict $at_temp]
            || abs($at_vdd - $vdd) > 1e-6 || abs($at_temp - $temp) > 1e-6} {
            error "$name did not run at $corner, $vdd V, $temp C: '$title'"
        }
        set text [read_text [file join $sample run.log]]
        set cause [run_failure $text 0]
        if {$cause ne ""} { error "$name: $cause" }
        set values [regexp -all -inline -line {^offset_mv = (\S+)$} $text]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "$name has no single offset_mv"
        }
        lappend offsets [lindex $values 1]
    }
    return $offsets
}
