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
proc seeds_of {case} { trim::read_seeds tests/cases/trim_seeds_$case.csv }
check trim_first_code_four {
    set steps [steps_of wrong_read]
    expect_equal [trim::first_code $steps scaled] 4 "scaled code"
    expect_equal [trim::smallest_split $steps scaled 4] 104.7 "scaled split"
    expect_equal [trim::smallest_split $steps nominal 4] 108.8 "nominal split"
    expect_equal [trim::status_at $steps scaled 6 {1.08 125}] wrong "wrong read"
}
check trim_code_needs_both_wirings {
    set steps [steps_of nominal_short]
    expect_equal [trim::code_passes $steps {nominal scaled} 4] 0 "code 4, both wirings"
    expect_equal [trim::code_passes $steps scaled 4] missing "code 4, scaled alone"
    expect_equal [trim::first_code $steps {nominal scaled}] 3 "code"
    expect_equal [trim::first_code $steps {scaled nominal}] 3 "code, wirings in the other order"
    expect_equal [trim::thinnest_end $steps {nominal scaled} 3] {1.08 -40 nominal 181.9} "thinnest end"
    expect_error {trim::thinnest_end $steps {nominal scaled} 4} "code 4 does not pass"
    set failing [trim::failing_run $steps {} 4]
    expect_equal [dict get $failing split_mv] 83.7 "failing run of code 4"
    expect_equal [dict get $failing wiring] nominal "its wiring"
    expect_error {trim::failing_run $steps {} 3} "code 3 has no failing run"
    expect_equal [dict get [trim::failing_run [steps_of wrong_read] {} 6] status] wrong "wrong read of code 6"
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
    expect_equal [trim::first_code [steps_of no_code]] -1 "code"
    expect_equal [dict get [trim::decide [steps_of no_code] {} scaled] action] none "decision"
    expect_error {trim::smallest_split [steps_of no_code] scaled 0} "no scaled split"
}
check trim_refuses_bad_tables {
    expect_error {steps_of garbled} "cannot read"
    expect_error {steps_of short_row} "cannot read"
    expect_error {steps_of missing} "no such file"
    expect_error {trim::first_code [steps_of false_pass]} "marked pass at 72.0"
    expect_error {trim::read_seeds tests/cases/trim_steps_guard.csv} "unexpected header"
    set row [dict create wiring scaled code 4 vdd 1.08 temp 125 split_mv 10000 t_access_ns 0 t_sae_ns 0 status error seconds 9 cause x]
    expect_equal [trim::good_row $row] 0 "failed run with a split"
    expect_equal [trim::good_row [dict replace $row status wrong]] 0 "wrong read with a split"
    expect_equal [trim::good_row [dict replace $row split_mv "" status wrong]] 1 "wrong read"
    expect_equal [trim::good_row [dict replace $row split_mv "" seed 0]] 0 "seed 0"
    expect_error {trim::status_at [list [dict replace $row split_mv 120.0 status short]] scaled 4 {1.08 125}} "marked short at 120.0"
}
check trim_end_status {
    expect_equal [trim::end_status {split_mv 90.0} 0] pass "at the limit"
    expect_equal [trim::end_status {split_mv 89.99} 0] short "below the limit"
    expect_equal [trim::end_status {split_mv -120.0} 0] short "negative"
    expect_equal [trim::end_status {split_mv 150.0} 1] error "failed run"
    expect_equal [trim::end_status {t_access_ns 1.8} 0] error "no split"
}

# runs judged from their logs: a wrong read fails the code, a run that cannot finish stops
proc judge_case {case exit_code} {
    set judged [trim::judge_run [trim::read_text tests/cases/trim_log_$case.log] $exit_code]
    return [list [dict get $judged status] [dict get $judged cause]]
}
check trim_judges_runs {
    expect_equal [judge_case good 0] {pass {}} "good run"
    lassign [judge_case wrong_read 1] status cause
    expect_equal $status wrong "wrong read"
    expect_equal $cause "read_path: error: q3 did not fall in the read of W0 and 1 more" "its cause"
    foreach {case exit_code kind} {
        no_op 1 {no operating point: Error: Transient op failed}
        timestep 1 {timestep too small: doAnalyses: TRAN:  Timestep too small}
        no_figure 0 {no figure: no split_mv printed}
        parse_error 1 {ngspice error: Error: unknown subckt}
        failed_measure 0 {ngspice error: Error: measure  bl0}
        good 139 {crash: ngspice exit status 139}
        good {killed by SIGSEGV} {crash: ngspice killed by SIGSEGV}
        wrong_read 0 {ngspice error: read failures with exit status 0}
        no_figure 1 {ngspice error: exit status 1}
    } {
        lassign [judge_case $case $exit_code] status cause
        expect_equal $status error "$case, exit $exit_code"
        if {![string match "$kind*" $cause]} { error "$case, exit $exit_code: cause '$cause', expected '$kind'" }
    }
}

# a run that cannot finish stops the corner, at a nominal end or at a seed
check trim_stops_on_run_that_cannot_finish {
    expect_error {trim::first_code [steps_of code4]} "code 6 at 1.08 V, 125 C, scaled wiring could not finish: read_path"
    expect_error {trim::first_code [steps_of none]} "code 3 at 1.08 V, 125 C, scaled wiring could not finish: doAnalyses"
    expect_error {trim::decide [steps_of no_figure] {} {scaled nominal}} "code 6 at 1.08 V, 125 C, scaled wiring could not finish: no figure"
    expect_error {trim::decide [steps_of timestep] {} {scaled nominal}} "code 4 at 1.08 V, -40 C, scaled wiring could not finish: timestep too small"
    expect_error {trim::decide [steps_of guard] [seeds_of no_op] {scaled nominal}} \
        "seed 4 of code 4 at 1.08 V, 125 C, scaled wiring could not finish: no operating point"
}

# mismatch guard: the seeds run at the candidate's thinnest end, one code slower if they fail
check trim_guard_passes_at_first_code {
    set steps [steps_of guard]
    set decision [trim::decide $steps {} {scaled nominal}]
    expect_equal $decision {action seeds code 4 wiring scaled vdd 1.08 temp 125 seeds {1 2 3 4 5 6 7 8 9 10}} "seeds asked"
    expect_equal [trim::decide $steps [seeds_of guard_pass] {scaled nominal}] {action done code 4} "decision"
    set worst [trim::worst_seed [seeds_of guard_pass] 4]
    expect_equal [list [dict get $worst seed] [dict get $worst split_mv]] {7 91.2} "worst seed"
    expect_equal [trim::decide [lrange $steps 0 5] {} {scaled nominal}] {action nominal code 4 wiring nominal vdd 1.08 temp -40} "next end"
}
check trim_guard_low_seed_steps_slower {
    set steps [steps_of guard_step]
    set seeds [seeds_of low]
    expect_equal [trim::decide $steps $seeds {scaled nominal}] {action done code 3} "decision"
    expect_equal [trim::first_code $steps {scaled nominal}] 4 "candidate"
    expect_equal [trim::decide [lrange $steps 0 10] [lrange $seeds 0 6] {scaled nominal}] \
        {action nominal code 3 wiring scaled vdd 1.08 temp 125} "after seed 7"
    expect_equal [trim::decide [lrange $steps 0 10] [lrange $seeds 0 5] {scaled nominal}] \
        {action seeds code 4 wiring scaled vdd 1.08 temp 125 seeds {7 8 9 10}} "before seed 7"
    expect_equal [trim::decide $steps [lrange $seeds 0 6] {scaled nominal}] \
        {action seeds code 3 wiring scaled vdd 1.08 temp 125 seeds {1 2 3 4 5 6 7 8 9 10}} "seeds of code 3"
    set failing [trim::failing_run $steps $seeds 4]
    expect_equal [list [dict get $failing seed] [dict get $failing split_mv]] {7 84.2} "failing run of code 4"
    expect_equal [dict get [trim::worst_seed $seeds 3] split_mv] 138.4 "worst seed of code 3"
    expect_error {trim::worst_seed $seeds 4} "seed 8 of code 4 has no finished run"
}
check trim_guard_wrong_read_steps_slower {
    set steps [steps_of guard_step]
    set seeds [seeds_of wrong_read]
    expect_equal [trim::decide $steps $seeds {scaled nominal}] {action done code 3} "decision"
    expect_equal [trim::decide [lrange $steps 0 10] [lrange $seeds 0 2] {scaled nominal}] \
        {action nominal code 3 wiring scaled vdd 1.08 temp 125} "after the wrong read"
    set failing [trim::failing_run $steps $seeds 4]
    expect_equal [list [dict get $failing seed] [dict get $failing status]] {3 wrong} "failing run of code 4"
}
check trim_guard_seeds_at_thinnest_end_only {
    set moved [lmap row [seeds_of guard_pass] { dict replace $row temp -40 }]
    expect_error {trim::decide [steps_of guard] $moved {scaled nominal}} "not at the code's thinnest end"
}

# mismatch header, as signoff makes its samples
check trim_header_mismatch {
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set header "* ss\n.lib $models/cornerMOSlv.lib mos_ss\n.lib $models/cornerMOShv.lib mos_ss\n.lib $models/cornerRES.lib res_wcs\n.lib $models/cornerCAP.lib cap_wcs\n.lib $models/cornerHBT.lib hbt_wcs\n.lib $models/cornerDIO.lib dio_ss\n.option seed=1 \n.temp -40\n.param vdd=1.08\n"
    set want "* ss\n.lib $models/cornerMOSlv.lib mos_ss_mismatch\n.lib $models/cornerMOShv.lib mos_ss_mismatch\n.lib $models/cornerRES.lib res_wcs_mismatch\n.lib $models/cornerCAP.lib cap_wcs_mismatch\n.lib $models/cornerHBT.lib hbt_wcs_mismatch\n.lib $models/cornerDIO.lib dio_ss\n.option seed=2\n.temp -40\n.param vdd=1.08\n"
    expect_equal [trim::header_mismatch $header 2] $want "seed 2 header"
    expect_error {trim::header_mismatch "* ss\n.lib $models/cornerMOSlv.lib mos_ss\n" 2} "0 .option seed lines"
    expect_error {trim::header_mismatch ".option seed=1\n" 2} "no MOS library"
    expect_error {trim::header_mismatch $header 0} "not a positive integer"
    set lib [file join $scratch trim_no_mismatch.lib]
    trim::write_text $lib ".LIB mos_ss\n.ENDL mos_ss\n"
    expect_error {trim::header_mismatch ".lib $lib mos_ss\n.option seed=1\n" 2} "no section mos_ss_mismatch"
}

# the sense amplifier's offset from sa_offset sample folders
proc offset_folder {name corner vdd temp count {figure 1}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    set offsets [split [string trim [trim::read_text tests/cases/trim_offsets.txt]] \n]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set run [file join $folder ${corner}_temp_${temp}_vdd_${vdd}_sample_$sample]
        file mkdir $run
        trim::write_text $run/run.sp "* run at $corner, $vdd V, $temp C, res wcs, cap wcs, hbt wcs\n.option seed=$sample\n"
        set log "No. of Data Rows : 412\n"
        if {$figure} { append log "offset_mv = [lindex $offsets [expr {$sample - 1}]]\n" }
        trim::write_text $run/run.log $log
    }
    return $folder
}
check trim_offset_guard {
    set offsets [trim::read_offsets [offset_folder trim_offsets ss 1.08 125 40] ss 1.08 125]
    expect_equal [llength $offsets] 40 "samples"
    lassign [trim::offset_guard $offsets] mean sigma guard
    expect_equal [format %.4f $mean] 4.5137 "mean"
    expect_equal [format %.4f $sigma] 9.8137 "sigma, as signoff gives it"
    expect_equal [format %.3f $guard] 63.396 "abs(mean) + 6 sigma"
    expect_error {trim::read_offsets [offset_folder trim_offsets ss 1.08 125 40] ss 1.08 -40} "did not run at ss, 1.08 V, -40 C"
    expect_error {trim::read_offsets [offset_folder trim_offsets ss 1.08 125 3 0] ss 1.08 125} "no single offset_mv"
    expect_error {trim::read_offsets [file join $scratch trim_no_offsets] ss 1.08 125} "no sa_offset samples"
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

# scripts/trim.tcl at one corner, with a stand-in for ngspice that answers from a table of runs
proc run_trim {table jobs} {
    global scratch env
    set bin [file join $scratch trim_bin]
    file mkdir $bin
    trim::write_text $bin/ngspice {#!/usr/bin/env tclsh
set handle [open [lindex $argv end]]; set text [read $handle]; close $handle
if {[string match "March C-*" $text]} { puts "march_bits_correct = 1280\nmarch_bits_read = 1280"; exit 0 }
regexp -line {^\.param trim_use = (\d+)$} $text -> code
regexp -line {^\.param vdd=(\S+)$} $text -> vdd
regexp -line {^\.temp (\S+)$} $text -> temp
set seed -
if {[regexp -line {_mismatch$} $text]} { regexp -line {^\.option seed=(\d+)$} $text -> seed }
set wiring [expr {[regexp -line {^\.include \S*cells_scaled\.spice$} $text] ? "scaled" : "nominal"}]
set handle [open $env(TRIM_FAKE_TABLE)]; set table [read $handle]; close $handle
foreach line [split $table \n] {
    if {[string index $line 0] eq "#" || [string trim $line] eq ""} continue
    set result [lindex $line end]
    set match 1
    foreach want [lrange $line 0 4] got [list $code $seed $vdd $temp $wiring] {
        if {$want ne "*" && $want ne $got && !([string is double -strict $want] && [string is double -strict $got] && $want == $got)} { set match 0 }
    }
    if {!$match} continue
    if {[regexp {^log:(\S+):(\d+)$} $result -> log status]} {
        set handle [open [file join $env(TRIM_FAKE_CASES) $log]]; puts -nonewline [read $handle]; close $handle
        exit $status
    }
    puts "t_access_ns = 2.3\nsplit_mv = $result\nwl_glitch_mv = 15.2\nt_sae_ns = 1.5"
    exit 0
}
puts "fake ngspice: no run for $code $seed $vdd $temp $wiring"
exit 3
}
    file attributes $bin/ngspice -permissions 0755
    set out [file join $scratch trim_run_[file rootname [file tail $table]]_$jobs]
    file delete -force $out
    file mkdir $out
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    trim::write_text $out/header.spice "* ss\n.lib $models/cornerMOSlv.lib mos_ss\n.lib $models/cornerRES.lib res_wcs\n.lib $models/cornerCAP.lib cap_wcs\n.option seed=1 \n.temp -40\n.param vdd=1.08\n.param process_index=1\n"
    set settings [list PATH $bin:$env(PATH) TRIM_FAKE_TABLE [file normalize $table] TRIM_FAKE_CASES [file normalize tests/cases] \
        TRIM_SEED_JOBS $jobs SIGNOFF_NETLIST [file normalize tests/cases/trim_column.spice] SIGNOFF_HEADER $out/header.spice \
        SIGNOFF_DIR $out SIGNOFF_CORNER ss SIGNOFF_CAP wcs SIGNOFF_PROCESS_INDEX 1]
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [expr {[info exists env($name)] ? [list $env($name)] : ""}]
        set env($name) $value
    }
    set exit_code 0
    if {[catch {exec tclsh scripts/trim.tcl 2>@1} output options]} {
        set exit_code [lindex [dict get $options -errorcode] 2]
    }
    foreach {name value} $saved {
        if {$value eq ""} { unset env($name) } else { set env($name) [lindex $value 0] }
    }
    set summary [dict create]
    foreach line [split [trim::read_text $out/summary.txt] \n] {
        if {[regexp {^(\w+): (.*)$} $line -> name value]} { dict set summary $name $value }
    }
    return [list $exit_code $summary [trim::read_steps $out/steps.csv] [trim::read_seeds $out/seeds.csv] $output]
}
check trim_script_steps_slower_on_a_low_seed {
    lassign [run_trim tests/cases/trim_fake_step.txt 1] exit_code summary steps seeds output
    expect_equal $exit_code 0 "exit status"
    expect_equal [dict get $summary code] 3 "recorded code"
    expect_equal [dict get $summary candidate] 4 "candidate"
    expect_equal [dict get $summary thinnest] "1.08 V, 125 C, scaled wiring" "thinnest end"
    expect_equal [dict get $summary seed_split_mv] 150.0 "worst seed"
    expect_equal [llength $steps] 19 "nominal runs"
    expect_equal [lmap row $seeds { dict get $row seed }] {1 2 3 4 5 6 7 1 2 3 4 5 6 7 8 9 10} "seeds in the order run"
    expect_equal [dict get [lindex $seeds 6] status] short "seed 7 of code 4"
    expect_equal [dict get $summary march_bits_correct] 1280 "March C-"
    if {![string match "*trim ss: seed 7 of code 4 at 1.08 V, 125 C, scaled wiring: split 84.2 mV, short*" $output]} {
        error "no progress line for seed 7"
    }
}
check trim_script_runs_seeds_at_once {
    lassign [run_trim tests/cases/trim_fake_step.txt 3] exit_code summary steps seeds
    expect_equal $exit_code 0 "exit status"
    expect_equal [dict get $summary code] 3 "recorded code"
    expect_equal [llength [trim::seeds_of $seeds 3]] 10 "seeds of code 3"
    set ran [lsort -integer [lmap row [trim::seeds_of $seeds 4] { dict get $row seed }]]
    if {[lrange $ran 0 6] ne {1 2 3 4 5 6 7}} { error "seeds of code 4 are $ran" }
}
check trim_script_stops_on_run_that_cannot_finish {
    lassign [run_trim tests/cases/trim_fake_stop.txt 1] exit_code summary steps seeds
    expect_equal $exit_code 1 "exit status"
    expect_equal [dict get $summary code] -1 "code"
    if {![string match "seed 4 of code 4 at 1.08 V, 125 C, scaled wiring could not finish: no operating point: *" [dict get $summary stopped]]} {
        error "stopped is '[dict get $summary stopped]'"
    }
    expect_equal [dict get [lindex $steps 1] status] wrong "wrong read of code 6"
    expect_equal [lmap row $seeds { dict get $row status }] {pass pass pass error} "seeds"
    expect_equal [dict get [lindex $seeds 3] split_mv] "" "no split kept from the failed run"
    if {[dict exists $summary march_bits_correct]} { error "March C- ran" }
}

# trim record and codes from a run folder, in a scratch tree; each corner takes the named
# steps, seeds and summary cases
proc run_record {name cases {offsets 40}} {
    global scratch
    set tree [file join $scratch trim_record_$name]
    file delete -force $tree
    file mkdir $tree/scripts $tree/records $tree/trim
    foreach script {trim_search.tcl trim_record.tcl write_codes.tcl} { file copy scripts/$script $tree/scripts }
    foreach index {0 1 2 3 4} corner {tt ss ff sf fs} {
        lassign [dict get $cases $corner] steps seeds summary
        set folder $tree/run/spec/trim/$corner
        file mkdir $folder
        file copy tests/cases/trim_steps_$steps.csv $folder/steps.csv
        file copy tests/cases/trim_seeds_$seeds.csv $folder/seeds.csv
        set text [trim::read_text tests/cases/trim_summary_$summary.txt]
        regsub -line {^process_index: .*$} $text "process_index: $index" text
        regsub -line {^corner: .*$} $text "corner: $corner" text
        trim::write_text $folder/summary.txt $text
        if {$offsets} {
            file mkdir $tree/run/offset/$corner/spec
            file rename [offset_folder trim_offsets_$corner $corner 1.08 125 $offsets] $tree/run/offset/$corner/spec/sa_offset
        }
    }
    set exit_code 0
    set here [pwd]
    cd $tree
    if {[catch {exec tclsh scripts/trim_record.tcl run "make trim" "signoff sim signoff/clinch.toml sa_offset --samples 40 -j 8" \
            tt ss ff sf fs 2>@1} message options]} {
        set exit_code [lindex [dict get $options -errorcode] 2]
    }
    cd $here
    return [list $exit_code $tree $message]
}
proc all_corners {steps seeds summary} {
    set cases {}
    foreach corner {tt ss ff sf fs} { dict set cases $corner [list $steps $seeds $summary] }
    return $cases
}
check trim_record_writes_codes {
    lassign [run_record guard [all_corners guard guard_pass guard]] exit_code tree
    expect_equal $exit_code 0 "exit status"
    foreach index {0 1 2 3 4} { expect_equal [trim_code_for $tree/trim/codes.sp $index] 4 "code $index" }
    set record [trim::read_text $tree/records/trim.md]
    expect_equal [regexp -all -line {^\| 1.08 V \| 125 C \| 104.7 \| 118.1 \|$} $record] 5 "side by side rows"
    expect_equal [regexp -all {\| 91.2 mV \(seed 7\) \| 63.4 mV \| 5: 20.6 mV at 1.08 V, 125 C, scaled wiring, short \|} $record] 5 "worst seed, offset and faster code"
    expect_equal [regexp -all -line {^\| 7 \| 91.2 \| 2.30 \| correct \|$} $record] 5 "seed rows"
    expect_equal [regexp -all {the worst is seed 7 with 91.2 mV. The sense amplifier's abs\(mean\) \+ 6 sigma at \w\w, 1.08 V, 125 C is 63.4 mV} $record] 5 "seeds beside the offset"
    expect_equal [regexp -all -line {^\| scaled \| 4 \| 10 \| 1.08 V \| 125 C \| 95.1 \|} $record] 5 "seed runs among the steps"
}
check trim_record_after_a_step_slower {
    lassign [run_record step [all_corners guard_step low guard_step]] exit_code tree
    expect_equal $exit_code 0 "exit status"
    expect_equal [trim_code_for $tree/trim/codes.sp 1] 3 "code"
    set record [trim::read_text $tree/records/trim.md]
    expect_equal [regexp -all {\| 4: 84.2 mV at 1.08 V, 125 C, scaled wiring, seed 7, short \|} $record] 5 "faster code's failing seed"
}
check trim_record_stopped_corner {
    set cases [all_corners guard guard_pass guard]
    dict set cases ss {guard no_op stopped}
    lassign [run_record stopped $cases] exit_code tree message
    expect_equal $exit_code 1 "exit status"
    if {[file exists $tree/trim/codes.csv]} { error "codes.csv written" }
    set record [trim::read_text $tree/records/trim.md]
    expect_equal [regexp -all -line {^\| ss \| wcs \| 1.1 \| stopped \|} $record] 1 "codes row"
    expect_equal [regexp -all {This corner stopped: seed 4 of code 4 at 1.08 V, 125 C, scaled wiring could not finish: no operating point: Error: Transient op failed  timestep too small. The run's deck and log are in runs/scaled_code4_1.08V_125C_seed4/} $record] 1 "which run and why"
    if {![string match "*trim_record: ss: stopped, seed 4 of code 4*" $message]} { error "no failure printed" }
}
check trim_record_refuses_bad_runs {
    foreach {name cases offsets want} {
        code5 {guard guard_pass code5} 40 "summary code 5 differs from the tables' 4"
        march_short {guard guard_pass march_short} 40 "March C- at code 4 failed"
        offsets {guard guard_pass guard} 39 "has 39 samples"
        seeds_cut {guard low guard} 40 "the tables end before a code is recorded"
    } {
        set all [all_corners guard guard_pass guard]
        dict set all tt $cases
        lassign [run_record $name $all $offsets] exit_code tree message
        expect_equal $exit_code 1 "$name exit status"
        if {[file exists $tree/trim/codes.csv]} { error "$name wrote codes.csv" }
        if {![string match "*$want*" $message]} { error "$name: no failure '$want' in '$message'" }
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
set round_parameters {t_clk_acc 0.3 t_wlen 0.4 t_decode 0.1 t_wlen_sae 0.1 t_tap 0.04 s_split 2000.0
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
