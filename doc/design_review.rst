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
     - The line bench prints both ends of the range, the largest coarse step and the fine range at every corner (built, coarse step 20.8 ps at ss and fine range 3.3 to 4.9 coarse steps). The model run at 1.8 GHz at the fast corner is pending with the model bench.
   * - R2
     - At 2T, taps 2 and 6 read alike and the pattern was checked only in lock, so a preset near 2T tracked to 2T and stayed there with the outputs gated.
     - serious
     - Lock pattern on taps 2, 3, 5 and 6 (0, 0, 1, 1), checked in tracking too. A wrong pattern, a fine end stop held for 64 cycles or no lock in 1024 cycles restarts the search.
     - Model sweep of every preset code and logic bench cases at 2T and 3T. Pending with the sequencer and lock detector.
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
     - The closed-loop bench measures the latency on transistors (built, about 2 logic cycles at tt). The thresholds lock the model at latencies 2 to 5. The model case with zero noise at the latency plus one is pending with the model bench.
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
     - Logic reset behaviour is in the RTL and the Icarus reset test (built). The divider has no reset. The glitch bench case of a reset in lock at every corner is pending.
   * - R9
     - The band-0 test on tap 4 depended on duty cycle, and a search with fine at mid-range at the slow corner and 2.2 GHz started above T and climbed to 2T.
     - serious
     - Binary search at fine 0 on whether the snapshot holds a 1 followed by a 0 toward tap 8. Then step back two bands and track from fine mid-range.
     - Logic bench with 45% and 55% duty at 1.8 and 2.2 GHz, with inputs too fast and too slow. Pending with the sequencer.
   * - R10
     - In hold or bypass, outputs gated on a reference loss waited for a relock that held or manual codes never give.
     - serious
     - In hold or bypass the codes are kept and the outputs open once the return is confirmed.
     - Logic bench, a 1 µs loss in each mode. Pending with the reference monitor and registers.
   * - C1
     - The sampler's offset between ref and the taps has no budget. At the fast corner a coarse step is about 9 ps, and a sampler that acts 20 ps late makes the band search pick a band whose fine range can't reach T. The loop then restarts forever.
     - serious
     - Matched ref and tap paths in the sampler, with its offset held to a fraction of a coarse step and measured. The model's snapshots carry the measured offset.
     - The sampler bench prints its offset at every corner (built). Feeding it to the model's snapshots is pending with the model bench.
   * - C2
     - Locked at ff, 0.735 V, with one to two coarse steps of fine headroom. A slow supply fall to 0.665 V adds about 10% of delay, the fine code reaches 0 and the outputs are gated and the search restarts.
     - serious
     - Fine range and starting band sized so that headroom each way covers the supply and temperature drift after lock.
     - A drift case at each corner that must keep the outputs enabled. Pending with the sequencer.
   * - C3
     - The static phase error is judged on nominal devices, but path and arbiter mismatch can give about 0.9 ps sigma, or 3.3 ps at three sigma with offset and dither.
     - serious
     - Run the detector with its ref and fb paths over fixed mismatch seeds, add the worst offset to the reported static phase error and apply each seed's offset to the ph8 to ph1 spacing.
     - Pending with the mismatch bench.
   * - C4
     - The TSPC divider's dynamic nodes leak during a 1 µs reference loss at 105 °C, so clk_logic can start with a runt edge when the reference returns and corrupt the held codes.
     - serious
     - Keepers on the divider's dynamic nodes that can float high. The two nodes that can float low are held by slvt pull-downs that out-leak the rvt devices above them by more than ten times at ss.
     - The divider bench stops the input high and low for 1 µs each and counts extra or short clk_logic edges at every corner (built).
