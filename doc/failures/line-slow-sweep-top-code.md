# Line bench loses coarse 63 at 1 GHz with the 12-fin first-inverter PMOS

## Failure

The first line bench run at ss on the long-gate stage with the 12-fin first-inverter PMOS and the 0.616 bank, on the twelve-stage line (`python3 benches/line.py --corner ss_0v665_105c --out build/line_ss_0v665_105c`, schematic, at 15f4a86), stopped with "line_slow: no edge passes the line at codes [(63, 0)]".

## Cause

At ss the codes from 24 up can't pass a 2 GHz input, so the bench measures them at 1 GHz, and (63, 127) at 0.5 GHz where even 1 GHz is too fast. Coarse 63 at fine 0 had always passed at 1 GHz. The weaker PMOS slows the mid node's rising edge, and vddl sat at 0.591 V in that window. In the failed window the mid node of stage 8 reached 0.527 V, against the bench's full-swing level of 90% of vddl (0.532 V), within half a 1 GHz period. Coarse 62 reached 0.533 V and passed. No code that the loop uses is affected: the lock band at ss is coarse 6, and the codes from 24 up never see a 2 GHz input.

## Fix

The bench now measures every code that loses its edge at 1 GHz again at 0.5 GHz, from one code lower and with (63, 127), in the same way as it measures the codes lost at 2 GHz. Every step is still taken between two codes of one sweep. The bench prints the number of codes taken at 0.5 GHz (`coarse_codes_at_0g5ghz`). tests/test_line.py checks the split with a made-up line that loses codes at both periods, a line that keeps every code at 1 GHz, and one that loses a code even at 0.5 GHz, which must fail.

The same run with the change (at 506296d) passed: 361.7 ps at the minimum code and 1668 ps at the top code (0.5 GHz input), largest coarse step 23.58 ps, coarse 63 alone at 0.5 GHz.
