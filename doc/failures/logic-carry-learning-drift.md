# Learned carry move under a fast drift

The first rule learned the carry's fine move from the settled fine code 128 logic cycles after the last carry the same way. With a drift of 0.02 ps a logic cycle (10 ps/µs) on a straight test line of 0.3 ps a fine code and 5 ps a band, the mirror of the logic learned 8 codes where the right move is 16.7, in both directions. The drift goes on during the learning window and always in the direction of the carry, so the learned move came out short by the drift over the window (8.5 codes here). The outputs stayed open through every carry of that run.

The rule now reads the fine code at the carry (f0) and 64 and 128 cycles after it (f1, f2), and takes the change over the second window as the drift within the first, so the move is f0 − 2 f1 + f2 after a step up and its negative after a step down. On the same line it learns 18 codes going up and 18 going down at 10 ps/µs, and 16 at 2.5 ps/µs, and on a line of 0.1 ps a code it learns 49 to 51 codes against 50 (mirror of the logic, `tests/test_logic.py`). The price is the dither, which now enters three readings instead of two, so the move can be off by 2 codes with no drift at all.
