# Logic flow: a flop with two asynchronous controls, and the detector inputs' delay

The first run of flow/run.sh stopped in synthesis. The reference monitor's clk_logic copy of the loss had an asynchronous set (the loss) and an asynchronous reset, and the SystemVerilog front end of the flow's Yosys (read_slang) refuses a flop with more than one asynchronous load. Writing the reset as the load's value instead left a $_ALDFF_ cell that the ASAP7 mapping does not take.

Fix: the two flops keep the loss as their one asynchronous set and take the chip reset synchronously. lost_set is cleared at once by reset_hk_n, and the clk_logic edges that release reset_logic_n clear the flops, so they read 0 when the domain leaves reset as before. Verilator's SYNCASYNCNET warning is waived around that block with the reason beside it. The logic bench (26 cases, the reset cases among them) and the Icarus reset test pass on the new RTL.

The first routed run then missed setup at the slow corner by 114 ps at the clock tree stage, on the path from the late input through the loop filter to the thermometer code, with input delays of 30% of the period. The detector's sampling flops run on clk_logic delayed by about 75 ps and the sampler's snapshot moves half a reference period after ref, so both change 80 to 250 ps after the clk_logic pin. With input delays of 250 ps (max) and 50 ps (min) from the blocks' own timing, the routed logic met setup by 0.101 ns at slow (flow run of e19d98f's configuration) and 0.107 ns in the clean-clone CI run at 5dbd2d2.
