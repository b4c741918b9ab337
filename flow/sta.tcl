# Timing of the routed logic at one Liberty corner, with 5% derates from the SDC; power at TT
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
    # inputs toggle at one in ten clock cycles, the tool's default, stated here so the report says it
    set_power_activity -input -activity 0.1
    report_power
}
puts "cacsam_sta_complete"
