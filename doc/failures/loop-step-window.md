# Step window too short to show the recovery

The loop bench steps the input period by 30 ps after sixteen reference cycles in lock and compares 16 logic cycles (64 reference cycles) of the transistor run with the model. In that window the loop removed none of the step on transistors (-0.34% at tt_0v70_25c, -1.51% at ss_0v665_105c, with the blocks after the matching changes) and 1.6 to 3.3% in the model. The step arrives while the ALGC sits at its lowest gain of 1/16 code a decision, and a2 still carries the sign of the decisions before the step, so the first decisions after it move the accumulator by 1/16 code each. KI only starts to rise once a2 has crossed zero and passed 3/8. Run on the tt table from twenty cycles in lock, the model removes 4.4% in 24 logic cycles and 12.8% in 32.

The window was kept at 16 logic cycles, because the transistor run costs 10 to 15 CPU seconds a reference cycle and the loop bench already takes about 22 CPU minutes a corner on a loaded machine. step_error_pct therefore rests on the size of the jump (the table and its change with the period), the timing and sign of the first code moves, and the decision count. It does not test the slope of the recovery, and a model with a wrong KI table could still pass it. A model with the detector's sign reversed would move its code the wrong way by a code or two, about 0.5 ps, which the row would not see, so the bench also prints step_model_sign_agrees, 1 when the model's first code move after the step goes the same way as the transistors' (it gates nothing). A window of 64 logic cycles would cost about 40 more CPU minutes a corner.
