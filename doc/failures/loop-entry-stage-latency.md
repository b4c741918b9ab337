# Loop bench loses its last tap 0 edge behind the entry stages

The loop bench numbers the tap 0 edges of its transistor run like the input edges, and every input edge up to the last but one must be followed by exactly one tap 0 edge before the next. The run stopped a quarter period (125 ps) after the last but one input edge. The twelve-stage line (failure note: Nominal tap spacing set by vddl ripple) puts two entry stages between the input and tap 0, and in lock every stage takes T/8 at every corner, so tap 0 follows its input edge by about 210 ps. That input edge's tap 0 edge then fell after the end of the record. In the clean-clone sign-off run at 48ac120 the bench failed at every corner with "stimulus edge 87 is followed by 0 edges before the next".

## Fix

The transistor run now goes on to a quarter period past the last input edge, so every interval that the numbering judges closes inside the record. The numbering is given the end of the record and fails with a message of its own when the record stops before the last input edge, so that a short record is not reported as a missing edge. A missing or doubled tap 0 edge still fails in every interval, the last one included, and the tests hold both with a 210 ps delay as well as with the old short one. The run grows by three quarters of a period, about 11 CPU seconds.

## Runs

Each run is `SIGNOFF_DIR=build/runs/loop_CORNER python3 benches/loop.py --corner CORNER` on the twelve-stage line with the 4-fin detector (schematic for the transistor run, RTL around the fitted model for the settling run). In the runs at tt and ss, tap 0 followed its input edge by 209.98 to 210.64 ps and 213.41 to 214.49 ps, and the last tap 0 edge of the record came at 45.76 ns, 0.32 ns before the last input edge.

| Corner | locked | phase_error_ps | power_mw | step_error_pct | Transistor run |
|---|---|---|---|---|---|
| tt_0v70_25c | 1 | 0.03604 | 1.909 | 3.304 | 22.18 CPU min |
| ss_0v665_105c | 1 | 0.1303 | 1.304 | 10.77 | 21.44 CPU min |
| ff_0v735_m40c | 1 | 0.1363 | 2.955 | 1.076 | 23.77 CPU min |

Every reference cycle before the step gave one decision (17 of 17) and every one in the window after it (64 of 64), and the first corrections before and after the step had the right sign. The IP draws 1.909 mW at tt against 1.65 mW with ten stages in the clean-clone CI run (2.955 mW at ff against 2.53 mW, where the power row is not judged), because the two entry stages add a fifth to the line's switched capacitance. With the logic's 0.444 mW from the flow bench the total at tt comes to 2.35 mW against the specification's 3 mW.

With the detector's 32-fin timing path in the blocks as well (commit 66a44f4), the same bench run alone at each corner locks with a static phase error of 0.039, 0.133 and 0.132 ps, 1.959 mW at tt (3.014 mW at ff, where the power row is not judged) and a model agreement of 3.31, 10.73 and 1.03%, in 21.8, 16.9 and 23.1 CPU minutes.
