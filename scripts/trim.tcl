#!/usr/bin/env tclsh
# Sense-timing trim at one process corner
source [file join [file dirname [info script]] trim_search.tcl]

set root [pwd]
foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_CAP SIGNOFF_PROCESS_INDEX} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "trim: error: $name is not set"
        exit 2
    }
}
if {[auto_execok ngspice] eq ""} {
    puts stderr "trim: error: ngspice not found"
    exit 2
}
set jobs 1
if {[info exists env(TRIM_SEED_JOBS)] && $env(TRIM_SEED_JOBS) ne ""} {
    set jobs $env(TRIM_SEED_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "trim: error: TRIM_SEED_JOBS is '$jobs', not a count of runs"
        exit 2
    }
}
set corner $env(SIGNOFF_CORNER)
set out $env(SIGNOFF_DIR)
set started [clock seconds]

proc report {text} {
    global corner
    puts "trim $corner: $text"
    flush stdout
}

# Start one deck in a folder of its own, with ngspice's output copied to run.log as it comes
set running [dict create]
set finished {}
proc start_deck {name deck_text run} {
    global out running finished
    set folder [file join $out runs $name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    trim::write_text $deck $deck_text
    set log [open [file join $folder run.log] w]
    set job [dict create name $name log $log start [clock seconds] run $run]
    if {[catch {open |[list ngspice -b $deck 2>@1] r} channel]} {
        close $log
        lappend finished [dict merge $job [dict create exit "could not start: $channel" seconds 0]]
        return
    }
    fconfigure $channel -blocking 0 -translation binary
    dict set running $channel $job
    fileevent $channel readable [list collect $channel]
}

# Copy a run's output and note its exit status when it ends
proc collect {channel} {
    global running finished
    set job [dict get $running $channel]
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set exit_code 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set exit_code [lindex $code 2] }
            CHILDKILLED { set exit_code "killed by [lindex $code 2]" }
            default { set exit_code "failed: $message" }
        }
    }
    close [dict get $job log]
    dict unset running $channel
    lappend finished [dict merge $job [dict create exit $exit_code seconds [expr {[clock seconds] - [dict get $job start]}]]]
}

# Wait for the next run to end and return its job with exit status, seconds and log text
proc wait_run {} {
    global finished out
    while {![llength $finished]} { vwait finished }
    set job [lindex $finished 0]
    set finished [lrange $finished 1 end]
    dict set job text [trim::read_text [file join $out runs [dict get $job name] run.log]]
    return $job
}

# Deck text: title, the header at a supply and temperature, the netlist, the bench
proc make_deck {bench netlist code vdd temp {seed ""}} {
    global root env
    set body [split [trim::set_code [trim::expand_deck $bench $root] $code] \n]
    set header [trim::header_at [trim::read_text $env(SIGNOFF_HEADER)] $vdd $temp]
    if {$seed ne ""} { set header [trim::header_mismatch $header $seed] }
    return [join [list [lindex $body 0] $header ".include $netlist" {*}[lrange $body 1 end]] \n]
}

# Wiring scaled by the corner's cap setting
set factor [trim::wiring_factor $env(SIGNOFF_CAP)]
set wirings [trim::wirings $factor]
set netlists [dict create nominal $env(SIGNOFF_NETLIST) scaled [file join $out cells_scaled.spice]]
lassign [trim::scale_wires [trim::read_text $env(SIGNOFF_NETLIST)] $factor] text wires
trim::write_text [dict get $netlists scaled] $text
report "cap $env(SIGNOFF_CAP), $wires wire capacitors of the column scaled by $factor; wirings [join $wirings {, }]"
report "seeds [lindex $trim::seeds 0] to [lindex $trim::seeds end] at each candidate's thinnest end, $jobs at a time"

set tables [dict create]
foreach {kind file header} [list nominal steps.csv $trim::step_header seed seeds.csv $trim::seed_header] {
    set handle [open [file join $out $file] w]
    puts $handle $header
    flush $handle
    dict set tables $kind $handle
}

# Start one read_path run, nominal or with a seed
proc start_read {code wiring vdd temp {seed ""}} {
    global netlists
    set run [dict create wiring $wiring code $code vdd $vdd temp $temp]
    if {$seed ne ""} { dict set run seed $seed }
    start_deck [trim::run_name $run] [make_deck benches/read_path.sp [dict get $netlists $wiring] $code $vdd $temp $seed] $run
}

# Judge a finished read_path run and add its row to its table
proc add_row {job} {
    global steps seed_rows tables
    set judged [trim::judge_run [dict get $job text] [dict get $job exit]]
    set figures [dict get $judged figures]
    set status [dict get $judged status]
    set row [dict get $job run]
    foreach name {split_mv t_access_ns t_sae_ns} {
        dict set row $name [expr {[dict exists $figures $name] && $status in {pass short} ? [dict get $figures $name] : ""}]
    }
    dict set row status $status
    dict set row seconds [dict get $job seconds]
    dict set row cause [string map {, " "} [dict get $judged cause]]
    if {[dict exists $row seed]} {
        set kind seed
        set names [split $trim::seed_header ,]
        lappend seed_rows $row
    } else {
        set kind nominal
        set names [split $trim::step_header ,]
        lappend steps $row
    }
    set fields {}
    foreach name $names { lappend fields [dict get $row $name] }
    puts [dict get $tables $kind] [join $fields ,]
    flush [dict get $tables $kind]
    switch -- $status {
        pass - short { set shown "split [dict get $row split_mv] mV" }
        wrong { set shown "read wrong ([regsub {^read_path: error: } [dict get $row cause] {}])" }
        default { set shown [dict get $row cause] }
    }
    report "[trim::describe $row]: $shown, $status, [dict get $row seconds] s"
}

# Search with one nominal run at a time and up to TRIM_SEED_JOBS seeds at once. A run that
# cannot finish stops the corner once the runs under way have ended.
set steps {}
set seed_rows {}
set stopped ""
while 1 {
    if {[catch {trim::decide $steps $seed_rows $wirings} action]} {
        set stopped $action
        set action [dict create action stop]
    }
    set kind [dict get $action action]
    if {$kind in {nominal seeds}} {
        set where [lmap name {code wiring vdd temp} { dict get $action $name }]
    }
    if {$kind eq "nominal" && ![dict size $running]} {
        start_read {*}$where
    } elseif {$kind eq "seeds"} {
        set under_way {}
        dict for {channel job} $running {
            if {[dict exists $job run seed]} { lappend under_way [dict get $job run seed] }
        }
        foreach seed [dict get $action seeds] {
            if {[dict size $running] >= $jobs} break
            if {$seed in $under_way} continue
            start_read {*}$where $seed
        }
    }
    if {![dict size $running] && ![llength $finished]} break
    add_row [wait_run]
}

proc finish {status} {
    global out tables summary started
    dict for {kind handle} $tables { close $handle }
    dict set summary seconds [expr {[clock seconds] - $started}]
    set handle [open [file join $out summary.txt] w]
    dict for {name value} $summary { puts $handle "$name: $value" }
    close $handle
    exit $status
}

set summary [dict create corner $corner process_index $::env(SIGNOFF_PROCESS_INDEX) cap $::env(SIGNOFF_CAP) factor $factor wires $wires]
if {$stopped ne ""} {
    dict set summary code -1
    dict set summary stopped [string map {\n " "} $stopped]
    report "stopped: $stopped"
    finish 1
}
if {$kind eq "none"} {
    dict set summary code -1
    report "no code passes at every end and under mismatch"
    finish 1
}
set chosen [dict get $action code]
set candidate [trim::first_code $steps $wirings]
dict set summary code $chosen
dict set summary candidate $candidate
dict set summary split_nominal_mv [trim::smallest_split $steps nominal $chosen]
dict set summary split_scaled_mv [trim::smallest_split $steps [lindex {nominal scaled} [expr {"scaled" in $wirings}]] $chosen]

# Thinnest end of the recorded code, where the seeds ran and March C- confirms it
lassign [trim::thinnest_end $steps $wirings $chosen] thin_vdd thin_temp thin_wiring thin_split
dict set summary thinnest "$thin_vdd V, $thin_temp C, $thin_wiring wiring"
dict set summary thinnest_vdd $thin_vdd
dict set summary thinnest_temp $thin_temp
dict set summary thinnest_wiring $thin_wiring
set worst [trim::worst_seed $seed_rows $chosen]
dict set summary seed_worst [dict get $worst seed]
dict set summary seed_split_mv [dict get $worst split_mv]
report "code $chosen (candidate $candidate) is thinnest at $thin_vdd V, $thin_temp C, $thin_wiring wiring:\
$thin_split mV, worst seed [dict get $worst seed] [dict get $worst split_mv] mV"

# March C- at the thinnest end
report "March C- at code $chosen, $thin_vdd V, $thin_temp C, $thin_wiring wiring"
start_deck march_code$chosen [make_deck benches/march.sp [dict get $netlists $thin_wiring] $chosen $thin_vdd $thin_temp] {}
set job [wait_run]
set figures [trim::read_figures [dict get $job text]]
foreach name {march_bits_correct march_bits_read} {
    dict set summary $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
}
set cause [trim::run_failure [dict get $job text] [dict get $job exit]]
if {$cause eq "" && [dict get $job exit] != 0} { set cause "ngspice exit status [dict get $job exit]" }
dict set summary march_seconds [dict get $job seconds]
dict set summary march_cause [string map {\n " "} $cause]
set march_ok [expr {$cause eq "" && [dict get $summary march_bits_correct] eq "1280"
    && [dict get $summary march_bits_read] eq "1280"}]
report "March C-: [dict get $summary march_bits_correct] of [dict get $summary march_bits_read] bits correct, [dict get $job seconds] s"

puts "code = $chosen"
puts "candidate_code = $candidate"
puts "wiring_factor = $factor"
puts "split_mv = [expr {min([dict get $summary split_scaled_mv], [dict get $summary split_nominal_mv])}]"
puts "split_nominal_mv = [dict get $summary split_nominal_mv]"
puts "seed_split_mv = [dict get $summary seed_split_mv]"
if {[string is double -strict [dict get $summary march_bits_correct]]} {
    puts "march_bits_correct = [dict get $summary march_bits_correct]"
}
if {!$march_ok} {
    report "March C- failed: $cause"
    finish 1
}
finish 0
