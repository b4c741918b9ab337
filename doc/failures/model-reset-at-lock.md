# Reset in the first cycle after the outputs open

The logic bench's case reset_at_lock asserts rst_n about 2 ns after lock, inside the first logic cycle in which oe is set. The outputs close at once, but the codes move to coarse 0, fine 0 at the very next clk_logic edge, 34 ps later, where the architecture wants them held for four cycles while every gate closes. The same reset after 1 µs in lock (case reset_in_lock) moves the codes four cycles later, as it should.

The cause is in the sequencer's closing counter, which clears only on an edge that sees oe set. The edge that opens the outputs still sees oe low, so the counter stays full, and a reset before the next edge finds the gates counted as closed. In the model run the reset came 1966 ps after the edge that set oe (cocotb around the RTL of 05fe733, typical line table).

The fix clears the counter on the edge that opens the outputs as well as on every edge that sees them open, in the RTL and in its mirror. The logic bench then passes every case (failures = 0, `signoff sim signoff/cacsam.toml logic`).
