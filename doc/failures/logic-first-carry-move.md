# First carry move at each corner

A carry before any has been learned uses the fixed first move, and no single value fits the three corners. On the line tables that the model bench measured (tt, ss and ff, filled between the measured bands), the fine move that keeps tap 8 in place at 2.0 GHz is 9 to 20 codes up at tt, 20 to 38 at ss and 9 to 10 at ff, and 54 to 78 codes down across the corners. The fine curve is steep near code 127 (0.5 to 1.4 ps a code) and flat near code 0 (0.1 to 0.2 ps a code), so an error in the step up costs far more.

The mirror of the logic was run on these tables with three cycles of latency, an ideal sampler and a drift of 1 ps/µs in each direction. With the first moves at 16 up and 48 down, the first carry moved tap 8 by −4.2 ps up at tt, +4.4 ps up at ss and −13.4 ps down at ss, with every later carry within 2.1 ps. Moving the first step down to 64 codes gave −7.5 ps down at ss and +1.5 and +2.0 ps down at tt and ff. A first step up of 24 codes made tt and ff worse (−10.2 and −6.6 ps), so it stays at 16. These are static differences of the line delay across the carry, not the transient that the glitch bench measures, and the first carry up at ss and down at ss still miss 3 ps.

On transistors at ss the first move up of 16 codes leaves tap 8 5.4 ps late once the transient of the carry has passed, and the first move down of 64 codes leaves it 3.9 ps early. With the RC on the coarse lines of that run's attempts, 16 codes up left it 3.8 ps late and 22 codes 1.5 ps early. These come from carries run alone on the glitch bench (Tap 8 excursion across a carry on transistors). A move of 22 codes up would overshoot at ff, where the tables give 9 to 10.
