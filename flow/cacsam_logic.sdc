# Cacsam logic: clk_logic (450 to 550 MHz, from the divided line) and clk_hk (50 MHz, always on).
# Times in ps, loads in fF.
set logic_period 1818
set hk_period 20000

create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
create_clock -name clk_hk -period $hk_period [get_ports clk_hk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

# 5% on cells and wires, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# The detector's sampling flops run on clk_logic delayed by about 75 ps, and the sampler's
# snapshot moves half a reference period after ref, which leads clk_logic by 60 to 100 ps.
# Both change between about 80 and 250 ps after the clk_logic pin, so -min keeps 30 ps
# of margin for hold.
set logic_inputs [get_ports {early late snap[*]}]
set_input_delay -clock clk_logic -max 250 $logic_inputs
set_input_delay -clock clk_logic -min 50 $logic_inputs

# codes to the line and the DAC, and enables to the buffers, captured on clk_logic in the line's and buffers' own time
set logic_outputs [get_ports {coarse[*] m[*] u[*] trk[*] trk_fast oe[*] locked}]
set_output_delay -clock clk_logic -max [expr 0.3 * $logic_period] $logic_outputs
set_output_delay -clock clk_logic -min 0 $logic_outputs

# APB on clk_hk
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk_hk -max [expr 0.4 * $hk_period] $apb_inputs
set_input_delay -clock clk_hk -min 20 $apb_inputs
set_output_delay -clock clk_hk -max [expr 0.4 * $hk_period] $apb_outputs
set_output_delay -clock clk_hk -min 0 $apb_outputs

# Both clock domains take rst_n through their own reset synchronisers, so only a bound
# on the asynchronous assertion is kept.
set_max_delay -ignore_clock_latency [expr 0.5 * $logic_period] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The domains meet only at two-flop synchronisers and at buses that the handshake holds
# still while the far side samples them. One clk_logic period bounds each crossing, so the
# handshake's margin of two destination cycles is kept, and hold does not apply.
set_max_delay -ignore_clock_latency $logic_period -from [get_clocks clk_hk] -to [get_clocks clk_logic]
set_max_delay -ignore_clock_latency $logic_period -from [get_clocks clk_logic] -to [get_clocks clk_hk]
set_false_path -hold -from [get_clocks clk_hk] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks clk_hk]
