#!/usr/bin/env tclsh
# Project tests
# Usage: tclsh tests/run.tcl (from the project's root, after make all)

set passed 0
set failed 0
set misses {}
set scratch [file join [pwd] build tests]
file mkdir $scratch

proc check {name script} {
    global passed failed
    puts -nonewline "test $name ... "
    flush stdout
    if {[catch {uplevel 1 $script} message]} {
        puts "FAIL: $message"
        incr failed
    } else {
        puts "ok"
        incr passed
    }
}

proc expect_equal {got want {what value}} {
    if {$got ne $want} { error "$what is '$got', expected '$want'" }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error, expected one matching '$pattern'" }
    if {![string match -nocase *$pattern* $message]} { error "error '$message' does not match '$pattern'" }
}

# run a Verilog bench and return its "name = value" lines as a dict
proc run_verilog {top parameters sources} {
    global scratch
    set image [file join $scratch $top.vvp]
    set options {}
    foreach {name value} $parameters { lappend options -P $top.$name=$value }
    exec iverilog -g2012 -o $image {*}$options {*}$sources
    set figures [dict create]
    foreach line [split [exec vvp -n $image] \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# evaluate a trim_code expression of codes.sp for one process_index
proc trim_code_for {sp_path index} {
    set handle [open $sp_path]
    set text [read $handle]
    close $handle
    if {![regexp {\.param trim_code = \{([^\}]*)\}} $text -> expression]} {
        error "no trim_code in $sp_path"
    }
    set process_index $index
    return [expr [string map {process_index $process_index} $expression]]
}

proc write_csv {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

set tester_sources {tests/cases/tester_memory.sv benches/macro_checker_top.sv benches/macro_tester.sv rtl/seq.sv}

# pattern tester on an ideal memory
check tester_checkerboard_full_marks {
    set figures [run_verilog tester_memory {ALGORITHM 0 ALIAS_A2 0} $tester_sources]
    expect_equal [dict get $figures bits_read] 512 bits_read
    expect_equal [dict get $figures bits_correct] 512 bits_correct
}
check tester_checkerboard_sees_a2_alias {
    set figures [run_verilog tester_memory {ALGORITHM 0 ALIAS_A2 1} $tester_sources]
    expect_equal [dict get $figures bits_correct] 384 bits_correct
}
check tester_march_full_marks {
    set figures [run_verilog tester_memory {ALGORITHM 1 ALIAS_A2 0} $tester_sources]
    expect_equal [dict get $figures bits_read] 1280 bits_read
    expect_equal [dict get $figures bits_correct] 1280 bits_correct
}
check tester_march_sees_a2_alias {
    set figures [run_verilog tester_memory {ALGORITHM 1 ALIAS_A2 1} $tester_sources]
    if {[dict get $figures bits_correct] >= 1280} { error "alias not seen" }
}

# trim codes to SPICE
set header process_index,corner,code,source
check write_codes_each_index {
    set csv [file join $scratch codes_up.csv]
    set sp [file join $scratch codes_up.sp]
    write_csv $csv [list $header 0,tt,1,a 1,ss,2,a 2,ff,3,a 3,sf,4,a 4,fs,5,a]
    exec tclsh scripts/write_codes.tcl $csv $sp
    foreach index {0 1 2 3 4} { expect_equal [trim_code_for $sp $index] [expr {$index + 1}] "code $index" }
}
check write_codes_reversed_order {
    set csv [file join $scratch codes_down.csv]
    set sp [file join $scratch codes_down.sp]
    write_csv $csv [list $header 4,fs,1,a 3,sf,2,a 2,ff,3,a 1,ss,6,a 0,tt,7,a]
    exec tclsh scripts/write_codes.tcl $csv $sp
    foreach {index code} {0 7 1 6 2 3 3 2 4 1} { expect_equal [trim_code_for $sp $index] $code "code $index" }
}
check write_codes_refuses_garbled_line {
    set csv [file join $scratch codes_bad.csv]
    write_csv $csv [list $header 0,tt,4,a "1;ss;4" 2,ff,4,a 3,sf,4,a 4,fs,4,a]
    expect_error {exec tclsh scripts/write_codes.tcl $csv [file join $scratch bad.sp]} "cannot read"
}
check write_codes_refuses_missing_corner {
    set csv [file join $scratch codes_short.csv]
    write_csv $csv [list $header 0,tt,4,a 1,ss,4,a 2,ff,4,a 3,sf,4,a]
    expect_error {exec tclsh scripts/write_codes.tcl $csv [file join $scratch short.sp]} "no code for process_index 4"
}
check write_codes_refuses_code_out_of_range {
    set csv [file join $scratch codes_range.csv]
    write_csv $csv [list $header 0,tt,8,a 1,ss,4,a 2,ff,4,a 3,sf,4,a 4,fs,4,a]
    expect_error {exec tclsh scripts/write_codes.tcl $csv [file join $scratch range.sp]} "bad index or code"
}
check write_codes_refuses_other_header {
    set csv [file join $scratch codes_header.csv]
    write_csv $csv [list index,corner,code,source 0,tt,4,a 1,ss,4,a 2,ff,4,a 3,sf,4,a 4,fs,4,a]
    expect_error {exec tclsh scripts/write_codes.tcl $csv [file join $scratch header.sp]} "unexpected header"
}
check committed_codes_match_csv {
    set sp [file join $scratch codes_now.sp]
    exec tclsh scripts/write_codes.tcl trim/codes.csv $sp
    set handle [open $sp]; set built [read $handle]; close $handle
    set handle [open trim/codes.sp]; set committed [read $handle]; close $handle
    expect_equal $committed $built "trim/codes.sp"
}

# trim search
source scripts/trim_search.tcl
proc steps_of {case} { trim::read_steps tests/cases/trim_steps_$case.csv }
check trim_first_code_four {
    set steps [steps_of code4]
    expect_equal [trim::first_code $steps scaled] 4 "scaled code"
    expect_equal [trim::smallest_split $steps scaled 4] 104.7 "scaled split"
    expect_equal [trim::smallest_split $steps nominal 4] 108.8 "nominal split"
    expect_equal [trim::status_at $steps scaled 6 {1.08 125}] error "failed run"
}
check trim_smallest_split_either_order {
    foreach case {worst_first worst_last} {
        set steps [steps_of $case]
        expect_equal [trim::first_code $steps] 4 "$case code"
        expect_equal [trim::smallest_split $steps scaled 4] 95.5 "$case split"
    }
}
check trim_refuses_three_of_four {
    expect_equal [trim::first_code [steps_of three_ends]] 4 "code"
}
check trim_refuses_table_cut_short {
    expect_error {trim::first_code [steps_of cut_short]} "code 5 has no failing end"
}
check trim_no_code {
    expect_equal [trim::first_code [steps_of none]] -1 "code"
    expect_error {trim::smallest_split [steps_of none] scaled 0} "no scaled split"
}
check trim_refuses_bad_tables {
    expect_error {steps_of garbled} "cannot read"
    expect_error {steps_of short_row} "cannot read"
    expect_error {steps_of missing} "no such file"
    expect_error {trim::first_code [steps_of false_pass]} "marked pass at 72.0"
}
check trim_end_status {
    expect_equal [trim::end_status {split_mv 90.0} 0] pass "at the limit"
    expect_equal [trim::end_status {split_mv 89.99} 0] short "below the limit"
    expect_equal [trim::end_status {split_mv -120.0} 0] short "negative"
    expect_equal [trim::end_status {split_mv 150.0} 1] error "failed run"
    expect_equal [trim::end_status {t_access_ns 1.8} 0] error "no split"
}
check trim_wiring_factor {
    expect_equal [trim::wiring_factor wcs] 1.1 "wcs"
    expect_equal [trim::wiring_factor bcs] 0.9 "bcs"
    expect_equal [trim::wiring_factor typ] 1.0 "typ"
    expect_error {trim::wiring_factor ""} "unknown cap corner"
}
check trim_scales_column_wires_only {
    lassign [trim::scale_wires [trim::read_text tests/cases/trim_column.spice] 1.1] text count
    expect_equal $count 3 "wires scaled"
    foreach {name value} {Cw0 1.1e-15 Cw1 2.75e-16 Cw2 3.3e-15 Cwire 1e-15} {
        if {![regexp -line "^$name \\S+ \\S+ (\\S+)$" $text -> got]} { error "$name missing" }
        if {abs($got - $value) > 1e-6 * $value} { error "$name is $got, expected $value" }
    }
    expect_error {trim::scale_wires [trim::read_text tests/cases/trim_column_garbled.spice] 1.1} "cannot read wire capacitor"
    expect_error {trim::scale_wires [trim::read_text tests/cases/trim_column_no_wires.spice] 1.1} "no Cw wire capacitor"
    expect_error {trim::scale_wires "* empty\n" 1.1} "no .subckt column"
}
check trim_header_at_end {
    set header ".lib models mos_ss\n.temp -40\n.param vdd=1.08\n.param process_index=1\n"
    set text [trim::header_at $header 1.32 125]
    expect_equal [regexp -line {^\.temp 125$} $text] 1 "temperature"
    expect_equal [regexp -line {^\.param vdd=1.32$} $text] 1 "supply"
    expect_equal [regexp -all -line {^\.(temp|param vdd)} $text] 2 "lines"
    expect_error {trim::header_at ".param vdd=1.08\n" 1.32 125} "0 .temp"
}
check trim_sets_code_in_deck {
    set text [trim::set_code [trim::expand_deck benches/read_path.sp [pwd]] 6]
    expect_equal [regexp -all -line {^\.param trim_use = 6$} $text] 1 "code line"
    expect_equal [regexp -all {\$ROOT} $text] 0 "unexpanded ROOT"
    expect_error {trim::set_code "* no code\n" 6} "0 trim_use lines"
}

# trim record and codes from a run folder, in a scratch tree
proc run_record {summary} {
    global scratch
    set tree [file join $scratch trim_record_$summary]
    file delete -force $tree
    file mkdir $tree/scripts $tree/records $tree/trim
    foreach script {trim_search.tcl trim_record.tcl write_codes.tcl} { file copy scripts/$script $tree/scripts }
    foreach index {0 1 2 3 4} corner {tt ss ff sf fs} {
        set folder $tree/run/spec/trim/$corner
        file mkdir $folder
        file copy tests/cases/trim_steps_code4.csv $folder/steps.csv
        set text [trim::read_text tests/cases/trim_summary_$summary.txt]
        regsub -line {^process_index: .*$} $text "process_index: $index" text
        trim::write_text $folder/summary.txt $text
    }
    set exit_code 0
    set here [pwd]
    cd $tree
    if {[catch {exec tclsh scripts/trim_record.tcl run "make trim" tt ss ff sf fs 2>@1} message options]} {
        set exit_code [lindex [dict get $options -errorcode] 2]
    }
    cd $here
    return [list $exit_code $tree]
}
check trim_record_writes_codes {
    lassign [run_record code4] exit_code tree
    expect_equal $exit_code 0 "exit status"
    foreach index {0 1 2 3 4} { expect_equal [trim_code_for $tree/trim/codes.sp $index] 4 "code $index" }
    set record [trim::read_text $tree/records/trim.md]
    expect_equal [regexp -all -line {^\| 1.08 V \| 125 C \| 104.7 \| 108.8 \|$} $record] 5 "side by side rows"
}
check trim_record_refuses_bad_runs {
    foreach summary {code5 march_short} {
        lassign [run_record $summary] exit_code tree
        expect_equal $exit_code 1 "$summary exit status"
        if {[file exists $tree/trim/codes.csv]} { error "$summary wrote codes.csv" }
    }
}

# mapped sequencer to SPICE
set cells_sp $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set seq_ports {clk rst_n en we a d acc rd wr aq dq}
check seq_spice_kit_pin_order {
    set handle [open build/seq/seq.sp]; set text [read $handle]; close $handle
    if {![regexp -line {^X\d+ (\S+) (\S+) (\S+) (\S+) VDD VSS sg13g2_dfrbpq_1$} $text -> q clock data reset]} {
        error "no sg13g2_dfrbpq_1 with six pins"
    }
    expect_equal $reset RST_N "reset pin"
    if {![regexp -line {^\.subckt seq CLK RST_N EN WE A0 A1 A2 A3 D0 } $text]} { error "port order" }
}
check seq_spice_refuses_unknown_cell {
    set handle [open build/seq/seq_mapped.json]; set text [read $handle]; close $handle
    set json [file join $scratch seq_unknown.json]
    set handle [open $json w]
    puts $handle [string map {sg13g2_xor2_1 sg13g2_nokit_1} $text]
    close $handle
    expect_error {exec tclsh scripts/seq_spice.tcl $json $cells_sp [file join $scratch unknown.sp] {*}$seq_ports} "not in"
}
check seq_spice_refuses_wrong_ports {
    expect_error {exec tclsh scripts/seq_spice.tcl build/seq/seq_mapped.json $cells_sp [file join $scratch ports.sp] clk rst_n en} "differ"
}

# own rule measurement on small layouts
proc run_rules {case} {
    set status [catch {exec tclsh layout/rules.tcl tests/cases/rules_$case.mag} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { error "rules crashed: $output" }
    }
    set figures [dict create exit $code]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}
proc expect_rules {case want} {
    set figures [run_rules $case]
    dict for {name value} $want {
        if {![dict exists $figures $name]} { error "$name not printed" }
        expect_equal [dict get $figures $name] $value $name
    }
}
check rules_tie_just_inside {
    expect_rules tie_inside {exit 0 lu_b_worst_um 19.900 lu_b_violations 0}
}
check rules_tie_just_outside {
    expect_rules tie_outside {exit 1 lu_b_worst_um 20.100 lu_b_violations 1}
}
check rules_tie_worst_either_order {
    expect_rules tie_order_a {exit 0 lu_b_worst_um 15.000}
    expect_rules tie_order_b {exit 0 lu_b_worst_um 15.000}
}
check rules_tie_skips_n_active_in_well {
    expect_rules tie_well {exit 0 lu_b_worst_um 10.000}
}
check rules_tie_none_fails {
    expect_rules tie_none {exit 1 lu_b_worst_um inf lu_b_violations 1}
}
check rules_metal1_wide_just_inside {
    expect_rules m1_inside {exit 0 wide_space_pairs 1 wide_space_violations 0 wide_space_worst_margin_um 0.010}
}
check rules_metal1_wide_just_outside {
    expect_rules m1_outside {exit 1 wide_space_violations 1 wide_space_worst_margin_um -0.010}
}
check rules_metal1_short_run_and_narrow_line_not_checked {
    expect_rules m1_short_run {exit 0 wide_space_pairs 0}
    expect_rules m1_narrow {exit 0 wide_space_pairs 0}
}
check rules_metal2_worst_either_order {
    expect_rules m2_order_a {exit 0 wide_space_pairs 2 wide_space_worst_margin_um 0.010}
    expect_rules m2_order_b {exit 0 wide_space_pairs 2 wide_space_worst_margin_um 0.010}
}
check rules_metal3_ten_micron_tier {
    expect_rules m3_ten {exit 1 wide_space_violations 1 wide_space_worst_margin_um -0.050}
}
check rules_topmetal2 {
    expect_rules tm2_inside {exit 0 wide_space_pairs 1 wide_space_worst_margin_um 0.100}
    expect_rules tm2_outside {exit 1 wide_space_violations 1 wide_space_worst_margin_um -0.100}
}
check rules_refuse_bad_input {
    foreach case {garbled cut_short hierarchical} { expect_rules $case {exit 2} }
    expect_error {exec tclsh layout/rules.tcl tests/cases/rules_missing.mag} "cannot read"
}

puts ""
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
