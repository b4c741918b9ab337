Design review
=============

The plan was read before any design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner and recomputed its budgets, and each finding below was accepted. A second reading of the plan, also without simulation, added cases C1 to C4. The last column says whether the test that covers a finding exists in this tree yet. Anything marked pending is also a row of signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - A 5-bit coarse bank with steps of 25 ps at the slow corner reaches only about 525 ps at the fast corner, because a step shrinks about 2.7 times from slow to fast. A legal 1.8 GHz input at ff is then flagged too slow.
     - serious
     - 6-bit bank, coarse step at most 25 ps at the slow corner, fine range of at least three coarse steps at every corner.
     - The line bench prints both ends of the range, the largest coarse step and the fine range at every corner (built, coarse step 20.8 ps at ss and fine range 3.3 to 4.9 coarse steps). The model bench locks at 1.8 and 2.2 GHz at every corner (built, model).
   * - R2
     - At 2T, taps 2 and 6 read alike and the pattern was checked only in lock, so a preset near 2T tracked to 2T and stayed there with the outputs gated.
     - serious
     - Lock pattern on taps 2, 3, 5 and 6 (0, 0, 1, 1), checked in tracking too. A wrong pattern, a fine end stop held for 64 cycles or no lock in 1024 cycles restarts the search.
     - Model sweep of every preset code (harmonic_locks = 0 at every corner, model) and logic bench cases at 2T and 3T (built, passing).
   * - R3
     - A PFD of flip-flops fires both UP and DN every cycle. Both edge catchers set, e is 0 and the search never stops.
     - serious
     - An arbiter decides which edge came first, so exactly one early or late pulse fires per reference cycle. The first edge after reset is masked.
     - Detector bench, phase error from ±0.1 ps to ±T/2 at every corner, counting missing, doubled and wrong decisions and printing the offset (built, no wrong decision at any corner).
   * - R4
     - The spacing budget covered the line only. With 2 ps of static phase error and 0.5 ps of buffer sigma the worst output spacing is about 4.1 ps.
     - major
     - Budget at the outputs: stage sigma 0.7 ps, buffer sigma 0.45 ps, static phase error target 1.0 ps.
     - Mismatch bench over 30 seeds at ph1 to ph8, including the wrap spacing. Pending.
   * - R5
     - With a real latency of 4 to 5 logic cycles, decisions come in runs and abs(a2) peaks at 0.2 to 0.3. A lower lock threshold never sees 32 clean cycles, and a hard gain switch dithers by 11 codes or more.
     - major
     - KI halves in steps of abs(a2) and holds at 1/16 below 3/8. The lock threshold is 3/8. The steps are set in the model for the measured latency plus one.
     - The closed-loop bench measures the latency on transistors (built, about 2 logic cycles at tt). The thresholds lock the model at latencies 2 to 5. The model bench's lock runs dither by 1 code peak to peak at every corner (model).
   * - R6
     - The CPU budget summed to 225 to 240 minutes for both wire variants, and the closed loop had minutes for some 220,000 time points of about 1,000 BSIM-CMG devices.
     - serious
     - Budget from the real sum. Time the closed loop at typical first and use the two-run form where a corner would exceed 30 minutes. The doubled-wire variant gates CI only if it fits.
     - The closed-loop bench prints its CPU time and that of its transistor run (built). The transistor run costs about 10 CPU seconds a reference cycle, so a whole settling run would take about 170 minutes a corner and the two-run form is used. The doubled-wire report is pending.
   * - R7
     - Ten reference cycles are 2.5 logic cycles, shorter than the loop latency, so no correction would show in the two-run form.
     - serious
     - The short transistor run starts with a one-code offset at an accumulator boundary, and a decision reaches the accumulator within two logic cycles.
     - The closed-loop bench's transistor run prints the decision count and the sign of the first correction (built).
   * - R8
     - A chip reset in lock cleared the codes at once. The line shrank from 500 to about 250 ps with pulses in flight, and every tap that was high passed a pulse of about 25% of T.
     - serious
     - Reset clears oe at once and moves the codes four logic cycles later. The divider has no reset and starts by itself.
     - Logic reset behaviour is in the RTL and the Icarus reset test (built). The divider has no reset. The logic bench's reset cases, in lock and in the first cycle after lock, pass (built). The glitch bench resets the whole IP in lock at every corner: the outputs close 9.30, 9.25 and 9.31 ns before the first code line moves at tt, ss and ff, with no pulse below 45.28% of T (glitch bench runs, schematic; row glitch_reset_order).
   * - R9
     - The band-0 test on tap 4 depended on duty cycle, and a search with fine at mid-range at the slow corner and 2.2 GHz started above T and climbed to 2T.
     - serious
     - Binary search at fine 0 on whether the snapshot holds a 1 followed by a 0 toward tap 8. Then step back two bands and track from fine mid-range.
     - Logic bench with 45% and 55% duty at 1.8 and 2.2 GHz with slow and fast line tables, and with inputs too fast and too slow (built, passing).
   * - R10
     - In hold or bypass, outputs gated on a reference loss waited for a relock that held or manual codes never give.
     - serious
     - In hold or bypass the codes are kept and the outputs open once the return is confirmed.
     - Logic bench, a 1 µs loss in normal operation, hold and bypass (built, passing).
   * - C1
     - The sampler's offset between ref and the taps has no budget. At the fast corner a coarse step is about 9 ps, and a sampler that acts 20 ps late makes the band search pick a band whose fine range can't reach T. The loop then restarts forever.
     - serious
     - Matched ref and tap paths in the sampler, with its offset held to a fraction of a coarse step and measured. The model's snapshots carry the measured offset.
     - The sampler bench prints its offset at every corner (built). The model's snapshots carry the rising-tap offset measured at the corner (built).
   * - C2
     - Locked at ff, 0.735 V, with one to two coarse steps of fine headroom. A slow supply fall to 0.665 V adds about 10% of delay, the fine code reaches 0 and the outputs are gated and the search restarts.
     - serious
     - Fine range and starting band sized so that headroom each way covers the supply and temperature drift after lock.
     - A drift case at each corner that must keep the outputs enabled (built, drift_gated_cycles = 0 at every corner, model).
   * - C3
     - The static phase error is judged on nominal devices, but path and arbiter mismatch can give about 0.9 ps sigma, or 3.3 ps at three sigma with offset and dither.
     - serious
     - Run the detector with its ref and fb paths over fixed mismatch seeds, add the worst offset to the reported static phase error and apply each seed's offset to the ph8 to ph1 spacing.
     - The mismatch bench runs the detector with its ref and fb paths over 30 seeds and adds each seed's offset to its wrap spacing (built, worst static phase error 2.59 ps against 3 ps).
   * - C4
     - The TSPC divider's dynamic nodes leak during a 1 µs reference loss at 105 °C, so clk_logic can start with a runt edge when the reference returns and corrupt the held codes.
     - serious
     - Keepers on the divider's dynamic nodes that can float high. The two nodes that can float low are held by slvt pull-downs that out-leak the rvt devices above them by more than ten times at ss.
     - The divider bench stops the input high and low for 1 µs each and counts extra or short clk_logic edges at every corner (built).

Review of the first closed loop
-------------------------------

After the first loop landed, its netlists, benches, closed-loop waveform at tt and a clean-clone CI run were read as at a design review, and the revised plan was read once more without simulation. Each finding below was accepted and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R11
     - A clean-clone CI run on eight cores ended in SIGNOFF FAIL after 1851 s, because the line bench at ss ran past its 20-minute limit. Under eight parallel jobs the line bench took 13 to 15 CPU minutes at tt and ff.
     - serious
     - A bench measures only the codes its rows use, and the characterisation inside the model and loop benches stays under 3 CPU minutes a corner. Every bench's limit is at least 2.5 times its wall time in a whole CI run, and CI prints wall and CPU minutes for each bench run.
     - CI prints the wall and CPU minutes of every bench run (built). The line bench now measures its coarse sweep, five fine codes at the lock band and the drift sensitivity, 7.6 to 10.3 CPU minutes a corner alone. The model and loop benches use one-run characterisations of the line, detector and sampler, 5.0 to 6.0 CPU minutes a corner in the clean-clone CI run, over the 3 planned (pending). Each limit is at least 2.5 times the bench's wall time in that run, which took about 46 minutes on eight cores against the 45 aimed at (pending).
   * - R12
     - The buffer's delay sigma (2.74 ps against 0.45 ps) was measured with vddl forced to 0.5 V at coarse 32, while the closed loop at tt runs vddl at 0.646 V at coarse 23. There it is 1.96 ps, still four times the budget, so the worst of 240 spacings comes to 8 to 12 ps against 4 ps.
     - serious
     - The mismatch bench runs each seed at its own lock codes, and the buffer row is taken at the lowest vddl of the tracked range. The buffer is mended with the three matching levers of the plan.
     - The mismatch bench runs the whole IP over 30 fixed seeds at typical, each at its own lock point, and the buffer's own sigma row is taken at the lowest vddl of the tracked range (built). The buffer was resized with light tap rails and reaches 0.609 ps at 0.602 V against 0.45 ps, and the worst spacing is 7.17 ps against 4 ps, set by the stage's own delay sigma of 2.80 ps. Both rows are pending.
   * - R13
     - Locked at ff and 0.735 V, the supply falls by 5%. The line lengthens by 25 to 35 ps against 37 ps of fine range, the fine code reaches its end with the coarse code frozen, and the outputs are gated for a new search.
     - serious
     - A carry from the fine code into the coarse code while tracking.
     - The sequencer carries into the coarse code while tracking, with a fine move learned from earlier carries (built). The model bench's drift case keeps the outputs open at every corner (drift_gated_cycles = 0, model), and the logic bench has a drift case.
   * - R14
     - A carry with a fixed fine move at ss, from fine 123 down by 40 codes, removes 44 ps while the coarse step adds 20.8 ps, so tap 8 jumps by 23 ps with the outputs open. Even an exact move leaves a coarse step's excursion while vddl settles for about a nanosecond.
     - serious
     - Tap 8 stays within 3 ps across a carry. The mechanism is chosen from the model and the glitch bench.
     - The model bench prints the tap 8 excursion across a carry: 14.4, 26.8 and 8.8 ps at tt, ss and ff against 3 ps (model), pending. On transistors the glitch bench carries up and down at four code delays across the period and reads 2.84, 12.24 and 1.83 ps at tt, ss and ff (glitch bench runs, schematic). ss misses, because the logic's first move of 16 codes overshoots a coarse step there, and stays pending as carry_excursion_transistors.
   * - R15
     - The detector's front end uses 1-fin devices with about 32 mV of threshold sigma each, so its offset over mismatch is several times the 0.5 ps budget, while the nominal offset reads 0.008 ps.
     - serious
     - Front end sized for 0.35 ps of offset sigma, with the tap dummies following its input load.
     - The detector's timing devices and arbiter are now 4 fins, with the tap dummies following. Over the 30 seeds of the mismatch bench its offset sigma is 0.88 ps against 0.35 ps (pending), and the worst static phase error over the seeds is 2.59 ps against 3 ps (met).
   * - R16
     - A DLL holds delay to period. A 30 ps step of the input phase gives a phase error for one reference cycle only, so the model comparison would read about 0% for any model, even one with the detector's sign reversed.
     - serious
     - The step is a 30 ps step of the input period, toward the side with more fine range, whose error stays until the loop removes it.
     - The loop bench's transistor run steps the input period by 30 ps and prints step_error_pct against the model's run of the same step (built). The window shows the first code moves but not the slope of the recovery, which the failure note on the step window explains.
   * - R17
     - Removing 15 ps of a real step takes 136 to 236 reference cycles, or 23 to 39 CPU minutes a corner on top of the first loop's 16 to 20.
     - major
     - One transistor run serves both the lock rows and the step. The window is sized to the budget and stated, with the share of the step that it covers.
     - One transistor run gives the lock rows and the step. The window is 16 logic cycles after the step, and the bench prints its CPU minutes and the share of the step removed (built).
   * - R18
     - A transistor run started from preset codes tracks with its outputs gated until lock, which takes 128 reference cycles, so ph1 to ph8 never toggle, the output skew is stale and the power misses the 10 fF loads.
     - major
     - The bench's wrapper loads the locked state (codes, outputs open), never a product switch, and the bench fails unless every output toggles.
     - The loop bench's d_cosim wrapper loads the locked state over the register port on its own boot clocks and holds the output enables open, and the bench fails unless ph1 to ph8 all toggle (built).
   * - R19
     - The README's two commands fail on a fresh clone, because the Python packages must first be installed by hand.
     - minor
     - The Makefile builds its own virtual environment from requirements.txt.
     - `make test` and `make loop` build build/venv on first use, and CI calls `make venv` and the README's test command in a clean clone with an empty HOME.

Review of the whole build
-------------------------

Once every part of the specification was built, the netlists, benches, the clean-clone CI run at 0ab3006 and the revised plan were read again as at a design review. Each finding below was accepted and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R20
     - The four-fold stage gives 1.451 ps of delay sigma and a worst spacing of 5.142 ps over 30 seeds against 4 ps. Four times the fins meant four times the current, so the bank and the line's power grew with it (0.29 to 1.27 mW).
     - serious
     - Gate area at constant current, longer gates or series stacks in both inverters, with the second inverter grown inside the minimum-delay headroom at ss.
     - Line bench at every corner and the mismatch bench over 30 seeds. The blocks now hold the long-gate stage: first inverters of 16 NMOS fins at 100 nm and 12 PMOS fins at 40 nm, second inverters of 40 and 32 fins at 60 nm, and the bank at 0.616 of the 12-fin stage's. Over the 30 keyed seeds it gives a stage sigma of 0.6098 ps and a worst spacing of 2.185 ps (met), it meets every line row at every corner (361.7 ps at code 0 and a 23.58 ps coarse step at ss, 686.6 ps at the top code at ff), and the loop bench's model agreement is 5.499, 9.925 and 4.523%, all in the clean-clone sign-off run at 07b49d5. The line and header draw 1.228 mW at tt against 1.2 mW, pending as block_power; longer first-inverter gates gave 1.183 mW on a branch but narrowed min_output_pulse at tt to 41.26%. A first cut with a 14-fin PMOS lengthened stages 1 and 2 by its rail skew and missed model agreement at ss (21.86%) on a branch (failure note: Stage delay mismatch four times its budget).
   * - R21
     - The detector's flip sigma is 1.144 ps over 30 seeds with 4-fin timing devices, and seed 7029 flips at −3.851 ps, so the worst static phase error is 4.407 ps against 3 ps.
     - serious
     - A one-device sensitivity run at seed 7029 first, then the timing path sized from its measured shares with the input gate copied on every tap, or the offset cancelled by swapping ref and fb on alternate cycles.
     - Mismatch bench with seed 7029's first draws as a named case, and the detector bench at every corner. The sensitivity run put seed 7029's flip in four 2 to 3 sigma draws of the timing path. With the timing path at 32 fins and the tap dummies following, the flip sigma read 0.255 ps, the worst static phase error 0.999 ps and the named case −1.682 ps, and the detector bench had no wrong decision at any corner with a retimer margin of 64.28 ps at ss (clean-clone sign-off run at 48ac120). The model bench's detector probe failed at ss in the same run. It had started inside the larger detector's power-up reset, and with the probe started at 600 ps and failing on a grant left from power-up, the model bench passes at every corner (failure note: Detector probe lands on the power-up reset at ss). The larger detector is in the blocks. With the twelve-stage line its flip sigma is 0.255 ps, the worst static phase error over the 30 keyed seeds 0.999 ps and the named case −1.700 ps (mismatch bench on the blocks of 66a44f4, all met). With the long-gate stage they read 0.2172 ps, 1.191 ps and −1.57 ps, and the detector bench has no wrong decision at any corner (clean-clone sign-off run at 07b49d5).
   * - R22
     - Adding six devices to each output buffer redrew every later device's offset, so the detector's flip spread moved from 0.88 to 1.144 ps with no change to the detector.
     - major
     - Draws keyed by the seed and the device's instance path, with instance names kept when a device is resized. Seed 7029's first draws stay in the run as a named case.
     - Built at a27f58f, which changes no circuit. tests/test_mismatch.py shows that an added device leaves every other device's draw unchanged and that a resized device keeps its deviate. Both keyings are compared in the failure note on the draws.
   * - R23
     - A clean-clone CI run at 0ab3006 took 91 minutes on eight cores, with 398 CPU minutes of benches and 131 under the faults, against a 120-minute limit.
     - serious
     - A budget of 360 CPU minutes for the whole sign-off, with the levers that the plan's verification section lists.
     - CI prints each bench run's wall minutes against its limit and CPU minutes, the faults' reruns too, and their sum. The clean-clone CI run at 3e2724d took 42.5 minutes on eight cores with 261.96 CPU minutes, met (failure note: CI time over its aim). The glitch bench's own 8 CPU minutes a corner and the model bench's 3 for its characterisation are still open as glitch_cpu and model_characterisation. The budget is now 200 CPU minutes for the whole sign-off (R31).
   * - R24
     - The step window of 16 logic cycles removes at most 1.5% of the 30 ps step, so model_agreement compares only the jump.
     - serious
     - The window runs through the phase error's first zero crossing, with the crossing time and the overshoot of both runs printed.
     - Built. The wrapper loads the loop filter at its highest gain with the step's sign half a logic cycle after the first decision that sees the step, and the model's run loads its mirror of the logic with the same state at the same edge. The window runs to four logic cycles past the later first zero crossing, and the bench prints the share removed, the crossing time and the overshoot of both runs. The recorded transistor steps in tests/cases/loop_step_tt.json, loop_step_ss.json and loop_step_ff.json give 6.525, 8.332 and 4.393% for the fitted model, and 123.2, 126.7 and 111.7% with the detector reversed. One more logic cycle of latency gives 23.49 and 24.29% at tt and ss, but 12.04% at ff, which stays within the row, a listed miss (step_latency_ff). In the clean-clone CI run at 3cb0b12 model_agreement read 6.525, 8.332 and 4.392% at tt, ss and ff, with the transistors removing 113.2, 119.1 and 104.3% of the step by the end of the window (failure note: Step window too short to show the recovery).
   * - R25
     - The model's tap 8 excursion across a carry is 15.4 ps at tt against 2.0 ps on transistors, because the model holds the old fine code for a whole logic cycle.
     - major
     - vddl as a first-order lag in the model, its time constant measured by the line bench as a function of the codes at each corner.
     - Built. The line bench measures vddl's time constant up and down at the lock band's fine ends and middle (about 130, 190 and 370 ps at tt and 250, 350 and 640 ps at ss in the model bench at 49a4341 and 3c624b0), the model relaxes the fine half through it while the bank acts at once, and the model bench's carry_excursion runs every carry of its RTL runs through that model, up and down apart. The glitch bench runs each of its carries in the model at the transistor run's codes and line times: at tt the model gave +5.23 and −5.15 ps against +5.96 and −5.47 ps on transistors (`python3 benches/glitch.py --corner tt_0v70_25c` with its four carries, at 997e4bc). At ss the carries up follow and the carries down do not, because a bank bit that turns off acts gradually while the model switches it at once (failure note: Model with vddl's lag on the carries down at ss). carry_excursion stays pending. In the clean-clone CI run at 3cb0b12 the model bench's carry_excursion read 18.62, 24.17 and 12.54 ps, and the glitch bench's model beside its transistor carries +5.229 and −5.152 ps at tt (+5.963 and −5.469 on transistors), −12.67 and +8.818 ps at ss (−11.77 and +3.709) and +4.955 and −3.508 ps at ff (+5.519 and −3.641).
   * - R26
     - The doubled-wire report was pieced together from six commits on the 3-fin stage, and the crossings and the power by block were made on the 3-fin stage.
     - major
     - Each report again in one run on one commit, after the round's last change to the blocks.
     - Not run yet. The doubled-wire rows are pending under their wires2 keys.
   * - R27
     - The glitch bench stops the reference for 6 ns and ends there, so the relock, the reopening and the writes to OUTPUT_ENABLE are never simulated on transistors.
     - major
     - The run goes on through relock and the reopening, and OUTPUT_ENABLE is written at several phases of the taps.
     - Built. After each stop the run goes on through the return, the relock (the wrapper loads the lock counter three cycles short once tracking resumes) and the outputs' reopening, and two events write OUTPUT_ENABLE through the register interface at four delays across the period, output 1 and then every output, off and on. In the clean-clone CI run at 3cb0b12 the narrowest pulse over every event was 45.89, 44.66 and 47.36% at tt, ss and ff with no runt, the narrowest being the stop high at each corner, and glitch_cases_short has left signoff/pending. The stop itself lasts 6 ns with clk_hk held by the wrapper, and the div4 bench holds the divider through a 1 µs stop.
   * - R28
     - The plan's fine range read two coarse steps while R1 set three, and near fine 127 at ss one code moves tap 8 by about 1.75 ps against the 1.0 ps target.
     - minor
     - Three coarse steps of fine range, and smaller header units near the top of the range.
     - The line bench prints fine_range_coarse_steps and fine_step_tracked_max_ps at every corner (built): 5.42, 3.94 and 6.50 coarse steps of fine range and a largest tracked fine step of 0.589, 1.976 and 0.288 ps at tt, ss and ff with the long-gate stage (line bench in the clean-clone sign-off run at 07b49d5). The step at ss is over the 1.0 ps target, pending as fine_step_tracked, and smaller header units near the top code are not built.
   * - R29
     - With no mismatch the IP's own spacing error is 1.057 ps at tt, and the stage delays alternate in pairs between 62.1 and 62.7 ps.
     - major
     - Even out the load or neighbour that one tap or rail has and the others lack, to under 0.3 ps.
     - A twelve-stage line, two entry stages ahead of stage 0 with the loads that the untapped rails lacked, took the figure to 0.2457 ps (0.4528 ps with the larger detector, most of it the fine code step at the wrap spacing), but the loop bench lost its last edge at every corner with it in the clean-clone sign-off run at 48ac120. The loop bench now runs a quarter period past the last input edge, and the glitch bench's stop starts a logic cycle later, so the twelve-stage line is in the blocks. With the larger detector the figure is 0.4528 ps, pending under nominal_spacing_error (failure notes: Nominal tap spacing set by vddl ripple, Loop bench loses its last tap 0 edge behind the entry stages, Reference stop drops the glitch wrapper's last clk_logic edge). With the long-gate stage the figure rose to 0.5004 ps, because the inner taps' grounded dummies loaded their taps more than the detector's inputs load taps 0 and 8, and buffers 1 to 7 came 0.27 ps late. Seven fewer n lvt fins on taps 1 to 7 took it to 0.2175 ps (mismatch bench in the clean-clone sign-off run at 07b49d5, met), and tests/test_tap_loads.py holds the difference (failure note: Nominal tap spacing set by vddl ripple).

One reading was not accepted: that the buffers miss their 0.45 ps budget inside the IP. It rested on figures of the 3-fin stage, and the four-fold stage's buffers read 0.435 ps over the 30 seeds of the clean-clone run at 0ab3006 and 0.397 ps on keyed draws at a27f58f.

Review of the matching round
----------------------------

After the matching round, the clean-clone CI run at 5caea64 was read with the stage, detector and header netlists and the closed-loop waveform at tt, and glitch bench runs with their carries forced across the bank's bit boundaries were made outside CI. The revised plan was then read once more by a reviewer with no part in it. Each finding below was accepted and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R30
     - A bank switch that turns on while its rail is high pulls its floating bottom plate's charge out of the mid node. The glitch bench's carry from coarse 15 to 16 at tt narrowed ph7's low pulse to 41.66% of the period and moved tap 8 by 11.84 ps, and 7 to 8 at ss gave 41.34% and 11.71 ps. CI's own carries cross bit 2 at most.
     - serious
     - No switch changes under a high rail or during an edge, and a step applied in part is off by one small unit at most. Either a binary bank set only with the outputs gated beside a unary tracking bank of one-LSB units, or each rail's code registered on a clock taken from the line's own taps.
     - Built, by the first structure's plan with a tracking element in place of the unary bank. The binary bank moves only with every output gated, and the logic bench fails a case on any coarse change while an output enable is set. Drift is taken by a MOS capacitor pair a rail on two complementary control nodes that a 10-bit R-2R DAC pair drives, so nothing in the line switches while the outputs are open. The line bench's bank_step_displacement now takes the DAC's steps with the outputs open (0.336, 0.415 and 0.836 ps at tt, ss and ff, line bench at 9a4a3e5, schematic), and prints the binary bank's boundary steps beside it, gated.
   * - R31
     - CI must pass within 120 minutes on a machine that may have two cores. The clean-clone run at 3e2724d took 262 CPU minutes and a run at 5caea64 on a loaded machine 330, so on two cores nothing would land.
     - serious
     - A budget of 200 CPU minutes for the whole sign-off, the output-gate fault on the buffer bench, and the levers of the plan's verification section.
     - Open, as ci_time in signoff/pending. The output-gate fault reruns the buffer bench (26 CPU minutes against about 42), and the flow is sized for its 396 registers. CI prints each bench run's wall and CPU minutes, their sum and the two-core estimate. The clean-clone CI run at 3cb0b12 passed in 99 minutes on eight cores with 677.05 CPU minutes and a two-core estimate of 339.5 minutes, most of it the glitch bench's whole cases, the loop bench's longer window and the load of running more simulations than cores (failure note: CI time over its aim).
   * - R32
     - Pass gates that the rails open while a rail is low do not hold a step that arrives during the rail's rising edge. The branch that passes a 0 closes first, so 15 to 16 turns bit 4 on and leaves bits 0 to 3 on, and the rail carries code 31 into its next edge, up to 24 ps late at tt. Across 1.8 to 2.2 GHz some input frequency hits a stage on every carry.
     - serious
     - Either structure of R30, neither of which depends on the moment of the step.
     - Built with R30: the bank's steps happen only with the outputs gated. The line bench still prints the boundary steps (57.89, 107.3 and 30.73 ps at tt, ss and ff before the element, clean-clone CI run at fc7d788), now as bank_step_gated_displacement_ps, and make bank-steps sweeps their moment (page Code steps with the outputs open).
   * - R33
     - On carries that switch only the LSB, tap 8 still moved by 5.3 to 5.7 ps at tt and 3.2 to 3.7 ps at ss in CI at 5caea64, because the bank acts within an edge while vddl follows with a time constant of 0.3 to 0.45 ns.
     - major
     - A carry staged over the counted stages, or a unit driven with a shaped edge that follows vddl, chosen in the model with vddl's lag.
     - Built. The carry study chose the slow tracking element (Carry mechanisms, model at bfc52cf), and the coarse code no longer carries. The model bench's carry_excursion now runs the DAC's 511 to 512 carry and a step at the lock point, up and down apart: 0.747 and 0.562 ps at ss and ff (model bench at a6605a5, model). On transistors the glitch bench takes the tracking step in two parts, the DAC on its own deck and the line's delay against vtrkp, for 0.686 ps at ss (glitch bench at 9a4a3e5).
   * - R34
     - A whole staged carry is a few hundred nanoseconds of whole-IP transient, about 50 CPU minutes a carry and 300 for up and down at three corners.
     - serious
     - On transistors only the step across the largest boundary, for about 10 ns from the corner's boot with the codes of the step before loaded. The model runs the whole sequence with the kick and lag fitted to those runs.
     - Superseded by the element. A tracking step lasts tens of nanoseconds through the DAC's slow path, so the glitch bench runs the first 10 ns of the DAC's largest carry on the whole IP as its dac_step event, and the step's own move is taken in the two parts of R33.
   * - R35
     - The budget table took its shares from the old stage on an idle machine, and the revised bank adds hundreds of devices to every whole-IP deck. The loaded run read 26% more CPU time than the idle one, so a sum of 200 could still take 126 minutes on two cores.
     - major
     - Aim at 160 CPU minutes, measure each share again, and print the two-core wall estimate beside the sum.
     - Built in part. .ci/run prints the two-core estimate beside the sum, and every bench's share was measured again in the run at 3cb0b12 (failure note: CI time over its aim). The aim of 160 and the budget of 200 are both missed, open with R31.
   * - R36
     - A hold requested in the middle of a staged carry would freeze the stages a unit apart for as long as the hold lasts, about 1.4 ps on one spacing at tt.
     - minor
     - A hold requested mid-carry takes effect once the carry's steps are done.
     - Superseded: with the element there is no staged carry. A hold freezes the DAC code at once, a reset returns it to 0 with the outputs gated, and the logic bench's hold, reset and loss cases run in tracking with the DAC.
   * - R37
     - The divider's benches drive its clock from an ideal pulse source, while in the IP the clock is the buffered tap 0 with the tap net's load.
     - minor
     - Drive the divider through the block that drives it in the IP, with that net's load, as the detector and sampler benches do.
     - Not built yet. The div4 bench rows at every corner will cover it.

Checked and found sound in this round: the matching rows on 30 keyed seeds, the closed-loop waveform at tt (vddl 0.636 V with 2 to 4 mV of ripple, spacings 62.58 to 62.78 ps), a pass gate's load at code 0 against the minimum-delay headroom at ss, codes changed with the line static or during reset, reset and bypass during a carry, and the lock detector, pattern check and reference monitor across a carry step.


Review of the tracking round
----------------------------

Once the carry study had chosen the tracking element and the element and its DAC had been sized at block level, the plan was read again with the element's block-level runs, and the line bench was run with the search's coarse steps at a 2.2 GHz input. Each finding below was accepted and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R38
     - The divider, the detector's ref and the sampler's ref all take tap 0, which lies behind E1, E2 and S0 and so moves with every code. At ss with a 2.2 GHz input the search's step from coarse 32 to 16 narrowed a tap 0 pulse to 49 ps and gave a clk_logic cycle of 1697 ps, against the flow's timed 1818 ps less its 92 ps of slack. A code at which the entry stages lose their swing would stop tap 0 and clk_logic together, and the sequencer could not restart itself.
     - serious
     - Clock the divider from a point that no code moves, or show on transistors that the largest coarse steps keep clk_logic within its timed period, and that every DAC code the logic can apply keeps tap 0 running.
     - Built in the logic and the model, on transistors in the glitch bench. The coarse code moves only with every output gated and by at most COARSE_SLEW (2) codes a logic cycle, so the search's steps are staircases. The glitch bench runs the search's largest coarse step down and the reset's step to minimum delay at 2.2 GHz as the named cases search_step and reset_step, and prints clk_logic's shortest cycle against the flow's timed period less its uncertainty and the divider's edge count (rows glitch_clk_logic_min_cycle and glitch_divider_slips). The logic clears the codes to minimum delay after LOSS_CLEAR (256) clk_hk cycles of lost reference, so a tap 0 that stops restarts itself: the logic bench's stop_tap0 case, with tap 0 stopping 40 DAC codes above the lock point and reached in bypass, cleared the codes 5.25 µs after the stop and relocked 1.53 µs later with no reset (`python3 benches/logic.py`, RTL around the model).
   * - R39
     - The DAC's 137 ns time constant was left out of the lock budget, and every whole-IP bench that starts in lock would watch vtrkp settle from its operating point over a window far shorter than that.
     - serious
     - A fast settling path for vtrkp and vtrkn while the outputs are gated, released before they open. Benches start with the element settled that way.
     - Built. The DAC's boost ladder drives vtrkp and vtrkn while trk_fast is high, for a fast time constant of 3.1 to 4.5 ns and a full-scale step within one LSB in 21.9 to 32.4 ns (dac_fast_settle, limit 40 ns). The DAC's slow path lost its filter resistor, because the element draws a DC current that the resistor turned into a drifting offset (failure note: Element's DC current through the DAC's filter resistor), and now has 35.3 to 52.1 ns (DAC bench at f5ccd8a, schematic). trk_fast falls on entering SETTLE, and the outputs stay gated for SETTLE_CYCLES (100) cycles after it, three slow time constants at ss. Lock from reset takes 1.40 to 1.61 µs at 2.0 GHz on the logic bench's three sets, the placement and the release wait included (`python3 benches/logic.py`, model). Every whole-IP bench prints vtrkp's and tap 8's drift over its window and fails when tap 8's exceeds a tenth of its row. In the clean-clone CI run at 5856efc the loop bench's tap 8 drifted by −0.072 ps at ss and +0.011 ps at ff, but by 0.4288 ps at tt, where the whole-IP deck draws about 130 nA from vtrkn that the line deck does not, so loop_element_drift stays open at tt (failure note: Element's DC current through the DAC's resistance).
   * - R40
     - The margin between lock and a lost swing was not known. At ff_0v665_105c, coarse 4, a mid node missed 90% of vddl at vtrkp 0.5 V, about 1.2 T, and drift, a preset or a bypass write could carry the element there with the outputs open.
     - serious
     - A DAC ceiling below the code at which any mid node loses its swing at D = T, at every corner and crossing and in both views of the element, enforced by the logic in every mode, with the tracking span counted below it.
     - Built. The line bench prints, at each corner, the highest DAC code at which every tap and mid node keeps 90% of its swing with the line nearest T at 2 GHz, and the row dac_ceiling_margin holds the logic's DAC_CEILING at or below it. The logic holds the DAC at or below DAC_CEILING in tracking, bypass and preset, and the fifth planted fault lets a bypass write and tracking pass it, caught by the logic bench's bypass_ceiling and track_ceiling cases. With the element at 600 nm every mid node kept its swing up to code 1023 at the three corners on the cards and with NQS (line bench at 9a4a3e5 and make element-nqs at 726f762, schematic), so DAC_CEILING is 1022, the highest code that the sequencer's clamp can compare against, and dac_ceiling_margin reads 1 code. The crossings of the ranges are in signoff/crossings.toml for make tracking-span. Its run at 8364c0f (JOBS=3, transistors, schematic, kit cards) puts the ceiling at 1023 at all ten ends, with the narrowest output pulse 46.1% at ss_0v665_105c, and covers 76 of the 78 drifts from a placement to another end. The two misses, the 1.8 GHz placements at the hot ff ends drifting to ff_0v735_m40c, are 19.5 ps short (tracking_span_table in signoff/pending). The table has not been made in the NQS view.
   * - R41
     - The kit's cards leave the NQS model off, and the element had been sized with it on. At tt, band 19, the line gained 172.9 ps from vtrkp 0 to 0.4 V on the cards against 112.4 ps with NQS, so a DAC code moved tap 8 about twice as far in the sign-off's view.
     - major
     - Every row holds in both views, the element's length is chosen where they agree best, and the ceiling and placement come from the worse view.
     - Built in part. The element is 600 nm long, where the two views came closest: at ss, coarse 0, vtrkp 0.4 V the line read 546.3 ps on the cards and 525.6 ps with NQS, against 706.7 and 558.3 ps at 1200 nm (failure note: Tracking element at 1200 nm). make element-nqs runs the line bench's element figures with the NQS model on and commits its table in doc/tracking_span. PLACE_TARGET 896 gives span_ratio_low and span_ratio_high of 2.099 and 1.343 at tt, 1.585 above at ss and 1.440 below at ff on the cards (`python3 benches/line.py --element` at 398a18c with those values), but 1.034 above at tt with NQS, short of 1.1, and no target tried holds tt's span above and ff's span below in both views (span_nqs_tt_high in signoff/pending; failure note: Placement target: span above T at tt against span below T at ff).
   * - R42
     - A preset start skipped the search and so left the element at its lowest code, where at ff it can't take delay out, and a 5% supply fall then ran the fine range out.
     - major
     - A preset carries a DAC code, or the gated placement runs after a preset before tracking.
     - Built. A preset carries a DAC code (PRESET[25:16]), loaded with the outputs gated through the fast path in the LOAD state. The logic bench's drift_fast_preset case starts from coarse 36, fine 64 and DAC 512 and gives 0 gated cycles through the drift (`python3 benches/logic.py`, RTL around the model).
   * - R43
     - At ss the placement lands near DAC code 512, the middle carry, which stepped back by 0.64 LSB with no mismatch, and a backward step larger than the fine loop's dead zone can hold a limit cycle.
     - major
     - Drivers sized, or the upper bits thermometer-coded, so that no major carry steps backwards over the mismatch seeds.
     - Built. The PMOS and NMOS bit drivers have equal resistance at tt and the series units carry a quarter of a percent more than R, so every major carry steps forward by 0.6 to 1.0 LSB at the corners (failure note: Middle carry stepping back with no mismatch). The DAC bench's dac_backward_step, over the nominal run and 30 keyed seeds at every major carry, read 0 LSB at tt, ss and ff (`python3 benches/track_dac.py` at f5ccd8a, schematic).
   * - R44
     - vtrkn is vdd − vtrkp while the mid nodes swing only to vddl, so the two devices of the pair engage at unequal points of the swing, and the tap duty had been measured only near fine 70.
     - minor
     - Reference the pair to the swing it sees, or show the duty holds.
     - Built. The line bench prints the tap duty over the fine range with the element placed: 48.94 to 50.39% at tt, 47.66 to 50.54% at ss and 49.71 to 50.16% at ff in the NQS view (make element-nqs at 00ea858, schematic).
   * - R45
     - vtrkp follows vdd through the ladder, so the element adds to the line's supply sensitivity, and the loop removes only what is slower than its bandwidth.
     - minor
     - Print it, and take it into the work on supply rejection.
     - Built. The line bench prints the delay's sensitivity to vdd with the element placed and at its lowest code: −0.519, −0.862 and −0.327 ps/mV placed against −0.879, −1.021 and −0.623 ps/mV at DAC 0 at tt, ss and ff in the NQS view (make element-nqs at 00ea858, schematic) The placed line sits at a lower coarse code than the line at DAC 0, so the two figures differ in the bank as well as in the element.
   * - R46
     - At ss the binary search's probe at coarse 32 passed no edge to tap 8, read as short, and stopped tap 0.
     - serious
     - Climb from band 0 in steps of four.
     - Built; search bench and model bench.
   * - R47
     - Code flops powered up at a stopping code held clk_logic off for LOSS_CLEAR.
     - serious
     - Clear the codes at once on a loss before clk_logic's first answer.
     - Built; powerup_lock_time (model bench).
