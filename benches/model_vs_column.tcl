#!/usr/bin/env tclsh
# Model against the extracted column

set root [file normalize [file join [file dirname [info script]] ..]]

# convert a SPICE number with an optional scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# grounded capacitance in fF on each named net of a subcircuit, coupling counted to ground
proc net_capacitance {netlist cell nets} {
    if {[catch {open $netlist} handle]} { error "cannot read $netlist" }
    set text [read $handle]
    close $handle
    set inside 0
    set found 0
    set totals [dict create]
    foreach net $nets { dict set totals $net 0.0 }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string equal -nocase [lindex $words 1] $cell]}]
            if {$inside} { set found 1 }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match c* $first]} { continue }
        if {[llength $words] < 4} { error "capacitor line cut short: $line" }
        lassign $words name plus minus value
        set farads [spice_number $value]
        foreach net $nets {
            if {$plus eq $net || $minus eq $net} {
                dict set totals $net [expr {[dict get $totals $net] + $farads * 1e15}]
            }
        }
    }
    if {!$found} { error "no subcircuit $cell in $netlist" }
    dict for {net total} $totals {
        if {$total <= 0} { error "no capacitance on $net in $cell" }
    }
    return $totals
}

# "name = number" lines of an ngspice log; an error line or a missing name fails
proc read_figures {log names} {
    if {[catch {open $log} handle]} { error "cannot read $log" }
    set text [read $handle]
    close $handle
    set failure {^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|no such command|is not a valid|Undefined parameter|Unable to open|Too (few|many) parameters}
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp $failure $line]} { error "[file tail $log]: $line" }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "[file tail $log]: $name is not a number: $value"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "[file tail $log]: no $name" }
    }
    return $figures
}

# split slope S and start t_on from two (gap, split) points: split = S * (gap - t_on)
proc fit_split {gap_a split_a gap_b split_b} {
    if {$gap_a == $gap_b} { error "the two SAE delays are equal" }
    set slope [expr {($split_b - $split_a) / ($gap_b - $gap_a)}]
    if {$slope <= 0} { error "the split does not grow with the SAE delay" }
    set start [expr {$gap_a - $split_a / $slope}]
    return [list $slope $start]
}

# latch decision time t = t_ref + tau * ln(v_ref / v) through two points
proc fit_sense {v_a t_a v_b t_b v_ref} {
    if {$v_a <= 0 || $v_b <= 0 || $v_ref <= 0} { error "sense inputs must be positive" }
    if {$v_a == $v_b} { error "the two sense inputs are equal" }
    set tau [expr {($t_a - $t_b) / log($v_b / $v_a)}]
    if {$tau <= 0} { error "the decision is not faster at the larger input" }
    set t_ref [expr {$t_a - $tau * log($v_ref / $v_a)}]
    return [list $t_ref $tau]
}

proc error_pct {model reference} {
    if {$reference <= 0} { error "reference is not positive: $reference" }
    return [expr {100.0 * abs($model - $reference) / $reference}]
}

proc mean {args} {
    return [expr {[tcl::mathop::+ {*}$args] / double([llength $args])}]
}

# copy a deck into the run folder behind its title, with the corner, cells and parameters
proc compose_deck {source target includes parameters} {
    global root
    if {[catch {open $source} handle]} { error "cannot read $source" }
    set lines [split [read $handle] \n]
    close $handle
    set text [list [lindex $lines 0]]
    foreach path $includes { lappend text ".include $path" }
    dict for {name value} $parameters {
        lappend text ".param $name = $value" ".csparam $name = $value"
    }
    foreach line [lrange $lines 1 end] {
        lappend text [string map [list {$ROOT} $root] $line]
    }
    set handle [open $target w]
    puts $handle [join $text \n]
    close $handle
}

proc run_spice {deck log names} {
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "[file tail $deck] failed: $message (see $log)"
    }
    set figures [read_figures $log $names]
    puts "[file rootname [file tail $deck]]: [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $figures
}

proc trim_code {codes index} {
    if {[catch {open $codes} handle]} { error "cannot read $codes" }
    set text [read $handle]
    close $handle
    if {![regexp {\.param trim_code = \{([^\}]*)\}} $text -> expression]} { error "no trim_code in $codes" }
    set code [expr [string map [list process_index $index] $expression]]
    if {![string is integer -strict $code] || $code < 0 || $code > 7} { error "bad trim code $code" }
    return $code
}

proc main {{mode full}} {
    global root env
    if {$mode ni {full model}} { error "unknown mode '$mode' (full or model)" }
    set model_only [expr {$mode eq "model"}]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS_INDEX PDK_ROOT} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set folder $env(SIGNOFF_DIR)
    # nested decks name the project's files by $ROOT, which ngspice takes from the environment
    set env(ROOT) $root
    set cells_sp $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $cells_sp]
    foreach path $includes {
        if {![file readable $path]} { error "cannot read $path" }
    }
    set code [trim_code $root/trim/codes.sp $env(SIGNOFF_PROCESS_INDEX)]
    puts "trim code $code"

    # wiring of one column from its extraction
    set wiring [net_capacitance $env(SIGNOFF_NETLIST) column {WL0 SAE PCH_B WDEN Q bl blb}]
    set loads [dict create \
        c_wl [dict get $wiring WL0] c_sae [dict get $wiring SAE] c_pch [dict get $wiring PCH_B] \
        c_wden [dict get $wiring WDEN] c_q [dict get $wiring Q] \
        c_bl [dict get $wiring bl] c_blb [dict get $wiring blb]]

    # periphery: clock to ACC and the word line at code 0, WLEN to SAE at code 7
    compose_deck $root/benches/model_periphery.sp $folder/model_periphery.sp $includes $loads
    set names {}
    foreach figure {clk_acc_0 acc_wlen_0 wlen_wl_0} { lappend names ${figure}_15 ${figure}_25 }
    lappend names wlen_sae_7_35
    set periphery [run_spice $folder/model_periphery.sp $folder/model_periphery.log $names]
    set get [list apply {{figures name} {dict get $figures $name}}]
    foreach {parameter figure} {t_clk_acc clk_acc_0 t_wlen acc_wlen_0 t_decode wlen_wl_0} {
        set $parameter [mean [{*}$get $periphery ${figure}_15] [{*}$get $periphery ${figure}_25]]
    }
    set t_wlen_sae [{*}$get $periphery wlen_sae_7_35]

    # column: split at two SAE delays
    compose_deck $root/benches/model_column.sp $folder/model_column.sp $includes $loads
    set column [run_spice $folder/model_column.sp $folder/model_column.log \
        {gap_early split_early gap_late split_late}]
    lassign [fit_split [dict get $column gap_early] [dict get $column split_early] \
        [dict get $column gap_late] [dict get $column split_late]] s_split t_on

    # sense amplifier: offset, decision time at two splits, output time
    set v_low 50.0
    set v_high 200.0
    compose_deck $root/benches/model_sense.sp $folder/model_sense.sp $includes \
        [dict merge $loads [dict create v_low $v_low v_high $v_high]]
    set names {sense_offset line_0}
    foreach input {low high} {
        foreach figure {rise_decide rise_q fall_decide fall_q} { lappend names sense_${figure}_$input }
        lappend names line_7_$input
    }
    set sense [run_spice $folder/model_sense.sp $folder/model_sense.log $names]
    set t_tap [expr {([dict get $sense line_0] - [dict get $sense line_7_low]) / 7.0}]
    # Q is timed at its slower edge, as read_path takes the later of its two reads
    foreach input {low high} {
        set rise [dict get $sense sense_rise_q_$input]
        set fall [dict get $sense sense_fall_q_$input]
        if {$rise >= $fall} {
            set decide($input) [dict get $sense sense_rise_decide_$input]
            set total($input) $rise
        } else {
            set decide($input) [dict get $sense sense_fall_decide_$input]
            set total($input) $fall
        }
    }
    lassign [fit_sense $v_low $decide(low) $v_high $decide(high) $v_low] t_sense_ref tau_sense
    set t_out [mean [expr {$total(low) - $decide(low)}] [expr {$total(high) - $decide(high)}]]
    set v_offset [expr {abs([dict get $sense sense_offset])}]

    # transistors: read_path with the extracted column, unless the model alone is asked for
    if {!$model_only} {
        compose_deck $root/benches/read_path.sp $folder/read_path.sp $includes {}
        set transistors [run_spice $folder/read_path.sp $folder/read_path.log {t_access_ns split_mv}]
    }

    # model: the same sequence in Icarus
    set parameters [dict create t_clk_acc $t_clk_acc t_wlen $t_wlen t_decode $t_decode \
        t_wlen_sae $t_wlen_sae t_tap $t_tap s_split $s_split t_on $t_on v_offset $v_offset \
        t_sense_ref $t_sense_ref tau_sense $tau_sense v_sense_ref $v_low t_out $t_out]
    set handle [open $folder/model_parameters.sv w]
    puts $handle "module model_parameters;"
    dict for {name value} $parameters { puts $handle "    defparam model_vs_column_tb.dut.$name = $value;" }
    puts $handle "endmodule"
    close $handle
    set image $folder/model_vs_column_tb.vvp
    if {[catch {exec iverilog -g2012 -o $image -P model_vs_column_tb.TRIM_CODE=$code \
            $root/benches/model_vs_column_tb.sv $folder/model_parameters.sv \
            $root/model/clinch_array.sv $root/rtl/seq.sv} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image > $folder/model.log 2>@1} message]} {
        error "the model run failed: $message (see $folder/model.log)"
    }
    set model [read_figures $folder/model.log {model_t_access_ns model_split_mv read_failures}]

    # figures
    foreach name [dict keys $parameters] {
        puts "$name = [format %.6g [dict get $parameters $name]]"
    }
    set t_model [dict get $model model_t_access_ns]
    set split_model [dict get $model model_split_mv]
    set failures [dict get $model read_failures]
    puts "trim_code = $code"
    puts "model_read_failures = $failures"
    puts "model_split_mv = [format %.2f $split_model]"
    if {$model_only} return
    set t_transistors [dict get $transistors t_access_ns]
    set split_transistors [dict get $transistors split_mv]
    puts "column_split_mv = [format %.2f $split_transistors]"
    puts "column_t_access_ns = [format %.4f $t_transistors]"

    # A split at or below zero on the transistors has no relative error: the split row stays
    # unmeasured, which fails it, while the model's own figures stand.
    if {$split_transistors > 0} {
        puts "split_error_pct = [format %.3f [error_pct $split_model $split_transistors]]"
    } else {
        puts "model_vs_column: read_path's split is not positive: no split error"
    }

    # A model that reads a word wrong has no access time, so its access error stays unprinted
    # and the agreement row goes unmeasured, which fails it.
    if {$failures != 0} {
        puts "model_vs_column: the model read $failures words wrong: no access time"
        return
    }
    puts "model_t_access_ns = [format %.4f $t_model]"
    puts "access_error_pct = [format %.3f [error_pct $t_model $t_transistors]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} message]} {
        puts "model_vs_column: error: $message"
        exit 1
    }
}
