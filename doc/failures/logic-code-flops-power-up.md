# Code flops powered up at a code that stops tap 0

The coarse, fine and DAC flops have no reset, so after power-up they can hold any code. At tt the line on transistors stops tap 0 at (63, 127, 1022), and at ss already at coarse 56 with fine 0 and DAC 0 at 2.0 GHz (model bench's code readings on transistors, branch runs, schematic). clk_logic is tap 0 divided by four, so it never starts. The clk_logic domain's reset can't release without its clock, and the codes move only on clk_logic edges or on the reference monitor's clear, which waited LOSS_CLEAR (256 clk_hk cycles, 5.12 µs). The model bench's power-up case, with the code flops at (63, 127, 1022) before the reset's release, locked 7.272 µs after the release at tt against 3 µs (branch run of `python3 benches/model.py --corner tt_0v70_25c` before the fix, model). Earlier cases missed it because they all start with clk_logic running, so the codes resolve to minimum delay during the reset.

Cause: the only path that clears the codes without clk_logic waited for a long loss, and nothing distinguished a clock that has never run since the reset.

Fix: the reference monitor records the first answer from clk_logic after the chip reset. A loss seen before it clears the codes at once. With tap 0 stopped no output edge passes and oe is in reset, so the clear moves no code under an open output. A loss after clk_logic has answered still waits LOSS_CLEAR. The Icarus reset test clears the codes 7 clk_hk cycles after the release and locks 1.440 µs after it, and the model bench's power-up case locks 2.148 µs after the release at tt and 1.832 µs at ss (branch runs after the fix, model).
