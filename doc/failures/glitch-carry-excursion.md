# Tap 8 excursion across a carry on transistors

Each run of the glitch bench makes one carry on the whole IP with the logic in d_cosim, before its other events. The wrapper ramps the fine code to 124 (carry up) or 3 (carry down) at the coarse code whose delay there is nearest T, and the carry moves the fine code by the logic's first moves, 16 codes down after a step up and 64 codes up after a step down, since no carry has been learned yet. The excursion is the phase error of the first four tap 8 edges after the coarse lines change, less the mean error of the tap 8 edges between the hand-over and the change, where it is largest. The project holds it to 3 ps (design review R14).

Figures from `python3 benches/glitch.py --corner CORNER --jobs 1 --step 3` (transistors, schematic), in ps, positive when tap 8 comes early. The ff stops were run on their own with `--runs stop_high,stop_low`.

| Corner | up, code delay 0 | down, T/4 | up, T/2 | down, 3T/4 |
|---|---|---|---|---|
| tt_0v70_25c | −2.84 | +0.48 | −1.98 | +1.29 |
| ss_0v665_105c | −10.08 | +5.99 | −12.24 | +6.94 |
| ff_0v735_m40c | +1.83 | −0.98 | +1.83 | −0.98 |

At ss a coarse step near fine 127 is worth about 12 fine codes (see the architecture's section on the logic), so the first move up of 16 codes takes back about a third of a step too much, and tap 8 comes late by 10 to 12 ps, while the move of 64 codes after a step down leaves it 6 to 7 ps early. At tt and ff the same moves leave less than 3 ps in the runs above. The model bench's figures for its own row (15.3, 24.4 and 8.8 ps) come from learned moves at other points of the fine range, so they are not the same case.

No fix was made here. The logic's carry (its first moves, the learning, or a carry timed to vddl) is where a fix belongs, and the row stays open with these figures.
