# Routed sequencer timing at both corners
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc

# The flow's own SDC copies drop set_timing_derate, so time against the committed SDC.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# extract the routed wires
set timing $::env(REPORTS_DIR)/timing
file mkdir $timing
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)

# The flow's rules are nominal: scale wiring by 1.1 at the slow corner and 0.9 at the
# fast one, as the kit's wcs and bcs corners do. Each adjust_rc scales the extracted
# values, not the last adjusted ones.
adjust_rc -res_factor 1.1 -cc_factor 1.1 -gndc_factor 1.1
write_spef $timing/seq_slow.spef
adjust_rc -res_factor 0.9 -cc_factor 0.9 -gndc_factor 0.9
write_spef $timing/seq_fast.spef
foreach corner {slow fast} {
    read_spef -corner $corner $timing/seq_$corner.spef
}

# each check at each corner, and the order of the outputs at ACC's rise
set settled [get_ports {aq[*] dq[*] rd wr}]
foreach corner {slow fast} {
    puts "seq_flow: timing at $corner"
    report_checks -path_delay max -corner $corner -digits 3 > $timing/setup_$corner.rpt
    report_checks -path_delay min -corner $corner -digits 3 > $timing/hold_$corner.rpt
    report_checks -path_delay min -rise_from [get_clocks clk] -rise_to [get_ports acc] \
        -corner $corner -digits 3 > $timing/acc_rise_$corner.rpt
    report_checks -path_delay max -rise_from [get_clocks clk] -to $settled \
        -group_path_count 100 -corner $corner -digits 3 > $timing/settled_$corner.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $timing/electrical.rpt
