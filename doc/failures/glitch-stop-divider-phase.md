# Reference stop drops the glitch wrapper's last clk_logic edge

The glitch bench's stop_high run at ss_0v665_105c failed with "the wrapper never reached lost, return", first in the clean-clone sign-off run at 48ac120 with the twelve-stage line and the larger detector, and again with the twelve-stage line and the 4-fin detector (`python3 benches/glitch.py --corner ss_0v665_105c --runs stop_high --jobs 1`, schematic). The same run passed on the ten-stage line.

## Cause

After the carry the wrapper waits for two clk_logic edges and only then starts clk_hk, which finds the loss. The hand-over waits for clk_logic to be low and the carry comes two divider edges after it, so the wrapper's last edge comes up to four logic cycles after the 3 ns hand-over. Where it falls inside that span depends on the divider's phase, which has no reset and comes out of the start-up.

In the failed run tap 0 followed the input by 214 ps and clk_logic by 297 ps. clk_logic rose at 2.895 ns, so the hand-over waited until 3.942 ns. The carry came at 6.897 ns and the next edge at 8.899 ns, and the one after it was due from the input's rising edge at 10.6 ns, which the stop (from 10.15 ns) had dropped. The last tap 0 edge before the stop came at 10.315 ns and made no clk_logic edge. The wrapper waited through the whole stop, started clk_hk after the return (clk_logic at 16.881 ns), never saw a loss, and the run ended at its 30 ns limit. The ten-stage line came out of the start-up with another phase of the divider, which hid the hazard. The stop_low run at ss failed the same way in the sign-off run at 48ac120 (clk_logic rose at 6.900 and 8.899 ns after the carry and next at 16.886 ns), but the bench reports only its first failed run. The larger detector has no part in it, because the loss is found from clk_logic alone. With the ten-stage line and the larger detector the stop_high run at ss passed with no reference cycle to spare, the wrapper's second clk_logic edge coming from the last tap 0 rise before the stop.

## Fix

The stop now starts at 11.15 ns, just after the input's rising edge at 11.1 ns, so every input edge up to four logic cycles after the hand-over is kept at any phase of the divider, with a period to spare. A test holds the stop to that. The two stop runs each grow by 1 ns of whole-IP transient.

The run made again on the fix (same command, schematic) found the loss at 14.075 ns and the return at 18.897 ns, and gave a shortest pulse of 44.04% with no runt and a carry excursion of −9.453 ps, in 3.45 CPU minutes for the run.

The whole bench at ss on the fix (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2`, schematic, 26.10 CPU minutes) gave:

| Run | Shortest pulse | Runts | Carry excursion | Loss found, return |
|---|---|---|---|---|
| modes | 45.82% | 0 | +3.633 ps | |
| reset | 45.77% | 0 | −6.627 ps | |
| stop_high | 44.04% | 0 | −9.453 ps | 14.075 ns, 18.897 ns |
| stop_low | 45.85% | 0 | +3.952 ps | 14.075 ns, 18.897 ns |

The reset lead is 9.301 ns. min_output_pulse, glitch_runts and glitch_reset_order are met at ss, and carry_excursion_transistors (9.453 ps against 3 ps) stays an open item.

The two stop runs at the other corners on the fix (`python3 benches/glitch.py --corner CORNER --runs stop_high,stop_low`, schematic) found every loss and return:

| Corner | Run | Shortest pulse | Runts | Carry excursion | Loss found, return |
|---|---|---|---|---|---|
| tt_0v70_25c | stop_high | 45.5% | 0 | +2.731 ps | 13.545 ns, 18.366 ns |
| tt_0v70_25c | stop_low | 47.1% | 0 | −2.356 ps | 13.551 ns, 18.376 ns |
| ff_0v735_m40c | stop_high | 46.32% | 0 | +3.453 ps | 13.039 ns, 17.858 ns |
| ff_0v735_m40c | stop_low | 47.85% | 0 | −2.3 ps | 13.040 ns, 17.864 ns |

The modes and reset runs at tt (`python3 benches/glitch.py --corner tt_0v70_25c --runs modes,reset --jobs 2`) gave 47.24% and 46.38% with no runt, carry excursions of −2.523 and +2.835 ps, and a reset lead of 9.324 ns, so every glitch row but the excursion's is met at all three corners. At ff the same runs (`--corner ff_0v735_m40c --runs modes,reset --jobs 1`) gave 48.37% and 48.1% with no runt, carry excursions of −2.471 and +4.041 ps, and a reset lead of 9.31 ns. The carry excursions at ff in the reset and stop_high runs, +4.041 and +3.453 ps, are over the 3 ps of carry_excursion_transistors, where the clean-clone CI run at 5dbd2d2 with ten stages gave 2.074 ps at ff. The carry and its excursion window end more than 4 ns before the stop, and the reset run has no stop, so the later stop has no part in it. It has not been traced.
