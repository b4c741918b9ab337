# Period step read through the line's own period dependence

The first transistor run of the 30 ps period step at tt_0v70_25c (whole IP with the logic in d_cosim, coarse 23, preset fine 70) showed a phase error that jumped by about 32.5 ps, while the model, run from the same preset on the line table measured at 2.0 GHz, jumped by exactly 30 ps. After the step the transistor error sat near 31 ps against 28.2 ps in the model, and step_error_pct read 9.8%. The header carries the line's mean current, which falls by 6% at the longer period, so vddl rises by a few millivolts and the line gets about 2.5 ps faster. A table measured at one period can't show that.

Fix: the loop bench holds the preset code at 500 ps and then at the stepped period in one short line run (about 8 reference cycles) and prints the slope as line_delay_per_period. The model's run of the step moves its table by that slope for every reference cycle at the new period.
