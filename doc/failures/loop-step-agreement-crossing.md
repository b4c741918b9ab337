# Step agreement decided by one decision at the crossing

The loop bench's model_agreement at tt read 9.46% at cb91928 and 26.82% at c682200 (`python3 benches/loop.py --corner tt_0v70_25c`, schematic, 3 ps largest step). Between the two commits the element's start moved from the levels shifted by the line deck's currents to the DAC's own levels. That moved the line table by 0.08 ps and the transistor run's preset from fine 88 to 87, and nothing else that the step sees.

In the run at c682200 the two trajectories agree to about 1.5 ps until the phase error crosses zero. At ref edge 108 the transistors read −0.02 ps and the model +1.04 ps, so the transistors take a late decision in logic window 27 and the model only in window 28. The model then climbs one more filter step of two codes, and its limit settles at fine 125 against the transistors' 123. A code is worth 1.8 ps at the top of the fine range, so the model's error ends at −8.05 ps against −1.75 ps, and the largest gap, at window 30, is 8.0 ps, or 26.8% of the step.

The model's line takes a new code as a step one whole logic cycle after the header, its stand-in for vddl. On transistors the header code changes about two reference cycles earlier and the line follows it over about four, so the transistors cross zero part way through the model's cycle. Which window the crossing falls in depends on the preset, and a picosecond at that edge moves the figure by about 20 points. The steps recorded from earlier loop runs for the tests (tests/cases/loop_step_tt.json and the ss and ff ones) give 6.5, 8.3 and 4.4%.

The period slope adds to the gap. The model moves every delay by the slope that the lock sweep reads at the preset (−0.095 ps a ps). A line-deck run at coarse 13 with six periods at each level and each code bracketed by 500 ps on both sides read −0.107 at fine 87, −0.141 at 104, −0.172 at 120 and −0.197 at 124. Folding that slope into the replayed model of the same run gives 23%, so it is the smaller part.

The ss run at a54cd82, with the same start, read 29.81%, against 15.95% at 6c80463, and the model overshot by 11.5 ps against the transistors' 4.3 ps.

## Fix

On transistors the header's code lines move 12 to 15 ps after the clk_logic edge that ends a comparison window, so the window's first edge has already crossed the line on the old code and the later edges see the new one through vddl. The model's run now does the same. The code computed at a clock edge reaches the line from the second edge of the next window, through the first-order lag of the model's plant, with the vddl time constants of the model's table at the corner (measured at each corner's lock band without the element, so at other bands here). The latency is the logic's pipeline alone. Replayed on the same records, the gap reads 10.80% for the tt run at c682200 and 10.10% for the ss run at a54cd82, and 8.55, 7.97 and 4.39% for the older tt, ss and ff records, whose model had given 6.53, 8.33 and 4.39%. The model's overshoot in the two new runs drops from 9.9 and 11.5 ps to 6.2 and 7.0 ps, against 3.5 and 4.3 ps on transistors.

The period slope at the lock codes stays in the model. The two runs are kept as tests/cases/loop_step_tt_element.json and loop_step_ss_element.json, where the tests hold the new model under 12% and the whole-cycle model over the row. No loop bench run has been made on the new model yet, so these replays are its only figures.
