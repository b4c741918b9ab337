# Carry mechanisms

A carry keeps the loop locked through drift. When the fine code has stayed near an end, the coarse code moves one unit and the fine code moves back by a learned move. The coarse bank acts within an edge, while the fine half reaches the line through vddl, a first-order lag of 130 to 640 ps across the corners and codes. With both halves on one clk_logic edge tap 8 moves by 5 to 24 ps against the 3 ps of the static phase error limit (architecture, Logic, and design review, R33). We compared four ways of making a carry in the model with vddl's lag, to choose one before any of them goes to transistors.

| Mechanism | What moves at a carry |
|---|---|
| a, today's | every stage's coarse unit and the whole fine move, on one clk_logic edge |
| b, staged | one counted stage's unit at a time with that step's share of the fine move, with a wait of N logic cycles between steps while the loop settles |
| c, shaped | every stage's unit through a first-order edge of time constant τ_shape, with the whole fine move on the same edge |
| d, slow tracking | a DAC code on a tracking element at the mid nodes, through an RC of τ_track, so that the line's delay moves by s ps, with the coarse code held |

## How the model runs a carry

doc/carry_mechanisms.py follows tap 8 edge by edge, as model/carry.py does for a carry of type a. Each of the eight counted stages takes the line's state at the middle of the edge's pass through it. A stage's delay is D(c_k, f_v)/8 + x(t)/8, where c_k is that stage's coarse code, f_v is the fine code that vddl would give when settled and x is the tracking element's added delay. While a shaped edge is under way c_k is fractional, and the delay is interpolated between the two coarse codes. vddl starts a new relaxation at every fine code change, with the time constant at the new code in the move's direction, from wherever the last one had got to:

D_v(t) = D(f_new) + (D_v(t_0) − D(f_new)) · exp(−(t − t_0)/τ(f_new, direction))

A shaped unit adds w(t) = 1 − exp(−t/τ_shape) of a coarse code, and the tracking element adds x(t) = s · (1 − exp(−t/τ_track)). A logic cycle is four input periods, and every change falls at a code delay of 0, T/4, T/2 or 3T/4 after the first tap 0 edge of its cycle.

The loop is simplified. Once a logic cycle it moves the fine code by one code toward lock, from the mean error of the last two tap 8 edges of the cycle before last, after taking off its own move of the cycle in between, and only while a code would bring tap 8 nearer. It holds in a cycle with a planned fine move and in the cycle after. This loop has no dither, so what it leaves is the carry's own excursion, with a floor of about half a fine code. Rows marked "a code every 4 (16) cycles" let the loop act only that often, which brackets the real loop's integral gain at lock (1/16 of a code a decision).

The excursion of a run is the largest distance of tap 8's error from its mean before the carry, over every edge from the first change to the end of the run, positive when tap 8 is early. The run lasts 24 logic cycles after the last planned change (eight time constants more for d). The line is locked at the carry's first codes, so the period is their delay.

The fine move is learned exactly (the integer code that best holds the delay) or off by one or two codes either way, positive when it overshoots. A staged carry takes at each step the code that holds the line's delay with that many stages moved, plus that step's share of the error; the row "eighths of the move in codes" moves an eighth of the learned move in codes instead. Slow tracking runs either with no fine move at all, so that the loop takes it, or with the fine move spread over the cycles along the expected exponential.

## Inputs and carries

The line tables are the transistor (schematic) tables of the loop bench's step records in tests/cases (loop_step_tt, _ss and _ff), taken on the present blocks, filled as the model bench fills its own. vddl's time constants are those of the model bench at 49a4341 (tt, ff) and 3c624b0 (ss), at fine 8, 72 and 123 of the 2 GHz band, up and down, kept in model/vddl_time_constants.csv. Both come from the same blocks and the same bands (19, 6 and 44).

Each corner has eight carries: the glitch bench's two (up from fine 124 and down from fine 3 at its preset coarse codes), the ends of the logic's carry margin (fine 119 and 127 up, 8 and 0 down) and the largest bit boundary within four codes of the 1.8 to 2.2 GHz lock bands, in both directions.

| Corner | Lock bands | Glitch bench carries | Boundary | Periods of the boundary carries |
|---|---|---|---|---|
| tt_0v70_25c | 12 to 25 | up from 15, down from 21 | 15 to 16 | 490.9 and 445.4 ps |
| ss_0v665_105c | 2 to 10 | up from 3, down from 7 | 7 to 8 | 583.4 and 519.0 ps |
| ff_0v735_m40c | 34 to 54 | up from 39, down from 46 | 31 to 32 | 436.3 and 407.8 ps |

Some boundary carries lie outside 1.8 to 2.2 GHz at the corner's own delays. They stand for a carry that drift has brought to the boundary, but the model keeps the corner's table and does not scale it.

## Results

Generated by `python3 doc/carry_mechanisms.py --jobs 2` at bfc52cf, when the script still stood in model/, from the model (63 s on two cores). Its tests run with `pytest doc/test_carry_mechanisms.py`. Each cell is the signed worst over the corner's carries of that direction and the four code delays, with the fine move exact, off by up to one code and off by up to two. The last column is the worst over all six cells.

| Mechanism | tt up | tt down | ss up | ss down | ff up | ff down | worst |
|---|---|---|---|---|---|---|---|
| a, both halves on one edge | -7.16 / -7.80 / -8.44 | +4.48 / +4.64 / +4.80 | -15.42 / -15.99 / -16.55 | +10.79 / +11.03 / +11.28 | -2.82 / -3.39 / -3.96 | +1.53 / +1.65 / +1.78 | -15.42 / -15.99 / -16.55 |
| b, staged, 1 cycles a step | -1.91 / -3.56 / -5.15 | +1.53 / +1.82 / +1.90 | -3.70 / -5.51 / -7.27 | +2.74 / +3.19 / +3.65 | -1.17 / -2.01 / -2.89 | +0.81 / +0.97 / +1.15 | -3.70 / -5.51 / -7.27 |
| b, staged, 4 cycles a step | -1.90 / -1.93 / -1.97 | +1.53 / +1.53 / +1.55 | -3.61 / -3.61 / -3.66 | +2.73 / +2.73 / +2.73 | -1.17 / -1.30 / -1.69 | +0.81 / +0.81 / +0.82 | -3.61 / -3.61 / -3.66 |
| b, staged, 4 cycles a step, eighths of the move in codes | -2.08 / -2.08 / -2.08 | +1.51 / +1.51 / +1.51 | -3.67 / -3.67 / -3.67 | +2.73 / +2.73 / +2.86 | -1.30 / +1.22 / +1.89 | +0.81 / +0.82 / +0.82 | -3.67 / -3.67 / -3.67 |
| b, staged, 4 cycles a step, loop a code every 16 cycles | -1.90 / -3.55 / -5.15 | +1.53 / +1.82 / +1.90 | -3.66 / -5.47 / -7.27 | +2.73 / +3.19 / +3.64 | -1.17 / -2.01 / -2.89 | +0.81 / +0.97 / +1.15 | -3.66 / -5.47 / -7.27 |
| b, staged, 16 cycles a step, loop a code every 16 cycles | -1.90 / -1.93 / -1.97 | +1.53 / +1.53 / +1.55 | -3.66 / -3.66 / -3.66 | +2.73 / +2.73 / +2.73 | -1.17 / -1.30 / -1.69 | +0.81 / +0.81 / +0.82 | -3.66 / -3.66 / -3.66 |
| c, shaped edge, τ_shape/τ_vddl 0.5 | -3.18 / -3.99 / -4.79 | +2.01 / +2.19 / +2.37 | -5.69 / -6.64 / -7.77 | +4.22 / +4.56 / +4.87 | -1.48 / -2.03 / -2.68 | +0.78 / +0.91 / +1.04 | -5.69 / -6.64 / -7.77 |
| c, shaped edge, τ_shape/τ_vddl 0.7 | -1.97 / -2.81 / -3.75 | +1.09 / +1.27 / +1.46 | -3.23 / -4.29 / -5.53 | +2.32 / +2.67 / +2.94 | -0.96 / -1.62 / -2.31 | +0.46 / +0.59 / +0.73 | -3.23 / -4.29 / -5.53 |
| c, shaped edge, τ_shape/τ_vddl 1 | -0.59 / -1.84 / -3.08 | +0.11 / +0.45 / +0.78 | -0.45 / -1.96 / -3.77 | -0.34 / -0.82 / -1.37 | +0.45 / +1.29 / +2.14 | -0.11 / -0.32 / -0.53 | -0.59 / -1.96 / -3.77 |
| c, shaped edge, τ_shape/τ_vddl 1.4 | +1.85 / +2.82 / +3.86 | -1.34 / -1.57 / -1.81 | +2.49 / +3.52 / +4.72 | -2.66 / -3.08 / -3.52 | +1.09 / +1.78 / +2.53 | -0.58 / -0.76 / -0.93 | -2.66 / +3.52 / +4.72 |
| c, shaped edge, τ_shape/τ_vddl 2 | +3.50 / +4.50 / +5.52 | -2.79 / -3.03 / -3.27 | +5.40 / +6.49 / +7.60 | -5.27 / -5.71 / -6.15 | +1.98 / +2.66 / +3.35 | -1.21 / -1.39 / -1.57 | +5.40 / +6.49 / +7.60 |

Slow tracking with no fine move has no learned move, so each cell holds one figure.

| Mechanism | tt up | tt down | ss up | ss down | ff up | ff down | worst |
|---|---|---|---|---|---|---|---|
| d, tracking 1 ps, τ 10 ns, no fine move | -0.86 | +0.32 | -1.00 | +0.32 | -0.69 | +0.34 | -1.00 |
| d, tracking 2 ps, τ 10 ns, no fine move | -1.07 | +0.80 | -1.36 | +0.75 | -0.87 | +0.98 | -1.36 |
| d, tracking 3 ps, τ 10 ns, no fine move | -1.30 | +1.49 | -1.79 | +1.39 | -1.31 | +1.78 | -1.79 |
| d, tracking 5 ps, τ 10 ns, no fine move | -2.17 | +3.11 | -2.44 | +2.95 | -1.57 | +3.51 | +3.51 |
| d, tracking 1 ps, τ 30 ns, no fine move | -0.83 | +0.18 | -1.00 | +0.18 | -0.60 | +0.18 | -1.00 |
| d, tracking 2 ps, τ 30 ns, no fine move | -0.96 | +0.31 | -1.21 | +0.29 | -0.73 | +0.25 | -1.21 |
| d, tracking 3 ps, τ 30 ns, no fine move | -1.09 | +0.39 | -1.37 | +0.37 | -0.83 | +0.63 | -1.37 |
| d, tracking 5 ps, τ 30 ns, no fine move | -1.13 | +1.24 | -1.58 | +1.04 | -1.13 | +1.84 | +1.84 |
| d, tracking 1 ps, τ 100 ns, no fine move | -0.81 | +0.11 | -1.00 | +0.12 | -0.57 | +0.08 | -1.00 |
| d, tracking 2 ps, τ 100 ns, no fine move | -0.85 | +0.15 | -1.15 | +0.16 | -0.60 | +0.12 | -1.15 |
| d, tracking 3 ps, τ 100 ns, no fine move | -0.90 | +0.18 | -1.20 | +0.20 | -0.63 | +0.17 | -1.20 |
| d, tracking 5 ps, τ 100 ns, no fine move | -0.97 | +0.28 | -1.30 | +0.29 | -0.73 | +0.24 | -1.30 |
| d, tracking 2 ps, τ 30 ns, no fine move, loop a code every 4 cycles | -1.15 | +0.90 | -1.27 | +0.84 | -0.89 | +1.11 | -1.27 |
| d, tracking 5 ps, τ 30 ns, no fine move, loop a code every 4 cycles | -1.38 | +3.39 | -1.58 | +3.24 | -1.38 | +3.76 | +3.76 |
| d, tracking 2 ps, τ 100 ns, no fine move, loop a code every 4 cycles | -0.87 | +0.19 | -1.15 | +0.23 | -0.68 | +0.27 | -1.15 |
| d, tracking 5 ps, τ 100 ns, no fine move, loop a code every 4 cycles | -1.13 | +1.47 | -1.30 | +1.24 | -0.83 | +2.10 | +2.10 |
| d, tracking 2 ps, τ 30 ns, no fine move, loop a code every 16 cycles | -1.15 | +1.60 | -1.27 | +1.55 | -1.15 | +1.70 | +1.70 |
| d, tracking 5 ps, τ 30 ns, no fine move, loop a code every 16 cycles | -3.01 | +4.46 | -3.16 | +4.42 | -3.41 | +4.61 | +4.61 |
| d, tracking 2 ps, τ 100 ns, no fine move, loop a code every 16 cycles | -0.87 | +0.97 | -1.30 | +0.89 | -0.87 | +1.18 | -1.30 |
| d, tracking 5 ps, τ 100 ns, no fine move, loop a code every 16 cycles | -1.33 | +3.54 | -1.54 | +3.40 | -1.33 | +3.88 | +3.88 |

Slow tracking with the fine move spread along the exponential, exact, one code and two codes off:

| Mechanism | tt up | tt down | ss up | ss down | ff up | ff down | worst |
|---|---|---|---|---|---|---|---|
| d, tracking 1 ps, τ 10 ns, fine move along the exponential | +1.07 / +1.29 / +2.68 | -0.13 / -0.24 / -0.34 | +1.29 / -2.93 / +3.19 | +0.22 / -0.29 / -0.43 | -0.69 / +1.46 / -1.81 | -0.17 / +0.18 / -0.25 | +1.29 / -2.93 / +3.19 |
| d, tracking 2 ps, τ 10 ns, fine move along the exponential | -1.07 / +1.64 / -2.98 | +0.20 / +0.33 / +0.46 | -1.07 / +2.15 / -3.61 | -0.32 / +0.38 / +0.55 | +0.68 / +1.23 / +1.46 | +0.26 / +0.29 / +0.43 | -1.07 / +2.15 / -3.61 |
| d, tracking 3 ps, τ 10 ns, fine move along the exponential | -0.99 / +1.64 / +2.12 | +0.34 / +0.43 / +0.57 | -1.47 / +2.06 / -4.29 | +0.48 / +0.57 / +0.71 | -0.95 / +1.17 / +2.31 | +0.35 / +0.46 / +0.54 | -1.47 / +2.06 / -4.29 |
| d, tracking 5 ps, τ 10 ns, fine move along the exponential | -1.05 / +1.93 / +2.77 | +0.59 / +0.75 / +0.86 | -1.48 / -2.44 / +3.77 | +0.84 / +0.89 / +1.03 | +1.21 / +1.56 / +2.02 | +0.65 / +0.71 / +0.77 | -1.48 / -2.44 / +3.77 |
| d, tracking 1 ps, τ 30 ns, fine move along the exponential | +1.09 / +1.65 / -2.18 | -0.14 / +0.18 / -0.21 | +1.35 / -2.82 / -3.04 | -0.16 / -0.19 / -0.22 | +1.13 / +1.48 / -1.69 | -0.16 / -0.17 / -0.18 | +1.35 / -2.82 / -3.04 |
| d, tracking 2 ps, τ 30 ns, fine move along the exponential | +2.13 / +1.70 / +2.13 | -0.25 / -0.26 / -0.26 | +1.81 / +2.93 / -3.39 | -0.33 / -0.34 / -0.35 | +0.98 / +1.28 / +1.61 | +0.21 / +0.28 / +0.33 | +2.13 / +2.93 / -3.39 |
| d, tracking 3 ps, τ 30 ns, fine move along the exponential | +1.31 / +1.68 / +2.20 | +0.29 / +0.36 / +0.44 | +2.83 / +2.18 / +2.83 | -0.36 / +0.43 / +0.51 | +0.85 / +1.43 / +1.24 | +0.34 / +0.42 / +0.51 | +2.83 / +2.18 / +2.83 |
| d, tracking 5 ps, τ 30 ns, fine move along the exponential | +1.65 / +2.05 / +1.92 | +0.53 / +0.65 / +0.76 | +2.85 / +2.49 / +2.34 | +0.75 / +0.87 / +0.99 | +1.26 / +1.40 / +1.16 | +0.59 / +0.63 / +0.67 | +2.85 / +2.49 / +2.34 |
| d, tracking 1 ps, τ 100 ns, fine move along the exponential | +1.10 / +1.67 / +2.39 | -0.16 / -0.19 / -0.20 | +1.38 / -2.77 / -3.01 | -0.16 / -0.22 / -0.24 | +1.16 / +1.49 / -1.64 | -0.16 / -0.17 / -0.18 | +1.38 / -2.77 / -3.01 |
| d, tracking 2 ps, τ 100 ns, fine move along the exponential | +2.21 / +1.71 / +2.21 | -0.29 / -0.27 / -0.27 | +2.76 / +2.98 / -3.30 | -0.33 / -0.34 / -0.36 | +1.13 / +1.30 / +1.61 | -0.19 / -0.19 / -0.20 | +2.76 / +2.98 / -3.30 |
| d, tracking 3 ps, τ 100 ns, fine move along the exponential | +1.62 / +2.33 / +2.21 | -0.30 / -0.30 / -0.29 | +2.93 / +2.24 / +2.93 | -0.40 / -0.41 / -0.41 | +1.45 / +1.48 / +1.32 | -0.19 / -0.20 / -0.20 | +2.93 / +2.33 / +2.93 |
| d, tracking 5 ps, τ 100 ns, fine move along the exponential | +2.27 / +2.06 / +1.95 | -0.35 / -0.36 / -0.37 | +2.96 / +2.55 / +2.53 | -0.40 / -0.41 / -0.41 | +1.42 / +1.55 / +1.54 | +0.51 / +0.55 / +0.57 | +2.96 / +2.55 / +2.53 |

As a check, the same run puts the glitch bench's four carries through model/carry.py with the logic's first moves (16 codes up, 64 down), as the model bench does. At tt it reads +6.86 and +6.77 ps up (coarse 15 to 16, fine 124 to 108) and −5.08 and −5.07 ps down (21 to 20, fine 3 to 67). The model bench's figures on the glitch bench's own tables, with the carry up from coarse 16, are +6.89, +7.08, −5.38 and −5.37 ps (Loop model, Results). The unit tests also hold mechanism a of the study to model/carry.py within 0.01 ps over the first four edges.

## Choice

Only slow tracking without a fine move meets 3 ps with margin at every corner, and it does so with no learned move at all. With s = 2 ps a code and τ_track of 30 to 100 ns the worst is 1.15 to 1.21 ps, and it stays at 1.15 to 1.70 ps when the loop moves a code only every 4 or 16 cycles. What is left is about half a fine code at the top of the fine range (0.8, 1.0 and 0.6 ps at tt, ss and ff on these tables) plus the loop's latency on the slope. A 5 ps step outruns a slow loop near fine 0, where a code is only 0.1 to 0.2 ps, and reaches 3.8 ps with a code every 4 cycles and 4.6 ps with a code every 16. Spreading the fine move along the exponential does not help. At the top of the range a code is 1.1 to 2.3 ps, so a planned code and the loop's own code race each other, and an error of two codes costs up to 4.3 ps at ss. Staged carries stay within 2 ps at tt and ff and are nearly blind to the learned move's error, as long as the loop corrects each step before the next (4 cycles a step with a code a cycle, or 16 cycles a step with a code every 16). At ss they reach 3.6 ps even with an exact move. A stage's unit there is about 3 ps at the top of the fine range and arrives within an edge, while its share of the fine move is one or two codes of 2.2 ps that follow vddl at about 640 ps, so the lag of one step and half a code add up. A shaped edge meets 3 ps only if τ_shape follows vddl's to better than 30% (at 0.7 times it gives 3.23 ps at ss with an exact move) and the move is learned to one code (1.96 ps at a ratio of 1, 3.77 ps with two codes of error). Because τ_vddl spans 130 to 640 ps, a fixed τ_shape sees ratios of about 0.45 to 2.2, and at 0.5 or 2 it already gives 5.4 to 5.7 ps at ss with an exact move. Today's carry gives 15.4 ps at ss with an exact move.

Each mechanism costs something different. A staged carry needs the unary tracking bank of design review R30, about 30 units a rail, with a code line for every counted stage, so eight thermometer codes instead of one. The sequencer then runs eight steps with a wait, learns a move for each step's share of the bend in the fine curve, and defers a hold until the carry is done (R36). The bank's 720 switches already doubled the line deck's CPU time (failure note: Tracking bank of unary switched units too slow to simulate), and staging adds only wires to that. At ss it would also need the smaller header units near the top code that the fine-step target asks for. A shaped edge keeps one line a unit but needs an edge shaper on every unit line whose time constant follows vddl's across codes and corners, in practice a replica of the header and vddl's decoupling. It also needs the learned move to within a code, and the logic's learning is off by several codes on the model bench's carries today. Slow tracking needs a DAC, an RC of 30 to 100 ns and a tracking element on the mid nodes. The one-device element of that failure note, a long-gate MOS capacitance a rail on a control node, moved the line by 131 to 180 ps with about 24 devices in twelve stages. The fast corner needs about 300 ps of range. At 2 ps a code that is about 150 codes, an 8-bit DAC, and more if the DAC's weights cannot follow the element's gain, which changes about threefold across its range. The coarse code would then move only with the outputs gated, which also keeps the bank's kick (R30, R32) out of tracking. The sequencer's carry becomes a DAC step with no learned move, issued often enough to beat the drift (the model bench's carry case ramps the line by 70 ps in 8 µs, a step of 2 ps every 230 ns).

The model picks slow tracking without a fine move, with a step of about 2 ps at tap 8 and τ_track between 30 and 100 ns. It is the only mechanism that keeps margin at ss and the only one that does not depend on the learned move. Its control node is a new analog input to every stage, so its noise and ripple must be checked for jitter before the element goes into the stage.

## Not modelled

- The bank's kick when a unit turns on under a high rail (R30, R32), and the DAC's own glitches.
- Mismatch between stages, so the staged steps are taken as equal units.
- The loop's own dither and the real ALGC gain. The loop here has no dither and moves one code a cycle at most, with runs at a code every 4 and 16 cycles as brackets.
- Successive tracking steps, and the tracking element's gain changing along its range or with its code.
- The real step at a bit boundary. The tables are filled from fine 0 at a few coarse codes, so a boundary carry differs from any other only by its codes and period.
- vddl's time constants are measured with steps of 8 and 16 codes at the 2 GHz band and applied to moves of any size at every coarse code.
- The spacing error between taps while a staged carry is under way, and the output pulse widths.
- No mechanism was run on transistors.
