# Switching activity of cacsam_logic in lock, transitions per clk_logic cycle, written by flow/activity.py.
if {abs([sta::time_ui_sta [get_property [get_clocks clk_logic] period]] - 1818e-12) > 0.5e-12} {
    error "clk_logic is not the 1818 ps clock of the activity run"
}
set_power_activity -input_ports {early} -activity 0.2 -duty 0.5 -clock clk_logic
set_power_activity -input_ports {late} -activity 0.2 -duty 0.5 -clock clk_logic
set_power_activity -input_ports {rst_n} -activity 0 -duty 1 -clock clk_logic
set_power_activity -pins {filter.a1\[0\]$_DFFE_PN0P_/QN} -activity 0.2 -duty 0.5 -clock clk_logic
set_power_activity -pins {therm.u\[1\]$_DFF_P_/Q} -activity 0 -duty 1 -clock clk_logic
set_power_activity -pins {regs.enable$_DFFE_PN1P_/QN} -activity 0 -duty 0 -clock clk_logic
set_power_activity -pins {filter.a1\[1\]$_DFFE_PN0P_/QN} -activity 0.4 -duty 0.5 -clock clk_logic
set_power_activity -pins {filter.a1\[2\]$_DFFE_PN0P_/QN} -activity 0.4 -duty 0.5 -clock clk_logic
set_power_activity -pins {therm.u\[2\]$_DFF_P_/Q} -activity 0 -duty 1 -clock clk_logic
set_power_activity -pins {filter.a1\[0\]$_DFFE_PN0P__12/H} -activity 0 -duty 1 -clock clk_logic
