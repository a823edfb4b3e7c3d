#!/usr/bin/env tclsh
# Sequencer flow figures
# Usage: tclsh scripts/seq_figures.tcl TIMING_DIR ROUTE_LOG
source [file join [file dirname [info script]] sta_report.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: seq_figures.tcl TIMING_DIR ROUTE_LOG"
    exit 2
}
lassign $argv timing route_log

if {[catch {
    # slack of each check at each corner
    foreach corner {slow fast} {
        set setup($corner) [worst_slack [file join $timing setup_$corner.rpt]]
        set hold($corner)  [worst_slack [file join $timing hold_$corner.rpt]]

        # AQ, DQ, RD and WR must settle before ACC rises: ACC's earliest rise against the
        # latest of the others, each with its own derate
        set acc_rise [arrival [file join $timing acc_rise_$corner.rpt] earliest]
        set settled  [arrival [file join $timing settled_$corner.rpt] latest]
        set order($corner) [format %.3f [expr {$acc_rise - $settled}]]
        puts "seq_flow: $corner setup slack $setup($corner) ns, hold slack $hold($corner) ns"
        puts "seq_flow: $corner ACC rises at $acc_rise ns, the others settle by $settled ns, order slack $order($corner) ns"
    }
    set setup_slack [tcl::mathfunc::min $setup(slow) $order(slow) $order(fast)]
    set hold_slack $hold(fast)
    set violations [route_violations $route_log]
} message]} {
    puts stderr "seq_flow: $message"
    exit 1
}

puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
puts "route_violations = $violations"
