# Nominal tap spacing set by vddl ripple

With no offsets at all, the mismatch bench's nominal run gave a worst spacing error of 1.057 ps at tt in the clean-clone CI run at 5dbd2d2, against the 0.3 ps that the architecture budgets for the IP's own spacing error. The stage delays alternated in pairs, so the error rode on every seed of the spacing row.

## Cause

Ten stages shared vddl: stage 0, the eight counted stages and the dummy stage 9. Every stage draws a mid node's bank and an output from vddl on each edge, rising or falling, and the falling edge of the input reaches stage k + 4 when the rising edge reaches stage k. With eight stages on vddl, every eighth of the period would carry exactly two edges. Stages 0 and 9 add a third edge in the eighths where taps 0, 1, 4 and 5 switch, so vddl sags there (to its lowest at taps 1 and 5) and recovers in the other four. The ripple has the period T/2 and slows stages 1, 2, 5 and 6 against stages 3, 4, 7 and 8.

A second, smaller term sits at the start of the line. Stage 1 came out 0.44 ps slower than stage 5, which sees the same vddl, and the difference between stage k and stage k + 4 fell from there (0.44, 0.23, 0.11 and 0.07 ps). The input drivers' edge is not a stage's edge, and one stage was not enough to settle it before tap 0.

The tap nets, their dummies, the restorers and the detector, sampler and divider inputs were compared as well. They are alike on every tap (tap 8's lighter dummies make up for the detector's fb input), and they sit on vdd behind the restorers, so none of them moves the stage delays.

## Runs

Every run is the mismatch bench's nominal run alone at tt_0v70_25c (schematic): the lock point from its band characterisation (`lock_point`), the IP with zero offsets (`simulate` with no seed) at the lock codes and 8 codes above for the fine step, and `seed_figures`, as the bench's main does before its seeds. Runs 2 to 5 are at run 1's lock codes (coarse 27, fine 90) and take run 1's fine step (0.537 ps), so they compare the stage delays but their spacing figures are not at a lock. The ripple is the amplitude of vddl's component at twice the input frequency over the last four periods.

| # | Line | Stage delays, stages 1 to 8 (ps) | Ripple at 2/T | nominal_spacing_error_ps |
|---|---|---|---|---|
| 1 | ten stages, as built | 63.370, 62.808, 62.001, 62.206, 62.926, 62.575, 61.889, 62.138 | 2.878 mV | 1.057 (codes 90 and 91) |
| 2 | stages 0 and 9 on an ideal 0.6308 V source | 62.730, 61.314, 61.263, 61.242, 61.210, 61.218, 61.228, 61.212 | 0.048 mV | |
| 3 | twelve stages, two dummies after stage 9 | 64.264, 64.023, 63.842, 63.602, 63.633, 63.669, 63.655, 63.375 | 0.536 mV | |
| 4 | twelve stages, two entry stages ahead of stage 0 | 63.763, 63.560, 63.636, 63.675, 63.650, 63.374, 63.534, 63.639 | 0.554 mV | |
| 5 | run 4 with the missing loads on the untapped rails | 63.824, 63.756, 63.702, 63.664, 63.645, 63.529, 63.588, 63.625 | 0.144 mV | |
| 6 | run 5, at its own lock point (coarse 27, fine 70) | 62.570, 62.444, 62.430, 62.428, 62.421, 62.392, 62.405, 62.411 | 0.113 mV | 0.2457 (codes 71 and 72) |

Run 1 reproduces the clean-clone figure. Run 2 confirms the cause: with stages 0 and 9 off vddl, stages 2 to 8 fall within 0.11 ps of each other. Stage 1 stays long there, because the ideal source sits 12.5 mV below the lighter vddl and stage 0's rails swing less. Runs 3 and 4 take the count to twelve, a multiple of four, which spreads the edges evenly over the period (three in each eighth). Run 4 puts the two stages at the entry and also settles the input edge, so it beats run 3. What is left in run 4 comes from the rails that have no restorer behind them (the entry stages' outputs) or no next stage either (the dummy's outputs), which draw a smaller charge. Gate-only copies of those loads take the ripple down by another factor of four in run 5.

## Fix

The line has twelve stages on vddl: two entry stages, stage 0, the eight counted stages and the dummy. The entry stages' rails carry a restorer input's gate each, and the dummy's rails carry a restorer input's and the next stage's first inverters' gates, all as gate-only devices. The header and its decoupling are unchanged, so vddl at lock stays where it was (0.6307 V in run 6 against 0.6298 V in run 1) and the fine code moves down from 90 to 70.

In run 6 the inner spacings are within 0.072 ps of T/8. The figure then comes from the wrap spacing (ph8 to the next ph1), which takes up the line's shortfall from T at the code below lock and its excess at the code above. That share is 7/8 of the distance to T, so with the fine step of 0.431 ps it came to +0.246 ps at code 71 and −0.131 ps at code 72. It is the code step, not the IP, and with a perfectly even line the figure still lies anywhere from 0.19 to 0.38 ps at tt, depending on where T falls between two codes. The project row nominal_spacing_error (0.3 ps at tt) holds the figure as the bench gives it.

The line bench at ss (`python3 benches/line.py --corner ss_0v665_105c`, schematic) gives 195 ps at the minimum code, 1587 ps at the top code (0.5 GHz input) and a largest coarse step of 21.87 ps, against 194.3 ps, 1535 ps and 21.47 ps in the clean-clone CI run, so line_delay_min, line_delay_max and coarse_step stay met there. The fine range is 3.93 coarse steps, and the line and header draw 0.8596 mW at the 2 GHz lock codes. The line bench at ff_0v735_m40c gives 109.9 to 665.8 ps (643.1 ps at the top code with ten stages). At tt (`python3 benches/line.py --corner tt_0v70_25c`) it gives 143.7 to 1033 ps (1 GHz input at the top code) and 1.534 mW for the line and header at the lock codes, against 1.271 mW with ten stages, because the two stages add a fifth to the line's switched capacitance. The loop bench, which holds the power row, gives 1.909 mW for the IP at tt (failure note: Loop bench loses its last tap 0 edge behind the entry stages).

The jitter bench now counts entry stage 1 as the input stage and ten stage copies behind it. Tap 0 follows its source edge by about 210 ps at ss instead of about 90 ps, which the bench's runs had no room for. Its operating run stopped before the settled edge reached tap 8, and its first vddl step came before the last plain cycle's edge had left tap 8. That edge read 0.8 ps long and set a baseline scatter of 217 fs, under which every line kick counted as quiet and the linearity check read 47%. With the runs 0.4 periods longer and the steps at 0.6 periods after their source edge, the bench at ss (`python3 benches/jitter.py --corner ss_0v665_105c --codes 14 69`, the codes of the failed run's band characterisation) gives rj_ps = 0.3832 ps (0.392 ps in the clean-clone CI run), with 0.3548 ps from the ten stage copies, 0.1106 ps from entry stage 1, a baseline scatter of 42 fs and 15.7% off linear.

A mismatch run on two seeds (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 2 --workers 1`, schematic, 8.9 CPU minutes) gives a worst spacing of 2.946 ps over its 16 spacings (2.666 ps on seed 7001), a stage sigma of 1.664 ps and nominal_spacing_error_ps = 0.2457. The new devices in the line shift every later device's draw, so these seeds are not the draws of the two-seed run in the failure note Tap spacing over mismatch (5.142 ps).

## Band characterisation at ss

The first jitter bench run at ss on the twelve-stage line (`python3 benches/jitter.py --corner ss_0v665_105c`) failed in its band characterisation with "the first code past [500.0] ps moved on every attempt". Coarse 15 read 510.5 ps when it was the first code of a run and 498.4 ps when it followed code 14, so the search swung between codes 15 and 16. The run's first code is held for two periods before its window, and the first edges after the start run slow through the last stages. With the entry stages ahead of tap 0, the third edge's stage 8 (74.1 ps against 62.4 ps later on) fell into that window, and the window takes each stage from the first edge that enters it. The ten-stage line read 491.9 ps in the first window and 491.7 ps later on the same schedule. The band runs now hold their first code for three periods, and the characterisation at ss then reads coarse 15 at 498.4 ps (and coarse 0 at 195.7 ps against 210.6 ps) and finds band 14 in one attempt. Run 6 made again with this change gives the same lock point and the same figures to the last digit.

## Duty cycle

Twelve stages balance the edges only when the input's duty cycle is 50%. Four eighths of the period carry two rising edges and one falling edge and the other four the reverse, which evens out only while every falling edge lies exactly half a period behind a rising one. A run of the bench's servo with a 45% high time (the datasheet's lower limit) shows it:

| # | Line | Input high time | Stage delays, stages 1 to 8 (ps) | Ripple at 1/T and 2/T | nominal_spacing_error_ps |
|---|---|---|---|---|---|
| 7 | ten stages, coarse 27, fine 90 | 45% | 63.474, 62.910, 62.174, 62.722, 63.040, 62.325, 61.873, 62.230 | 1.470 and 2.722 mV | 1.265 (codes 88 and 89) |
| 8 | twelve stages, coarse 27, fine 70 | 45% | 62.735, 62.910, 62.668, 62.577, 62.419, 62.088, 62.392, 62.510 | 2.015 and 0.180 mV | 0.4559 (codes 69 and 70) |
| 9 | twelve stages, stages 1 to 8 alone on vddl and the other four on an ideal 0.6433 V source, coarse 27, fine 90 | 50% | 61.302, 61.259, 61.243, 61.235, 61.215, 61.217, 61.218, 61.219 | 0.044 and 0.011 mV | 0.4886 (codes 108 and 109) |
| 10 | as run 9 | 45% | 61.465, 61.408, 61.392, 61.348, 61.327, 61.352, 61.366, 61.365 | 0.085 and 0.054 mV | 0.4982 (codes 106 and 107) |

Runs 7, 9 and 10 take run 1's fine step and run 8 takes run 6's. Runs 3 to 5 had a 250 ps high time in a 509 ps period and show the same term on a smaller scale (0.35 mV at 1/T against 0.038 mV in run 6). The twelve-stage line still cuts the figure from 1.265 to 0.456 ps at 45%, but misses 0.3 ps there. Only a multiple of eight stages on one supply is free of this. Runs 9 and 10 put the four stages outside the taps on a supply of their own, set to the level that vddl takes with eight stages, and the stage delays stay within 0.14 ps of each other at either duty cycle. Their inner spacings are within 0.114 ps of T/8, and their figures are the code step's share at the wrap spacing (+0.489 and +0.498 ps at the code below), because the codes are not their own lock point. A second header on the same code lines, with half the main one's fins, would feed that supply. It was not built here, because its level must follow vddl to about 1 mV at every corner and code: in run 2 stage 1 came out 1.5 ps longer than the rest with 12.5 mV between the two supplies, of which about 0.4 ps is the unsettled entry edge. The main header would also carry eight stages instead of twelve, which raises vddl and shortens the longest delay at ff (643.1 ps against 610 ps in the clean-clone CI run). Keeping today's level needs two thirds of today's fins in the main header and one third in the new one, which the 4-fin units do not divide into.

## With the resized detector

The detector's larger timing path and the tap dummies that follow it slow every tap net alike, which moves the flip and the tap skew that set the target delay by a few tens of femtoseconds. The mismatch bench over the 30 keyed seeds (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 8`, schematic, at 945302f) then found the nominal lock at coarse 27, fine 70, and gave nominal_spacing_error_ps = 0.4528 ps against 0.3 ps. The fine step there is 0.431 ps, so up to 0.377 ps of the figure is the code step at the wrap spacing. The row stays open until the line's own spread and the code step together fit under 0.3 ps. A smaller fine step near the lock (the plan's finding on the fine step asks for smaller header units near the top code) would help both.

## Back in the blocks

The twelve-stage line was merged once, with the larger detector, and the whole sign-off run on a clean clone of that commit (48ac120, `.ci/run`) met every line row (143.7 to 1033 ps at tt, 195 to 1587 ps at ss, 109.9 to 665.8 ps at ff, coarse step 21.87 ps at ss) and gave 0.3832 ps of random jitter at ss. Two benches failed in that run, and the blocks went back to the ten-stage line for a while. Both failures were the benches' own. The loop bench stopped its transistor run before the tap 0 edge of its last but one input edge, which the entry stages had moved out of the record, and failed at every corner with "stimulus edge 87 is followed by 0 edges before the next" (failure note: Loop bench loses its last tap 0 edge behind the entry stages). The glitch bench's stop_high run at ss failed with "the wrapper never reached lost, return", because the line's start-up left the divider in a phase whose clk_logic edge the reference stop dropped, and the wrapper waited for it through the whole stop (failure note: Reference stop drops the glitch wrapper's last clk_logic edge). It failed in the same way with the 4-fin detector, so the larger detector had no part in it.

With both benches mended, the twelve-stage line is back in the blocks with the 4-fin detector. These runs were made on it (schematic):

| Bench | Command | Figures |
|---|---|---|
| mismatch, nominal run | a driver that calls the bench's `lock_point`, `simulate` with no seed at the lock codes and 8 codes above, and `seed_figures`, at tt_0v70_25c | lock at coarse 27, fine 70; nominal_spacing_error_ps = 0.2463 (codes 71 and 72, +0.2463 and −0.1308 ps at the wrap spacing); stage delays 62.569, 62.445, 62.431, 62.428, 62.419, 62.393, 62.406, 62.411 ps; fine step 0.4311 ps; vddl 0.63074 V |
| loop | `python3 benches/loop.py --corner CORNER` at each corner | locked at every corner; phase_error_ps 0.03604, 0.1303, 0.1363; power_mw 1.909 at tt; step_error_pct 3.304, 10.77, 1.076 |
| line | `python3 benches/line.py --corner ss_0v665_105c` | 195 ps at the minimum code, 1587 ps at the top code (0.5 GHz input), largest coarse step 21.87 ps, fine range 3.996 coarse steps, largest tracked fine step 1.737 ps, line and header 0.9122 mW at the lock codes |
| line | `python3 benches/line.py --corner CORNER` at tt and ff | 143.7 to 1033 ps (1 GHz input at the top code) at tt and 109.9 to 665.8 ps at ff, largest tracked fine step 0.5564 and 0.4659 ps, line and header 1.534 and 2.549 mW at the lock codes |
| jitter | `python3 benches/jitter.py --corner ss_0v665_105c` | rj_ps = 0.3832, baseline scatter 42.13 fs, 15.67% off linear |
| glitch | `python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` | 44.04% shortest pulse (stop_high), no runt, reset lead 9.301 ns, largest carry excursion −9.453 ps |

The nominal run gives the lock point of run 6 and its figure within 0.6 fs. The largest tracked fine step at ss is 1.737 ps against 1.301 ps with ten stages (line bench at af3dad9) and the architecture's target of 1.0 ps. It has not been traced. At tt and ff the largest tracked fine step is 0.5564 and 0.4659 ps (0.556 and 0.744 ps with ten stages).

## Tap 8 and tap 0 lighter than the inner taps

With the long-gate stage on the twelve-stage line, the mismatch bench's nominal run (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 3`, schematic, at 15f4a86) gave 0.5004 ps. Its stage delays lay within 0.18 ps of each other (62.375 to 62.548 ps), but the buffers of taps 1 to 7 came 0.27 ps later than those of taps 0 and 8 (25.97 to 26.02 ps against 25.72 ps from rail to output), with equal delays from rails 0 and 8 to their tap nets. The spacing from ph7 to ph8 then read −0.305 ps, and the wrap spacing +0.500 ps at the code below lock.

Taps 0 and 8 drive the detector's ref and fb inputs, 32-fin lvt NMOS whose sources sit on a stack node that follows the gate, while taps 1 to 7 carry grounded gate-only dummies of the same fins, which load a tap more. The fin count matched, the load did not. The larger detector made this visible: with 4-fin detector inputs the dummies were small and the difference too.

The nominal run alone (a driver that calls the bench's `simulate` with no seed at coarse 19, fines 75 and 83, and `seed_figures`, as the bench does) with fewer n lvt fins in the dummies of taps 1 to 7:

| n lvt fins on taps 1 to 7 (dummies and the sampler input) | Buffers 1 to 7, rail to output | nominal_spacing_error_ps |
|---|---|---|
| 40 (as built) | 25.97 to 26.02 ps | 0.5004 |
| 37 | 25.85 to 25.90 ps | 0.3816 |
| 34 | 25.73 to 25.77 ps | 0.2596 |

Buffers 0 and 8 read 25.72 ps in each run. The blocks now carry 33 n lvt fins on taps 1 to 7 (32 in the dummy), and tests/test_tap_loads.py holds taps 1 to 7 at seven fins below taps 0 and 8. The mismatch bench over the 30 keyed seeds on those blocks (at 2278528, blocks of 77aa8cb) gives nominal_spacing_error_ps = 0.2175 ps against 0.3 ps, with the fine step at 0.4642 ps. The row is met there. Up to 7/8 of the fine step still lands on the wrap spacing, so where T falls between two codes moves the figure by up to about 0.2 ps.

## With the tracking element

With the element in every stage and the DAC without a filter resistor, the mismatch bench (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 1` at 58718e2, schematic) locks the nominal IP at coarse 13, fine 84 with the DAC at 512, and gives nominal_spacing_error_ps = 0.5386 ps against 0.3 ps. The row is open again.

The spacings at the two codes that span T are these (ps from T/8, ph1 to ph2 first, the wrap spacing ph8 to the next ph1 last):

| Code | Spacing errors |
|---|---|
| 85 | −0.152, −0.093, −0.047, +0.018, +0.133, +0.075, +0.125, −0.059 |
| 86 | −0.084, −0.025, +0.022, +0.087, +0.201, +0.144, +0.194, −0.539 |

Two terms add up at the wrap spacing of code 86. The fine step at the lock is 0.548 ps (0.464 ps on the blocks of 77aa8cb), and T falls just above code 85, so 7/8 of the rest of the step, 0.42 ps, lands on the wrap spacing. The other 0.12 ps comes from a gradient along the line. The stage delays rise from stage 1 to stage 6 and then stay level (62.08, 62.25, 62.32, 62.38, 62.44, 62.50, 62.49 and 62.51 ps on every edge of the run), where they lay within 0.18 ps of each other without the element. The code step alone puts the figure between 7/16 and 7/8 of the fine step, 0.24 to 0.48 ps, depending on where T falls, so even a perfectly even line meets 0.3 ps only when the fine step at the lock is under 0.34 ps.

The gradient is not in vtrkp, vtrkn or vddl. At each stage's crossing, vtrkp differs from stage to stage by under 0.3 mV and vddl by under 0.6 mV with no order along the line, which is worth at most 0.01 and 0.08 ps a stage through the line's sensitivities. A nominal run of the same deck with vtrkp and vtrkn held at their levels through 100 Ω for the whole run (a driver that calls the bench's `simulate` with no seed at coarse 13, fine 84, vddl starting at 0.6285 V) gives 62.08, 62.25, 62.32, 62.38, 62.44, 62.50, 62.49 and 62.51 ps again. The step in the gradient falls where the stage four places ahead runs out. Stages 1 to 5 have a stage there whose edge goes the other way at the same moment, and stages 6 to 8 do not. The next run to make is the same nominal run with the element's devices in every stage copied as gate-only loads, which separates the element's charge from its load.

The blocks need a smaller fine step at the lock (smaller header units near the top code, as the item on the tracked fine step already asks) and then, if the gradient stays, a stage whose delay does not depend on its place in the line.
