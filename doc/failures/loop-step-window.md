# Step window too short to show the recovery

The loop bench steps the input period by 30 ps after sixteen reference cycles in lock and compares the transistor run's phase error with the model's. The window used to end 16 logic cycles (64 reference cycles) after the step. The step arrives while the ALGC sits at its lowest gain of 1/16 code a decision, so that window removed almost none of it. In the run at 5caea64 (`python3 benches/loop.py --corner tt_0v70_25c`, 1 ps largest step) it removed −0.987% on transistors and 1.455% in the model, and step_error_pct read 6.171%. The figure rested on the size of the jump, and a model with the detector's sign reversed would have passed it.

## Fix

The window now runs through the phase error's first zero crossing. It starts at the first ref edge that sees the step and ends four logic cycles past the later of the two first crossings (transistors and model), which holds the overshoot. The transistor run ends on a count. Before it starts, the model runs the step on nominal logic windows, and the run goes on for the model's window plus a margin of four logic cycles. The bench fails if either run does not cross zero, or if the window's last ref edge is not in both records.

A recovery at the lowest gain would take hundreds of logic cycles, so the bench's wrapper loads the loop filter at the step. It forces a1 and a2 to the values a long run of decisions of the step's sign leaves (253 and 246 for a longer period, which selects KI = 2), and clears the accumulator's fraction under the fine code the filter holds. The model's run loads its mirror of the logic at the same clock edge with the same a1, a2 and fine code, read from the transistor run's fine lines. The force is made half a logic cycle after the clock edge that takes the first decision on a stepped ref edge. That first window can also hold decisions from before the step, and with both flags set e is 0, which drops a2 below the KI = 2 threshold of 244 for many cycles. In a model run that loaded the filter one edge earlier, the code rose 1 code a cycle instead of 2 for most of the window.

The outputs stay gated inside the logic (the wrapper holds the pins open), so the code follows the accumulator at once and moves 2 codes a logic cycle. The bench prints, for both runs, the crossing time from the step edge, the overshoot past zero and the share of the step removed between the window's first and last logic cycles.

## First attempt

The first run of the new window (`python3 benches/loop.py --corner tt_0v70_25c --max-step-ps 3` at 19a5d43) gave a step_error_pct of 14.3%. The transistors crossed at 46.42 ns and the model at 43.87 ns, 1.3 logic cycles earlier. The codes of the two runs moved together, and the gap came from the line table. It was measured at fine 96 and 127 only, so the model took the header's curve as straight between them. The line reaches the crossing near fine 112, where the curve measured later lies 3.4 ps below that chord (526.76 ps against 530.2 ps), so the model got there about three codes early. The table is now measured every 8 codes from 96 up and at 16, which adds about 30 CPU seconds to the characterisation. With it the same run gave 6.525%.

## Runs

Each run is `SIGNOFF_DIR=build/loop_t2/CORNER python3 benches/loop.py --corner CORNER --step-record FILE` at 11c5b9a (ff at 8ab9d34, which differs in the run check alone), with the transistor run at a 3 ps largest step (whole IP on the schematic with the logic in d_cosim, and the model from the same state). Four engineers' benches shared the machine, so the CPU times are those of a loaded machine.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| step_error_pct (model_agreement, ≤ 20%) | 6.525 | 8.332 | 4.393 |
| share removed, transistors and model | 113.2%, 119.1% | 119.1%, 123.5% | 104.3%, 109.9% |
| first crossing after the step, transistors and model | 46.42 ns, 46.04 ns | 46.83 ns, 46.29 ns | 56.29 ns, 56.15 ns |
| overshoot, transistors and model | 4.302 ps, 6.187 ps | 5.016 ps, 7.38 ps | 1.348 ps, 2.546 ps |
| phase_error_ps (static_phase_error, ≤ 3 ps) | 0.1833 | 0.2084 | 0.0781 |
| locked | 1 | 1 | 1 |
| window | 104 reference cycles | 105 reference cycles | 123 reference cycles |
| CPU minutes (characterisation, transistor run) | 19.89 (4.04, 15.75) | 23.16 (4.10, 18.95) | 26.02 (4.69, 21.22) |

`make loop` at c0c8bf1 gave the same figures at tt in 22.85 CPU minutes and drew doc/plots/step_response.png. Every reference cycle before the step gave one decision (17 of 17) and every one in the window (104, 105 and 123 of as many), every output toggled, and the first corrections before and after the step had the right sign.

## Recorded step

tests/cases/loop_step_tt.json holds the tt run's phase error from eight ref edges before the step to the end of the record, with the table, offset, latency, logic windows and filter load that the model needs, and the command that wrote it. On it the fitted model gives 6.525%, a model with one more logic cycle of latency 23.49% and a model with the detector's outputs swapped 123.2%, so both faults miss the 20% row. One logic cycle less of latency gives 13.45% and would pass. The code moves 2 codes a logic cycle, about 2.3 ps near the crossing at tt, so a cycle of latency moves the trajectory by about 8% of the step. The row therefore catches a one-cycle slip only while the fitted model stays within about 12% of the transistors on the side the slip makes worse. On the record of the first attempt, with the coarser table, the fitted model gave 14.3% and the slower one 15.29%, so the slip would have passed. On the ss run's record (not kept in tests/cases) the slower model gives 24.29% and the swapped detector 126.7%, against 8.332% for the fitted model. At ff the line moves less a code, and on that run's record (not kept either) the slower model gives 12.04% and passes the row, the swapped detector 111.7% and the fitted model 4.392%. A one-cycle slip in latency is therefore caught at tt and ss but not at ff.

## Time step

The 3 ps largest step was compared with 1 ps at tt on the same deck and window (`python3 benches/loop.py --corner tt_0v70_25c --max-step-ps 3`, and `--max-step-ps 1`, both at 19a5d43 with the coarser table). A tenth of each limit is 0.3 ps for the static phase error, 2 points for model_agreement and 0.3 mW for the power, and the lock flags must not change.

| Figure | 1 ps | 3 ps | Change |
|---|---|---|---|
| phase_error_ps | 0.1956 | 0.1838 | −0.0118 ps |
| tran_output_skew_ps | 0.008498 | −0.003337 | −0.0118 ps |
| step_error_pct | 14.96 | 14.3 | −0.66 points |
| power_mw | 1.791 | 1.789 | −0.002 mW |
| locked, tran_decisions | 1, 17 of 17 | 1, 17 of 17 | none |
| tran_error_before_ps | −1.165 | −1.431 | −0.266 ps |
| share removed | 113.1% | 113.2% | |
| first crossing | 46.49 ns | 46.42 ns | |
| overshoot | 4.05 ps | 4.302 ps | |
| transistor run | 40.33 CPU min (17.54 s a reference cycle) | 18.6 CPU min (8.087 s) | 2.17 times less |

The 3 ps step moves tap 8 by about a quarter of a picosecond, but the outputs move with it, so the output skew that the static phase error adds changes by 0.012 ps. Every figure moves by less than a tenth of its limit, so the transistor run keeps the 3 ps step.

The first run at ff_0v735_m40c with the 3 ps step (at 11c5b9a) went on to the end of its transient, but its log held two lines `Error: time reversal (2.56e-10->2.542866517e-10) in Icarus Shim VPI!`, and the run check voided it. Icarus can't step back when ngspice rejects a step just after one of the wrapper's timer events, and the boot makes one every 10 ps. The loop bench now lets such reversals through as the glitch bench does (failure note: Shim time reversals and a stalled step in the glitch bench's boot). A reversal passes if it falls before the decisions open at 3 ns, or if it is no longer than the largest step, and any other error still fails the run.

## CPU time

The architecture gives the loop bench about 12 CPU minutes a corner. The runs took 19.89, 23.16 and 26.02 CPU minutes at tt, ss and ff on the loaded machine, 4.0 to 4.7 of them in the characterisation, 69 in all against 36, so the bench is over its share. At tt the transistor run covers 142 reference cycles: 6 of start-up, 16 in lock and 120 after the step, of which 104 are the window (ff 162, with a window of 123). Load alone made a large part of the difference. The old bench at 5caea64 took 6.854 CPU seconds a reference cycle at a 1 ps step early in the round, with fewer benches beside it, and the 1 ps comparison run above took 17.54 with the machine full.

The lock segment was kept at 16 reference cycles. At tt the first correction in lock came at the second clock edge after the decisions opened, 5.4 ns before the step, and the latency, the sign check and the decision count all need it before the step. The margin and the four logic cycles past the crossing could each be halved at tt (the transistors crossed 0.38 ns after the model, and both overshoots peaked two logic cycles after their crossings), which would save about 16 reference cycles, but neither was tried at the other corners.
