#!/usr/bin/env tclsh
# Trim codes and record from a make trim run
# Usage: tclsh scripts/trim_record.tcl RUN_FOLDER COMMAND OFFSET_COMMAND CORNER...
source [file join [file dirname [info script]] trim_search.tcl]

set corners [lassign $argv run_folder command offset_command]
if {$run_folder eq "" || $command eq "" || $offset_command eq "" || ![llength $corners]} {
    puts stderr "usage: trim_record.tcl RUN_FOLDER COMMAND OFFSET_COMMAND CORNER..."
    exit 2
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

proc read_summary {path} {
    set summary [dict create]
    foreach line [split [trim::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\w+): (.*)$} $line -> name value]} { error "$path: cannot read '$line'" }
        dict set summary $name $value
    }
    return $summary
}

proc show {value {unit ""}} {
    if {$value eq ""} { return "none" }
    return "$value$unit"
}

proc field {summary name} {
    expr {[dict exists $summary $name] ? [dict get $summary $name] : ""}
}

# Put a corner's runs in the order run, each code's nominal runs before its seeds
proc run_order {steps seed_rows} {
    set rows {}
    foreach code $trim::codes {
        foreach row [concat $steps $seed_rows] {
            if {[dict get $row code] == $code} { lappend rows $row }
        }
    }
    return $rows
}

# Read each corner's tables and summary, and check them against the search's own decision
set failures {}
foreach corner $corners {
    set folder [file join $run_folder spec trim $corner]
    set paths {}
    foreach name {steps.csv seeds.csv summary.txt} {
        if {[file exists [file join $folder $name]]} { lappend paths [file join $folder $name] }
    }
    if {[llength $paths] != 3} {
        lappend failures "$corner: no step table, seed table or summary in $folder"
        dict set results $corner {}
        continue
    }
    lassign $paths steps_path seeds_path summary_path
    set steps [trim::read_steps $steps_path]
    set seed_rows [trim::read_seeds $seeds_path]
    set summary [read_summary $summary_path]
    set result [dict create steps $steps seeds $seed_rows summary $summary stopped "" offset ""]
    set code [field $summary code]
    set wirings [trim::wirings [field $summary factor]]

    if {[catch {trim::decide $steps $seed_rows $wirings} decision]} {
        dict set result stopped $decision
        lappend failures "$corner: stopped, $decision"
        if {[field $summary stopped] eq ""} { lappend failures "$corner: the summary does not say that the corner stopped" }
    } elseif {[dict get $decision action] eq "none"} {
        lappend failures "$corner: no code passes at every end and under mismatch"
    } elseif {[dict get $decision action] ne "done"} {
        lappend failures "$corner: the tables end before a code is recorded (next: [dict get $decision action] at code [dict get $decision code])"
    } elseif {[dict get $decision code] != $code} {
        lappend failures "$corner: summary code $code differs from the tables' [dict get $decision code]"
    } else {
        if {[field $summary march_bits_correct] ne "1280" || [field $summary march_bits_read] ne "1280"} {
            lappend failures "$corner: March C- at code $code failed"
        }

        # the sense amplifier's offset at the thinnest end
        lassign [trim::thinnest_end $steps $wirings $code] vdd temp
        set samples [file join $run_folder offset $corner spec sa_offset]
        if {[catch {trim::read_offsets $samples $corner $vdd $temp} offsets]} {
            lappend failures "$corner: sa_offset at $vdd V, $temp C: $offsets"
        } elseif {[llength $offsets] != $trim::offset_samples} {
            lappend failures "$corner: sa_offset at $vdd V, $temp C has [llength $offsets] samples, $trim::offset_samples expected"
        } else {
            dict set result offset [list $vdd $temp {*}[trim::offset_guard $offsets]]
        }
    }
    dict set results $corner $result
}

# Record
set lines {}
lappend lines "# Sense-timing trim" ""
lappend lines "`make trim` of $date ran, at each process corner and on one core a corner unless the seeds ran\
several at a time:" ""
lappend lines "```" $command "```" ""
lappend lines "and then, at each corner's recorded code and its thinnest end (supply V and temperature T):" ""
lappend lines "```" "$offset_command --corner CORNER --at vdd=V --at temp=T --out [file join $run_folder offset CORNER]" "```" ""
lappend lines "For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column\
by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design\
review M5). It then steps TRIM from 7 down on the read_path deck, whose step is within 1 mV and\
1 ps of a converged one (records/read_convergence.md), at 1.08 and 1.32 V and -40 and 125 C.\
The first code whose split_mv is 90 mV or more at all four ends, with both the scaled wiring and\
the nominal one that signoff simulates, is the candidate. At a factor of 1.0 the two are one\
netlist, so each end runs once. A code is left at its first failing run: the low supply runs\
first, each end in the thinner wiring first, so the failing run of the next faster code is its\
lowest." ""
lappend lines "At the candidate's thinnest end (the end and wiring with the smallest split), read_path runs\
again with seeds [lindex $trim::seeds 0] to [lindex $trim::seeds end] of the kit's mismatch models, the same seeds at every corner.\
The code is recorded when every read of the [llength $trim::seeds] seeds is correct and the worst\
split is 90 mV or more. Otherwise the next slower code runs its four ends and its seeds again.\
A run that cannot finish (no figure, timestep too small, no operating point, an ngspice error or\
a crash) stops its corner with an error and never counts as a failing code. March C- on the whole\
macro (benches/march.sp) confirms the recorded code at its thinnest end, and sa_offset gives the\
sense amplifier's abs(mean) + 6 sigma over $trim::offset_samples samples at the same supply and temperature." ""
lappend lines "## Codes" ""
lappend lines "| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | thinnest end | worst of [llength $trim::seeds] seeds | sense amplifier, abs(mean) + 6 sigma | next faster code, its failing run | March C- at the thinnest end | run time |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set result [dict get $results $corner]
    if {$result eq ""} {
        lappend lines "| $corner | | | none | | | | | | | | |"
        continue
    }
    set summary [dict get $result summary]
    foreach name {cap factor code split_scaled_mv split_nominal_mv thinnest march_bits_correct march_bits_read seconds} {
        set $name [field $summary $name]
    }
    set minutes [expr {[string is double -strict $seconds] ? "[format %.1f [expr {$seconds / 60.0}]] min" : "none"}]
    if {[dict get $result stopped] ne ""} {
        lappend lines "| $corner | $cap | $factor | stopped | | | | | | | not run | $minutes |"
        continue
    }
    if {$code < 0} {
        lappend lines "| $corner | $cap | $factor | none | | | | | | | not run | $minutes |"
        continue
    }
    set march [expr {$march_bits_correct eq "" ? "not run" : "$march_bits_correct of $march_bits_read"}]
    set worst none
    if {![catch {trim::worst_seed [dict get $result seeds] $code} row]} {
        set worst "[dict get $row split_mv] mV (seed [dict get $row seed])"
    }
    set offset none
    if {[dict get $result offset] ne ""} {
        set offset "[format %.1f [lindex [dict get $result offset] 4]] mV"
    }
    set faster none
    if {$code < 7 && ![catch {trim::failing_run [dict get $result steps] [dict get $result seeds] [expr {$code + 1}]} row]} {
        set faster "[dict get $row code]: [expr {[dict get $row status] eq "wrong" ? "read wrong" : "[dict get $row split_mv] mV"}]\
at [dict get $row vdd] V, [dict get $row temp] C, [dict get $row wiring] wiring[expr {[dict exists $row seed] ? ", seed [dict get $row seed]" : ""}], [dict get $row status]"
    }
    lappend lines "| $corner | $cap | $factor | $code | [show $split_scaled_mv { mV}] | [show $split_nominal_mv { mV}] | [show $thinnest] | $worst | $offset | $faster | $march | $minutes |"
}
lappend lines ""
if {[llength $failures]} {
    lappend lines "Failures of this run:" ""
    foreach failure $failures { lappend lines "- $failure" }
    lappend lines ""
}

lappend lines "## Steps" ""
lappend lines "Every run of every corner, in the order run (seeds that ran at the same time in the order\
they ended). Splits are in mV, times in ns, run times in s on one core. A run with a wrong read or\
one that could not finish has no split, and its cause is given."
foreach corner $corners {
    set result [dict get $results $corner]
    lappend lines "" "### $corner" ""
    if {$result eq ""} {
        lappend lines "No step table."
        continue
    }
    set summary [dict get $result summary]
    set code [dict get $summary code]
    set stopped [dict get $result stopped]

    # the recorded code's splits with both wirings
    if {$code >= 0 && $stopped eq ""} {
        set factor [dict get $summary factor]
        set same [expr {"scaled" ni [trim::wirings $factor]}]
        lappend lines "Split at code $code in mV, with the column's wiring scaled by $factor and nominal[expr {$same ? " (one netlist at this factor)" : ""}]:" ""
        lappend lines "| supply | temperature | scaled | nominal |" "|---|---|---|---|"
        foreach end $trim::ends {
            set row {}
            foreach wiring {scaled nominal} {
                if {$same} { set wiring nominal }
                set split none
                foreach step [dict get $result steps] {
                    if {[dict get $step wiring] eq $wiring && [dict get $step code] == $code && [trim::same_end $step $end]} {
                        set split [show [dict get $step split_mv]]
                    }
                }
                lappend row $split
            }
            lappend lines "| [lindex $end 0] V | [lindex $end 1] C | [lindex $row 0] | [lindex $row 1] |"
        }
        lappend lines ""

        # the seeds at the thinnest end, with the sense amplifier's offset beside them
        set seeds [trim::seeds_of [dict get $result seeds] $code]
        if {[llength $seeds]} {
            set first [lindex $seeds 0]
            lappend lines "Seeds at code $code, [dict get $first vdd] V, [dict get $first temp] C, [dict get $first wiring] wiring:" ""
            lappend lines "| seed | split | t_access | read |" "|---|---|---|---|"
            foreach seed $trim::seeds {
                foreach row $seeds {
                    if {[dict get $row seed] != $seed} continue
                    set read [expr {[dict get $row status] in {pass short} ? "correct" : [dict get $row status]}]
                    lappend lines "| $seed | [show [dict get $row split_mv]] | [show [dict get $row t_access_ns]] | $read |"
                }
            }
            lappend lines ""
            if {![catch {trim::worst_seed $seeds $code} worst]} {
                set text "Every read of the [llength $trim::seeds] seeds is correct, and the worst is seed\
[dict get $worst seed] with [dict get $worst split_mv] mV."
            } else {
                set text "The seeds are incomplete: $worst."
            }
            if {[dict get $result offset] ne ""} {
                lassign [dict get $result offset] vdd temp mean sigma guard
                append text " The sense amplifier's abs(mean) + 6 sigma at $corner, $vdd V, $temp C is\
[format %.1f $guard] mV (mean [format %.2f $mean] mV, sigma [format %.2f $sigma] mV over $trim::offset_samples samples)."
            } else {
                append text " The sense amplifier's offset has no figure (Failures of this run)."
            }
            lappend lines $text ""
        }
    }
    lappend lines "| wiring | code | seed | supply | temperature | split | t_access | t_sae | status | run time | cause |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [run_order [dict get $result steps] [dict get $result seeds]] {
        set seed [expr {[dict exists $row seed] ? [dict get $row seed] : "none"}]
        dict with row {
            lappend lines "| $wiring | $code | $seed | $vdd V | $temp C | $split_mv | $t_access_ns | $t_sae_ns | $status | $seconds | $cause |"
        }
    }
    if {$stopped ne ""} {
        set row {}
        foreach candidate [concat [dict get $result steps] [dict get $result seeds]] {
            if {[dict get $candidate status] eq "error" && $row eq ""} { set row $candidate }
        }
        lappend lines "" "This corner stopped: $stopped. The run's deck and log are in runs/[trim::run_name $row]/ of the\
corner's folder."
    }
    if {[dict exists $summary march_seconds]} {
        set cause [dict get $summary march_cause]
        lappend lines "" "March C- at code [dict get $summary code], [dict get $summary thinnest]:\
[dict get $summary march_bits_correct] of [dict get $summary march_bits_read] bits correct in\
[dict get $summary march_seconds] s[expr {$cause eq "" ? "" : " ($cause)"}]."
    }
}
trim::write_text records/trim.md "[join $lines \n]\n"
puts "trim_record: records/trim.md written"

if {[llength $failures]} {
    foreach failure $failures { puts stderr "trim_record: $failure" }
    puts stderr "trim_record: trim/codes.csv left as it was"
    exit 1
}

# Codes
set rows [list process_index,corner,code,source]
lappend rows "# Written by make trim ($command), $date, from its step and seed tables (records/trim.md)."
lappend rows "# The first code from 7 down whose split_mv is 90 mV or more at 1.08 and 1.32 V, -40 and 125 C,"
lappend rows "# on the read_path deck with the extracted column's wiring nominal and scaled to the corner,"
lappend rows "# and at whose thinnest end [llength $trim::seeds] fixed mismatch seeds read correctly with 90 mV or more,"
lappend rows "# confirmed by March C- at that end."
foreach corner $corners {
    set summary [dict get [dict get $results $corner] summary]
    lappend rows "[dict get $summary process_index],$corner,[dict get $summary code],make trim $date"
}
trim::write_text trim/codes.csv "[join $rows \n]\n"
puts "trim_record: trim/codes.csv written"
exec tclsh scripts/write_codes.tcl trim/codes.csv trim/codes.sp >@ stdout
