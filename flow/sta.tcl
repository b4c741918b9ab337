# Timing of the routed logic at one Liberty corner, with 5% derates from the SDC; power in lock at TT
set corner $::env(CACSAM_CORNER)
set tags [dict create slow SS fast FF typical TT]
set tag [dict get $tags $corner]
foreach group {AO INVBUF OA SIMPLE} {
    set date [expr {$group eq "INVBUF" ? "220122" : "211120"}]
    read_liberty $::env(CACSAM_LIB_DIR)/asap7sc7p5t_${group}_RVT_${tag}_nldm_${date}.lib.gz
}
read_liberty $::env(CACSAM_LIB_DIR)/asap7sc7p5t_SEQ_RVT_${tag}_nldm_220123.lib

read_db $::env(CACSAM_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CACSAM_SDC)
read_spef $::env(CACSAM_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_units
puts "cacsam_corner $corner"
puts "cacsam_setup_slack [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "cacsam_hold_slack [sta::format_time [sta::worst_slack_cmd min] 6]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
check_setup -verbose

if { $corner eq "typical" } {
    report_design_area

    # For comparison only: register outputs and input ports take their activity in lock from the RTL
    # run, tie cells are held constant, and OpenSTA propagates the rest through the gates.
    source $::env(CACSAM_ACTIVITY)
    puts "cacsam_power propagated"
    report_power

    # The figure: every pin from the zero-delay replay of the routed netlist over the same window.
    # read_vcd replaces each annotation above, and a pin that the dump misses keeps its old one or none.
    read_vcd -scope cacsam_replay/dut $::env(CACSAM_VCD)
    report_activity_annotation -report_annotated
    foreach pin [all_registers -output_pins] {
        puts "cacsam_register_pin [get_full_name $pin]"
    }
    puts "cacsam_power simulated"
    report_power
}
puts "cacsam_sta_complete"
