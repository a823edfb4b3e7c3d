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
set corner $env(SIGNOFF_CORNER)
set out $env(SIGNOFF_DIR)
set started [clock seconds]

proc report {text} {
    global corner
    puts "trim $corner: $text"
    flush stdout
}

# Run one deck in a folder of its own; returns exit, figures, cause and seconds
proc run_deck {name deck_text} {
    global out
    set folder [file join $out runs $name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set log [file join $folder run.log]
    trim::write_text $deck $deck_text
    set start [clock seconds]
    set exit_code 0
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit_code [lindex $code 2]
        } else {
            set exit_code -1
            set cause $message
        }
    }
    set seconds [expr {[clock seconds] - $start}]
    set text [trim::read_text $log]
    set figures [trim::read_figures $text]

    # an ngspice error voids the run even where it exits 0
    set errors [regexp -all -inline -line -nocase {^.*\m(error|aborted|too small)\M.*$} $text]
    if {[llength $errors] && $exit_code == 0} { set exit_code 1 }
    if {![info exists cause]} {
        set cause ""
        if {[llength $errors]} {
            set cause [string trim [lindex $errors 0]]
        } elseif {$exit_code != 0} {
            set cause "ngspice exit status $exit_code"
        }
    }
    return [dict create exit $exit_code figures $figures cause [string map {, " "} $cause] seconds $seconds]
}

# Deck text: title, the header at a supply and temperature, the netlist, the bench
proc make_deck {bench netlist code vdd temp} {
    global root env
    set body [split [trim::set_code [trim::expand_deck $bench $root] $code] \n]
    set header [trim::read_text $env(SIGNOFF_HEADER)]
    if {$vdd ne ""} { set header [trim::header_at $header $vdd $temp] }
    return [join [list [lindex $body 0] $header ".include $netlist" {*}[lrange $body 1 end]] \n]
}

# Wiring scaled by the corner's cap setting
set factor [trim::wiring_factor $env(SIGNOFF_CAP)]
set wirings [trim::wirings $factor]
set netlists [dict create nominal $env(SIGNOFF_NETLIST) scaled [file join $out cells_scaled.spice]]
lassign [trim::scale_wires [trim::read_text $env(SIGNOFF_NETLIST)] $factor] text wires
trim::write_text [dict get $netlists scaled] $text
report "cap $env(SIGNOFF_CAP), $wires wire capacitors of the column scaled by $factor; wirings [join $wirings {, }]"

set steps_path [file join $out steps.csv]
set steps_file [open $steps_path w]
puts $steps_file $trim::step_header
flush $steps_file

# Run one end in one wiring and add its row to the step table
proc run_end {wiring code vdd temp} {
    global steps_file steps netlists
    set result [run_deck ${wiring}_code${code}_${vdd}V_${temp}C \
        [make_deck benches/read_path.sp [dict get $netlists $wiring] $code $vdd $temp]]
    set figures [dict get $result figures]
    set status [trim::end_status $figures [dict get $result exit]]
    set cause [dict get $result cause]
    if {$status eq "error" && $cause eq ""} { set cause "no split_mv printed" }
    foreach name {split_mv t_access_ns t_sae_ns} {
        set $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}]
    }
    if {$status eq "error"} { set split_mv "" }
    set row [list $wiring $code $vdd $temp $split_mv $t_access_ns $t_sae_ns $status [dict get $result seconds] $cause]
    puts $steps_file [join $row ,]
    flush $steps_file
    lappend steps [dict create wiring $wiring code $code vdd $vdd temp $temp split_mv $split_mv \
        t_access_ns $t_access_ns t_sae_ns $t_sae_ns status $status seconds [dict get $result seconds] cause $cause]
    set shown [expr {$split_mv eq "" ? "no split ($cause)" : "split $split_mv mV"}]
    report "$wiring wiring, code $code, $vdd V, $temp C: $shown, $status, [dict get $result seconds] s"
    return $status
}

# Step the code down; the low supply, where the split is thinnest, runs first, each end in
# the thinner wiring first, and a code is left at its first failing run
set order {{1.08 125} {1.08 -40} {1.32 125} {1.32 -40}}
set steps {}
foreach code $trim::codes {
    set failed 0
    foreach end $order {
        foreach wiring $wirings {
            if {[run_end $wiring $code {*}$end] ne "pass"} {
                set failed 1
                break
            }
        }
        if {$failed} break
    }
    if {!$failed} break
}
set chosen [trim::first_code $steps $wirings]

proc finish {status} {
    global out steps_file summary started
    close $steps_file
    dict set summary seconds [expr {[clock seconds] - $started}]
    set handle [open [file join $out summary.txt] w]
    dict for {name value} $summary { puts $handle "$name: $value" }
    close $handle
    exit $status
}

set summary [dict create corner $corner process_index $::env(SIGNOFF_PROCESS_INDEX) cap $::env(SIGNOFF_CAP) factor $factor wires $wires code $chosen]
if {$chosen < 0} {
    report "no code passes at every end"
    finish 1
}
dict set summary split_nominal_mv [trim::smallest_split $steps nominal $chosen]
dict set summary split_scaled_mv [trim::smallest_split $steps [lindex {nominal scaled} [expr {"scaled" in $wirings}]] $chosen]

# Thinnest end of the chosen code, where March C- confirms it
lassign [trim::thinnest_end $steps $wirings $chosen] thin_vdd thin_temp thin_wiring thin_split
dict set summary thinnest "$thin_vdd V, $thin_temp C, $thin_wiring wiring"
report "code $chosen is thinnest at $thin_vdd V, $thin_temp C, $thin_wiring wiring: $thin_split mV"

# March C- at the thinnest end
report "March C- at code $chosen, $thin_vdd V, $thin_temp C, $thin_wiring wiring"
set result [run_deck march_code$chosen [make_deck benches/march.sp [dict get $netlists $thin_wiring] $chosen $thin_vdd $thin_temp]]
set figures [dict get $result figures]
foreach name {march_bits_correct march_bits_read} {
    dict set summary $name [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
}
dict set summary march_seconds [dict get $result seconds]
dict set summary march_cause [dict get $result cause]
set march_ok [expr {[dict get $result exit] == 0 && [dict get $summary march_bits_correct] eq "1280"
    && [dict get $summary march_bits_read] eq "1280"}]
report "March C-: [dict get $summary march_bits_correct] of [dict get $summary march_bits_read] bits correct, [dict get $result seconds] s"

puts "code = $chosen"
puts "wiring_factor = $factor"
puts "split_mv = [expr {min([dict get $summary split_scaled_mv], [dict get $summary split_nominal_mv])}]"
puts "split_nominal_mv = [dict get $summary split_nominal_mv]"
if {[string is double -strict [dict get $summary march_bits_correct]]} {
    puts "march_bits_correct = [dict get $summary march_bits_correct]"
}
if {!$march_ok} {
    report "March C- failed: [dict get $result cause]"
    finish 1
}
finish 0
