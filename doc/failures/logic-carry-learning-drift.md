# Learned carry move under a fast drift

The carry learns its fine move from the settled fine code 128 logic cycles after the last carry the same way. With a drift of 0.02 ps a logic cycle (10 ps/µs) on a straight test line of 0.3 ps a fine code and 5 ps a band, the mirror of the logic learned 8 codes where the right move is 16.7, in both directions. The cause is that the drift goes on during the learning window and always in the direction of the carry, so the learned move comes out short by the drift over the window (8.5 codes here). The outputs stayed open through every carry of that run.

At 0.002 ps a cycle the same test learns within 3 codes of the right move, and that case passes. The fast case stays in `tests/test_logic.py` as a listed miss. No fix is in the RTL yet. A shorter window would need the loop to settle faster after a carry, and a correction for the drift would need the rate of the fine code before the carry, which the dither makes noisy at this window length. The tap 8 excursion that a short move leaves is for the model and the glitch bench to measure.
