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
check tester_two_words_full_marks {
    set figures [run_verilog tester_memory {ALGORITHM 2 ALIAS_A2 0} $tester_sources]
    expect_equal [dict get $figures bits_read] 32 bits_read
    expect_equal [dict get $figures bits_correct] 32 bits_correct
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
check trim_code_needs_both_wirings {
    set steps [steps_of nominal_short]
    expect_equal [trim::code_passes $steps {nominal scaled} 4] 0 "code 4, both wirings"
    expect_equal [trim::code_passes $steps scaled 4] missing "code 4, scaled alone"
    expect_equal [trim::first_code $steps {nominal scaled}] 3 "code"
    expect_equal [trim::first_code $steps {scaled nominal}] 3 "code, wirings in the other order"
    expect_equal [trim::thinnest_end $steps {nominal scaled} 3] {1.08 -40 nominal 181.9} "thinnest end"
    expect_error {trim::thinnest_end $steps {nominal scaled} 4} "code 4 does not pass"
    set lowest [trim::lowest_run $steps 4]
    expect_equal [dict get $lowest split_mv] 83.7 "lowest run of code 4"
    expect_equal [dict get $lowest wiring] nominal "its wiring"
    expect_equal [dict get [trim::lowest_run $steps 3] split_mv] 181.9 "lowest run of code 3"
    expect_error {trim::lowest_run [steps_of code4] 6} "code 6 has no finished run"
}
check trim_wirings_thinner_first {
    expect_equal [trim::wirings 1.0] nominal "typ"
    expect_equal [trim::wirings 0.9] {nominal scaled} "bcs"
    expect_equal [trim::wirings 1.1] {scaled nominal} "wcs"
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
    expect_equal [regexp -all {\| 5: 38.2 mV at 1.08 V, 125 C, scaled wiring, short \|} $record] 5 "faster code's lowest run"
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

# sequencer flow: path reports and the router's log
source scripts/sta_report.tcl
check sta_slack_known_answer {
    expect_equal [worst_slack tests/cases/seq_timing/setup_slow.rpt] 0.950 "worst slack"
}
check sta_slack_negative {
    expect_equal [worst_slack tests/cases/sta_violated.rpt] -0.123 "worst slack"
}
check sta_worst_either_order {
    foreach order {a b} {
        set report tests/cases/sta_order_$order.rpt
        expect_equal [worst_slack $report] 0.950 "worst slack of $order"
        expect_equal [arrival $report earliest] 0.846 "earliest arrival of $order"
        expect_equal [arrival $report latest] 1.050 "latest arrival of $order"
    }
}
check sta_refuses_bad_report {
    expect_error {worst_slack tests/cases/sta_missing.rpt} "cannot read"
    expect_error {worst_slack tests/cases/sta_garbled.rpt} "without exactly one slack"
    expect_error {worst_slack tests/cases/sta_no_paths.rpt} "no path"
}
check route_violations_last_iteration {
    expect_equal [route_violations tests/cases/seq_timing/route.log] 0 "violations"
    expect_equal [route_violations tests/cases/drt_stopped.log] 11 "violations"
    expect_error {route_violations tests/cases/drt_cut.log} "no violation count"
}
check seq_figures_known_answer {
    set output [exec tclsh scripts/seq_figures.tcl tests/cases/seq_timing tests/cases/seq_timing/route.log]
    foreach {name value} {setup_slack_ns 0.024 hold_slack_ns 0.142 route_violations 0} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> got]} { error "$name not printed" }
        expect_equal $got $value $name
    }
}
check seq_bench_refuses_missing_model {
    expect_error {exec scripts/seq_bench.sh tests/cases/no_model.sv} "no_model.sv"
}
check seq_bench_refuses_missing_figure {
    expect_error {exec scripts/seq_bench.sh tests/cases/model_stops.sv} "0 lines of failures"
}
check seq_figures_refuse_missing_report {
    set partial [file join $scratch seq_timing_partial]
    file delete -force $partial
    file copy tests/cases/seq_timing $partial
    file delete [file join $partial hold_fast.rpt]
    expect_error {exec tclsh scripts/seq_figures.tcl $partial tests/cases/seq_timing/route.log} "cannot read"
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

# model bench: SPICE numbers, extracted loads, logs, fits and the error figure
namespace eval model_bench { source benches/model_vs_column.tcl }
proc expect_near {got want tolerance what} {
    if {abs($got - $want) > $tolerance} { error "$what is $got, expected $want" }
}
check model_spice_numbers {
    expect_near [model_bench::spice_number 1.5f] 1.5e-15 1e-21 1.5f
    expect_near [model_bench::spice_number 3.0e-16] 3.0e-16 1e-22 3.0e-16
    expect_near [model_bench::spice_number 2Meg] 2e6 1e-6 2Meg
    expect_error {model_bench::spice_number 1.5ff} "not a number"
}
check model_column_wiring {
    set wiring [model_bench::net_capacitance tests/cases/model_caps.sp column {WL0 SAE bl Q}]
    expect_near [dict get $wiring WL0] 1.75 1e-9 WL0
    expect_near [dict get $wiring SAE] 2.75 1e-9 SAE
    expect_near [dict get $wiring bl] 1.30 1e-9 bl
    expect_near [dict get $wiring Q] 0.50 1e-9 Q
}
check model_column_wiring_refuses_bad_input {
    expect_error {model_bench::net_capacitance tests/cases/model_caps.sp column {WL0 PCH_B}} "no capacitance on PCH_B"
    expect_error {model_bench::net_capacitance tests/cases/model_caps.sp array {WL0}} "no subcircuit array"
    expect_error {model_bench::net_capacitance tests/cases/model_caps_cut.sp column {WL0}} "cut short"
    expect_error {model_bench::net_capacitance tests/cases/model_caps_garbled.sp column {WL0}} "not a number"
    expect_error {model_bench::net_capacitance tests/cases/model_missing.sp column {WL0}} "cannot read"
}
set column_figures {gap_early split_early gap_late split_late}
check model_log_figures {
    set figures [model_bench::read_figures tests/cases/model_log_good.log $column_figures]
    expect_near [dict get $figures gap_late] 0.10407 1e-12 gap_late
    expect_near [dict get $figures split_early] 108.836 1e-9 split_early
}
check model_log_refuses_bad_input {
    expect_error {model_bench::read_figures tests/cases/model_log_error.log $column_figures} "error"
    expect_error {model_bench::read_figures tests/cases/model_log_timestep.log $column_figures} "Timestep too small"
    expect_error {model_bench::read_figures tests/cases/model_log_garbled.log $column_figures} "not a number"
    expect_error {model_bench::read_figures tests/cases/model_log_good.log {gap_early t_on}} "no t_on"
    expect_error {model_bench::read_figures tests/cases/model_missing.log $column_figures} "cannot read"
}
check model_split_fit_either_order {
    foreach points {{0.05 75.0 0.10 225.0} {0.10 225.0 0.05 75.0}} {
        lassign [model_bench::fit_split {*}$points] slope start
        expect_near $slope 3000.0 1e-6 "slope of $points"
        expect_near $start 0.025 1e-9 "start of $points"
    }
}
check model_split_fit_refuses_bad_points {
    expect_error {model_bench::fit_split 0.05 75.0 0.05 120.0} "equal"
    expect_error {model_bench::fit_split 0.05 225.0 0.10 75.0} "does not grow"
}
check model_sense_fit_either_order {
    set t_high [expr {0.48 - 0.08 * log(4.0)}]
    foreach points [list [list 50.0 0.48 200.0 $t_high] [list 200.0 $t_high 50.0 0.48]] {
        lassign [model_bench::fit_sense {*}$points 50.0] t_ref tau
        expect_near $t_ref 0.48 1e-9 "t_ref of $points"
        expect_near $tau 0.08 1e-9 "tau of $points"
    }
    lassign [model_bench::fit_sense 50.0 0.48 200.0 $t_high 100.0] t_ref tau
    expect_near $t_ref [expr {0.48 - 0.08 * log(2.0)}] 1e-9 "t_ref at 100 mV"
}
check model_sense_fit_refuses_bad_points {
    expect_error {model_bench::fit_sense 50.0 0.40 200.0 0.48 50.0} "not faster"
    expect_error {model_bench::fit_sense 50.0 0.48 50.0 0.40 50.0} "equal"
    expect_error {model_bench::fit_sense 0.0 0.48 200.0 0.40 50.0} "positive"
}
check model_error_pct {
    expect_near [model_bench::error_pct 1.65 1.50] 10.0 1e-9 "model above"
    expect_near [model_bench::error_pct 1.35 1.50] 10.0 1e-9 "model below"
    expect_near [model_bench::error_pct 68.5 137.0] 50.0 1e-9 "split at half"
    expect_error {model_bench::error_pct 1.0 0.0} "not positive"
}
check model_trim_code {
    expect_equal [model_bench::trim_code trim/codes.sp 0] [trim_code_for trim/codes.sp 0] "tt code"
    expect_error {model_bench::trim_code tests/cases/model_codes_range.sp 0} "bad trim code"
}

# the model against its own equations, through the bench's testbench
proc run_model {parameters} {
    global scratch
    set handle [open [file join $scratch model_parameters.sv] w]
    puts $handle "module model_parameters;"
    dict for {name value} $parameters { puts $handle "    defparam model_vs_column_tb.dut.$name = $value;" }
    puts $handle "endmodule"
    close $handle
    set image [file join $scratch model_vs_column_tb.vvp]
    exec iverilog -g2012 -o $image benches/model_vs_column_tb.sv [file join $scratch model_parameters.sv] \
        model/clinch_array.sv rtl/seq.sv
    set figures [dict create]
    foreach line [split [exec vvp -n $image] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}
set round_parameters {t_clk_acc 0.3 t_wlen 0.4 t_decode 0.1 t_line0 0.5 t_tap 0.04 s_split 2000.0
    t_on 0.02 v_offset 10.0 t_sense_ref 0.4 tau_sense 0.08 v_sense_ref 50.0 t_out 0.1}
check model_follows_its_equations {
    set figures [run_model $round_parameters]
    expect_near [dict get $figures model_split_mv] 200.0 1e-6 model_split_mv
    expect_near [dict get $figures model_t_access_ns] [expr {1.42 - 0.08 * log(4.0)}] 0.0015 model_t_access_ns
    expect_equal [dict get $figures read_failures] 0 read_failures
}
check model_reads_x_below_offset {
    set figures [run_model [dict replace $round_parameters v_offset 250.0]]
    expect_equal [dict get $figures read_failures] 2 read_failures
}

puts ""
if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
