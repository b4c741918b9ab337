# Tap 8 excursion across a carry on transistors

Each run of the glitch bench makes one carry on the whole IP with the logic in d_cosim, before its other events. The wrapper ramps the fine code to 124 (carry up) or 3 (carry down) at the coarse code whose delay there is nearest T, and the carry moves the fine code by the logic's first moves, 16 codes down after a step up and 64 codes up after a step down, since no carry has been learned yet. The excursion is the phase error of the first four tap 8 edges after the coarse lines change, less the mean error of the tap 8 edges between the hand-over and the change, where it is largest. The project holds it to 3 ps (design review R14).

Figures from `python3 benches/glitch.py --corner CORNER --jobs 1 --step 3` (transistors, schematic), in ps, positive when tap 8 comes early. The ff stops were run on their own with `--runs stop_high,stop_low`.

| Corner | up, code delay 0 | down, T/4 | up, T/2 | down, 3T/4 |
|---|---|---|---|---|
| tt_0v70_25c | −2.84 | +0.48 | −1.98 | +1.29 |
| ss_0v665_105c | −10.08 | +5.99 | −12.24 | +6.94 |
| ff_0v735_m40c | +1.83 | −0.98 | +1.83 | −0.98 |

Most of the miss at ss is the moment when the two halves of the carry reach the line. In a run of the carry alone (the carry up at T/2 with `--carry-only`, see below), tap 8 jumps to −12.24 ps on the first edge after the coarse lines change and then sits at −5.4 ps, before the loop has moved the code. So about 7 ps is the transient while vddl settles and about 5 ps is the error of the first move, which at ss is about four codes short (attempts 2 and 3 below give 0.9 ps a code there) (the model bench's tables give 20 to 38 codes up at ss against the 16 used). At tt and ff both parts are smaller, because the coarse step is smaller there (it is 19.5 ps at ss in the glitch bench's own characterisation).

## Attempts

Every attempt below is the carry up from coarse 8 at fine 124 at ss_0v665_105c with the code delay at T/2, the case that gave −12.24 ps, and for the changes that act on it the carry down from coarse 10 at fine 3 with the code delay at 3T/4 (+6.94 ps in the bench). Each carry was simulated alone with the wrapper's carry-only script, which `python3 benches/glitch.py --corner ss_0v665_105c --jobs 1 --runs stop_high,stop_low --carry-only` runs (about 3.2 CPU minutes a carry), in a copy of the tree that carried the change. The excursion is the bench's own (four tap 8 edges after the first coarse line change), and the settled figure is the mean of the tap 8 edges 2 to 4.5 ns after the change, before the loop has moved the code. Where the fine lines move ahead of the coarse lines (attempts 1 and 5 to 7), the mean is taken over the edges before the fine lines move and the window starts there, and the bench's own reading, whose mean runs up to the coarse change, is given beside it. Figures in ps, transistors, schematic.

1. Fine move half a logic cycle ahead of the coarse switch. The copy of the wrapper delayed the coarse lines by 1 ns behind the fine lines, which is what a falling-edge register on the coarse code would give. The up carry read +14.21 ps (the bench reads +12.90), worse than before and of the other sign. Tap 8 had already taken about 70% of the fine move 0.65 ns after the fine lines changed, so the line ran short for most of that half cycle. The fine half acts faster than the model assumes (see Tap 8 excursion across a carry).
2. Coarse lines slowed to vddl's pace. The copy of the deck drove each coarse line through 35 kΩ with 10 fF to ground at the line's input, so the bank switches turn on over about 0.4 ns, like vddl at the top of the fine range. The up carry read −5.68 ps and settled at −3.8 ps, so the transient above the move error fell from about 7 ps to about 2 ps. The down carry read −13.09 ps (+6.94 without the RC) on its first edge and settled at +3.9 ps, as without the RC. Going from coarse 10 to 9, bit 1 turns off while bit 0 turns on, and a falling gate reaches the switch's threshold later than a rising one (c0 passed 0.2 V at 6.81 ns on its way up, c1 at 7.17 ns on its way down). For about 0.35 ns the bank held both bits (code 11, a step above the code before the carry) while vddl had already moved.
3. The RC of attempt 2 with the first move up at 22 codes instead of 16. The up carry read −0.73 ps and settled at +1.5 ps, which meets 3 ps. The down carry is that of attempt 2, so the row still misses.
4. A lighter RC (15 kΩ with 10 fF) and the first move up at 22 codes. The up carry read −5.59 ps (settling at +0.8 ps), and the down carry read −3.47 ps on its first edge and +4.35 ps on the next, settling at +4.0 ps. The first move down of 64 codes leaves +3.9 to +4.0 ps in every down run, so it is short by roughly 15 codes where a code is worth about 0.25 ps.
5. A fine sequence on the half-cycle grid of clk_logic, with no RC and the first move up at 22 codes. The copy of the wrapper put the fine code 30% of the way to its target at the carry's edge, moved the coarse code half a cycle later with the fine code at 140% of the move, and gave the fine code its target another half cycle later (fine 124, then 118, 94 and 102). This is the best sequence of a first-order model of vddl on that grid, and it needs falling-edge registers in the logic. The up carry read +4.93 ps (bench +4.49), settling at +0.5 ps.
6. As attempt 5 with 15% ahead (fine 121, 94, 102): +3.37 ps (bench +3.21). The edge after the coarse switch read −2.52 ps and the one after the final code +3.37 ps.
7. As attempt 6 with 125% at the switch (fine 121, 97, 102): −4.14 ps (bench −4.30), on the edge after the coarse switch.

| Change | Up, first four edges | Up, settled | Down, first four edges | Down, settled |
|---|---|---|---|---|
| none | −12.24 | −5.4 | +6.94 | +3.9 |
| 1: fine 1 ns ahead | +14.21 | −5.1 | | |
| 2: RC 35 kΩ | −5.68 | −3.8 | −13.09 | +3.9 |
| 3: RC 35 kΩ, first move up 22 | −0.73 | +1.5 | −13.09 (as 2) | +3.9 |
| 4: RC 15 kΩ, first move up 22 | −5.59 | +0.8 | +4.35 | +4.0 |
| 5: fine 30%, 140%, 100% a half cycle apart, move 22 | +4.93 | +0.5 | | |
| 6: fine 15%, 140%, 100%, move 22 | +3.37 | +0.5 | | |
| 7: fine 15%, 125%, 100%, move 22 | −4.14 | +0.4 | | |

None of these went into the product. Attempt 1 is worse on transistors at once. Attempts 2 to 4 change the line, which every line-derived row would have to pass again at every corner, and no single RC served both directions at ss. Attempts 5 to 7 come no closer than 3.37 ps for one carry at one phase of the input, with a shape and a move set by hand for it. A first move of 22 codes up would also overshoot at ff, where the tables give 9 to 10.

## Analysis

The coarse step at ss is 19.5 ps and the row allows 3 ps, so the two halves of a carry must track each other to about 15% of their response. With both halves on one clk_logic edge the bank acts within one edge and vddl with a time constant of about 0.4 ns (2.5 mS of header into 1.1 pF at the top of the range), and averaging over the 0.5 ns that an edge spends in the line leaves about 36 to 60% of the step on the first tap 8 edges. clk_logic only offers edges 1 ns apart. A first-order model of vddl with a time constant of 0.3 to 0.45 ns, which gives the 7 ps transient of the run above, says that the best sequence on that grid (about a third of the move half a cycle early, about 140% at the switch, the final code half a cycle later) still leaves a fifth to a quarter of the step, 4 to 5 ps at ss, before any error of the move. Attempts 5 to 7 bear this out on transistors. With the move right for this carry, the shape trades the edge after the coarse switch against the edge after the final code, and the best of them reads 3.37 ps. A product sequence would need that shape and the move to hold at every corner, in both directions and at every phase of the input, so the logic alone can't keep tap 8 within 3 ps at ss.

Attempt 3 points the way for the up carry. The coarse drive must be shaped like vddl's response, with on and off switching equal so that a carry across a bit boundary never passes through a neighbouring code (for example thermometer-coded low bits, or switch gates driven so that turning on and turning off cross the threshold at the same moment), and the first move must follow the corner, for example from the fine codes that acquisition spends on a band. That is a change to the line and the logic together, and it would need the line, glitch, loop and mismatch benches again at every corner.
