#!/usr/bin/env tclsh
# Trim codes and record from a make trim run
# Usage: tclsh scripts/trim_record.tcl RUN_FOLDER COMMAND CORNER...
source [file join [file dirname [info script]] trim_search.tcl]

set corners [lassign $argv run_folder command]
if {$run_folder eq "" || $command eq "" || ![llength $corners]} {
    puts stderr "usage: trim_record.tcl RUN_FOLDER COMMAND CORNER..."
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

# Read each corner's step table and summary
set failures {}
foreach corner $corners {
    set folder [file join $run_folder spec trim $corner]
    set steps_path [file join $folder steps.csv]
    set summary_path [file join $folder summary.txt]
    if {![file exists $steps_path] || ![file exists $summary_path]} {
        lappend failures "$corner: no step table or summary in $folder"
        dict set results $corner {}
        continue
    }
    set steps [trim::read_steps $steps_path]
    set summary [read_summary $summary_path]
    dict set results $corner [dict create steps $steps summary $summary]

    # the code must be the step table's own choice
    set code [dict get $summary code]
    if {[trim::first_code $steps [trim::wirings [dict get $summary factor]]] != $code} {
        lappend failures "$corner: summary code $code differs from the step table's"
    } elseif {$code < 0} {
        lappend failures "$corner: no code passes at every end"
    } elseif {![dict exists $summary march_bits_correct] || [dict get $summary march_bits_correct] ne "1280"
              || [dict get $summary march_bits_read] ne "1280"} {
        lappend failures "$corner: March C- at code $code failed"
    }
}

# Record
set lines {}
lappend lines "# Sense-timing trim" ""
lappend lines "`make trim` of $date ran, at each process corner and on one core a corner:" ""
lappend lines "```" $command "```" ""
lappend lines "For each corner, scripts/trim.tcl scales every wire capacitor (Cw) of the extracted column\
by the corner's wiring factor (1.1 where the corner's cap is wcs, 0.9 at bcs, 1.0 at typ, design\
review M5). It then steps TRIM from 7 down on the read_path deck, whose step is within 1 mV and\
1 ps of a converged one (records/read_convergence.md), at 1.08 and 1.32 V and -40 and 125 C,\
and keeps the first code whose split_mv is 90 mV or more at all four ends with both the\
scaled wiring and the nominal one that signoff simulates. At a factor of 1.0 the two are one\
netlist, so each end runs once. A code is left at its first failing run: the low supply runs\
first, each end in the thinner wiring first, so the failing run of the next faster code is its\
lowest. March C- on the whole macro (benches/march.sp) confirms the chosen code at its thinnest\
end, in the wiring that is thinnest there." ""
lappend lines "## Codes" ""
lappend lines "| corner | cap | factor | code | smallest split, scaled | smallest split, nominal | thinnest end | next faster code, lowest run | March C- at the thinnest end | run time |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set result [dict get $results $corner]
    if {$result eq ""} {
        lappend lines "| $corner | | | none | | | | | | |"
        continue
    }
    set summary [dict get $result summary]
    foreach name {cap factor code split_scaled_mv split_nominal_mv thinnest march_bits_correct march_bits_read seconds} {
        set $name [expr {[dict exists $summary $name] ? [dict get $summary $name] : ""}]
    }
    set march [expr {$march_bits_correct eq "" ? "not run" : "$march_bits_correct of $march_bits_read"}]
    set minutes [format %.1f [expr {$seconds / 60.0}]]
    set faster none
    if {$code >= 0 && $code < 7} {
        set lowest [trim::lowest_run [dict get $result steps] [expr {$code + 1}]]
        set faster "[dict get $lowest code]: [dict get $lowest split_mv] mV at [dict get $lowest vdd] V,\
[dict get $lowest temp] C, [dict get $lowest wiring] wiring, [dict get $lowest status]"
    }
    lappend lines "| $corner | $cap | $factor | $code | [show $split_scaled_mv { mV}] | [show $split_nominal_mv { mV}] | [show $thinnest] | $faster | $march | $minutes min |"
}
lappend lines ""
if {[llength $failures]} {
    lappend lines "Failures of this run:" ""
    foreach failure $failures { lappend lines "- $failure" }
    lappend lines ""
}

lappend lines "## Steps" ""
lappend lines "Every run of every corner, in the order run. Splits are in mV, times in ns, run times in s\
on one core. A failed run has no split, and its cause is given."
foreach corner $corners {
    set result [dict get $results $corner]
    lappend lines "" "### $corner" ""
    if {$result eq ""} {
        lappend lines "No step table."
        continue
    }
    set summary [dict get $result summary]
    set code [dict get $summary code]

    # the chosen code's splits with both wirings
    if {$code >= 0} {
        set factor [dict get $summary factor]
        set same [expr {"scaled" ni [trim::wirings $factor]}]
        lappend lines "Split at code $code in mV, with the column's wiring scaled by $factor and nominal[expr {$same ? " (one netlist at this factor)" : ""}]:" ""
        lappend lines "| supply | temperature | scaled | nominal |" "|---|---|---|---|"
        foreach end $trim::ends {
            set row [list [lindex $end 0] V [lindex $end 1] C]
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
            lappend lines "| [lindex $end 0] V | [lindex $end 1] C | [lindex $row 4] | [lindex $row 5] |"
        }
        lappend lines ""
    }
    lappend lines "| wiring | code | supply | temperature | split | t_access | t_sae | status | run time | cause |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach step [dict get $result steps] {
        dict with step {
            lappend lines "| $wiring | $code | $vdd V | $temp C | $split_mv | $t_access_ns | $t_sae_ns | $status | $seconds | $cause |"
        }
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
lappend rows "# Written by make trim ($command), $date, from its step tables (records/trim.md)."
lappend rows "# The first code from 7 down whose split_mv is 90 mV or more at 1.08 and 1.32 V, -40 and 125 C,"
lappend rows "# on the read_path deck with the extracted column's wiring nominal and scaled to the corner,"
lappend rows "# confirmed by March C- at the code's thinnest end."
foreach corner $corners {
    set summary [dict get [dict get $results $corner] summary]
    lappend rows "[dict get $summary process_index],$corner,[dict get $summary code],make trim $date"
}
trim::write_text trim/codes.csv "[join $rows \n]\n"
puts "trim_record: trim/codes.csv written"
exec tclsh scripts/write_codes.tcl trim/codes.csv trim/codes.sp >@ stdout
