# Out-of-range status lost during the retry searches

In the doubled-wire report the model bench's too_slow case read STATUS.too_slow = 0 at ff_0v735_m40c, with STATUS.state at 1 (search). The case runs an input 30% slower than the longest line for 8 µs from reset and then reads STATUS once. tt and ss read 1.

## Cause

STATUS.too_fast and STATUS.too_slow were decoded from the sequencer's state (4 and 5). An input out of range is searched again every 1024 logic cycles, and each retry passes through close, search and slow_check before it returns to too_slow. That takes about 70 cycles, or 260 ns with a logic cycle of 3.7 ns, and for all of it the status read 0. Whether the single read landed in a retry depended only on the input period, because the sequence runs the same way whatever the line table is as long as no band reaches one period.

We checked this by running the model bench's too_slow case (tb/test_model_cases.py, RTL in Icarus) on the ff line table of the logic bench at several input periods. At 900 and 910 ps the read came in the retry search (state 1, too_slow 0), and at 915 ps in the close state before it (state 0, too_slow 0). From 920 to 980 ps it read state 5 with too_slow 1. The too_fast bit dropped the same way, for 18 cycles over two retries of the logic bench's too-fast input.

## Fix

cacsam_logic now keeps the two status bits in registers of its own on clk_logic, and the sequencer's states are unchanged. A too_fast or too_slow event sets its bit and clears the other. The bits stay set through the retry searches and clear when a search ends in tracking, on lock, on a restart, and in hold, bypass or disabled. With a preset the retry tracks from the preset codes instead of searching, so the bit then stays set until lock. The mirror of the logic has the same registers, and the RTL comparison checks them every cycle.

The logic bench has two cases for this. too_fast_retry and too_slow_retry follow the bit at every clk_logic edge through two retries, and too_slow_retry also reads STATUS while the first retry search runs. Both failed on the RTL before the fix (too_slow dropped for 130 cycles over two retries, and STATUS read 0x100 in the first) and pass after it, where STATUS reads 0x108 in the retry.

## Result

The model bench was run again at ff with doubled wires on the fixed RTL (`signoff sim signoff/cacsam.toml model -D wires=2 --corner ff_0v735_m40c`). Its fitted table gives a longest line of 699.7 ps, so the case runs at 909.6 ps, inside the window found above. The read again came in the retry search, and it now gives STATUS = 0x108 (state 1, too_slow 1), so model_too_slow_flag = 1 and model_too_slow_gated = 0. The model bench at tt gave the same figures as before the fix.
