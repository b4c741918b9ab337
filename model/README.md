# Loop model

The model steps the loop once a logic cycle, four reference cycles at a time. The line is a table of measured delay per code with the tracking element's added delay on top, the detector is a sign with an offset, and the sampler reads the taps of an even line at the ref edge. The logic is either the RTL in Icarus under cocotb (tb/closed_loop.py) or its bit-exact Python mirror (model/cacsam_logic.py), and both see the same plant.

To run the model on its own, `python3 model/run_model.py --help` lists the inputs (line table, detector offset, period, duty cycle, drift and reference loss). The datasheet's section on the Python model describes them and what the run prints.

## Plant

For applied codes (coarse, fine) and the element's control voltage vtrkp the line delay is

D = (D_table(coarse, fine) + E(coarse, vtrkp)) · (1 + (S_v · Δvdd + S_T · ΔT) / D_s)

where S_v (ps/mV) and S_T (ps/°C) are the line's sensitivities measured at the lock codes, D_s is the delay there, and Δvdd and ΔT are the drift from the corner. The arbiter pairs tap 8 with the nearest ref edge, so its phase error is

e = wrap(D − T) + offset, folded into [−T/2, T/2)

and it says early for e < 0 (more delay wanted) and late otherwise. A detector offset measured as fb minus ref at the flip enters negated, so the loop settles at D = T plus that offset. A swapped detector (sign −1) turns every decision round.

Tap k rises k·D/8 after ref and stays high for the input's duty cycle. The sampler reads each tap at ref plus its offset, using the rising or the falling offset according to which edge of the tap is nearer the ref edge. Without a reference there are no ref edges, so the plant makes no decision and clk_logic stops.

The coarse bank acts on the next ref edge. The fine code reaches the line through the header and vddl's decoupling, which the plant takes as a first-order lag. The time constant τ(coarse, fine, direction) comes from the line bench's measurement at the corner (vddl_time_constants in benches/line.py, which the model bench runs at its own band), which steps the fine code by 8 codes at the top of the 2 GHz band's fine range and by 16 codes in the middle and at the low end, up and down, and fits a lag to the period average of vddl. At tt it reads about 125 ps at the low end, 180 to 200 ps in the middle and 350 to 380 ps at the top, because the header's conductance falls as the code rises. The plant keeps the lag as the fine code that the present vddl would give when settled, and at every ref edge the line delay is

D = D_new + (D_now − D_new) · w

where D_now and D_new are the table's delays at the coarse code in force for that settled code and for the new fine code, and w is exp(−t/τ) averaged over the eight stages, t being the time from the code change to the edge's pass through each stage. The codes change as the first ref edge of the logic cycle enters tap 0. Flags made in one logic cycle are seen by the logic two edges later, one cycle in the retimer and one in the logic.

Where no time constants are at hand (the logic bench's parameter sets, the loop bench's settling run and the preset sweep, whose answers are looked up by code), the fine code reaches the line a whole logic cycle after the thermometer lines change, which is slower than vddl on transistors.

## Tracking element

E(coarse, vtrkp) is the delay that the element adds to the line, a table of vtrkp levels against added delay at a few coarse codes (model.ElementTable, CSV columns coarse, vtrkp_v and added_ps, with "lost" where the line lost its swing). It is linear between levels and between coarse codes and held beyond the codes given. At each code the line keeps its swing up to half-way from the last level that kept it to the first that lost it. Above that the taps pass no edge, so the detector decides nothing and every tap of the snapshot reads 0, as a line with no swing would give. Tap 0 keeps running there unless a case sets a code limit (stop_limit, coarse + DAC code) above which tap 0, and with it clk_logic, stops.

vtrkp relaxes toward trk · vdd / 1024 as a first-order lag, a reference period at a time, with τ_slow while trk_fast is low and τ_fast while it is high. Both are taken per corner from one table, model/dac_time_constants.csv, which every plant with the element reads through `dac_time_constants(corner)`; a crossing of the ranges takes the row of its process. The table holds the DAC bench's figures for the DAC without a filter resistor (the 13 kΩ ladder into 2.8 pF a node with the element, and the 1.1 kΩ boost ladder), `python3 benches/track_dac.py --corner C` at f5ccd8a, schematic:

| Corner | τ_slow (ns) | τ_fast (ns) |
|---|---|---|
| tt_0v70_25c | 42.90 | 3.687 |
| ss_0v665_105c | 52.06 | 4.480 |
| ff_0v735_m40c | 35.32 | 3.073 |

A plant configuration names its corner and can still set both by hand (tau_slow_ps, tau_fast_ps). The release of the fast path also steps vtrkp by a millivolt or two through the element's current, which the plant does not model. vtrkp follows the supply's drift through the ladder, so a fall of vdd lowers it with the rest of the line.

Until the model bench measures the element on transistors, the tables are those of the element's block-level runs in doc/tracking_element.md (NQS view, tt band 19, ss band 6 and ff band 44 with coarse 0 at each corner, and ff coarse 4), on the codes of the logic bench's line tables: `python3 model/element_tables.py` writes tests/cases/logic_element_typical.csv, _slow.csv and _fast.csv and names them in tests/cases/logic_bench_parameters.json. Coarse 0 maps to coarse 0 and each run's band to the code of the line table whose delay at fine 64 is nearest 500 ps (23, 9 and 46), and the added delay is kept as measured. The two benches have about the same coarse step (12.6 against 12.4 ps at tt, 7.5 against 6.8 ps at ff), so the stage's drive is about the same, and the tables differ mostly in the mid node's fixed capacitance. The quasi-static view of the kit's cards as loaded multiplies what the element adds above its delay at 0 V by 172.9/112.4 = 1.54, the two views' ratio at tt, band 19, from 0 to 0.4 V (design review, R41), and keeps the same swing limits, which were not measured in that view.

## Carry and tracking steps

The coarse code no longer carries: it changes only with the outputs gated. model/carry.py follows tap 8 across one DAC step with the same vddl lag and the DAC's slow lag (tracking_excursion). The line starts settled at the lock codes, vtrkp moves from the old code's level to the new one's with τ_slow, and a simplified fine loop moves one code every cycle or every 16 cycles (the ALGC's lowest gain) toward lock from the mean error of the last two edges of the cycle before last. The excursion is the largest distance of tap 8's error from its mean before the step, over six time constants after it, positive when tap 8 is early. tracking_figures gives the model bench's carry_excursion_ps: the worst of the DAC's largest carry (511 to 512) and a step at the lock point, each up and down, at both loop speeds, with carry_excursion_up_ps and carry_excursion_down_ps the signed worst of each direction. The DAC is ideal in the model; a carry measured on the DAC's bench enters as carry_lsb (for example −0.64 LSB at ss). The simplified loop has no dither, so what it leaves is the step's own excursion with a floor of about half a fine code.

carry_excursion, the excursion across a coarse change with the fine move on the same edge, stays for the glitch bench's carries. doc/carry_mechanisms.py ran four ways of making a carry through the same lag, which chose the tracking element (Carry mechanisms).

## Line table

The table holds the codes that the model bench measures: fine 0 at a few probe codes and around each band, and fine sweeps at the bands that hold 455, 500 and 556 ps. `LineTable.filled()` makes the whole 64 by 128 table from them. The header scales every stage through vddl, so every coarse code is given the relative fine curve s(f) of the best-measured band, D(c, f) = D(c, 0) · (1 + k · s(f)), with the stretch k fitted at each measured fine code of that coarse code. Every measured delay is kept, and fine 0 of an unmeasured coarse code is interpolated between its neighbours.

Far above its band the line loses its edges. The model bench reads fine 0 at coarse 0, 8, 16 and up to 63, and (63, 127), at each of the three periods in one transistor run, and (63, 127) with the DAC at DAC_CEILING at 500 ps, and marks each code as passed, lost (no whole edge reaches tap 8) or stopped (tap 0 has no edge), with what the taps read (model_marks.csv in the run folder, `CodeMarks`). A code at or below a passed code in coarse, fine and DAC passes. Otherwise a code at or above a stopped code stops tap 0 and clk_logic, and a code at or above a lost code reads as the highest lost code under it, with no early or late decision. At ss and 2.0 GHz coarse 24 is lost and reads 00110001, coarse 32 reads 01111111 and coarse 56 stops tap 0. A plant at a period with no marks fails.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| model (benches/model.py), every corner | characterisation of the line, the element, the detector and the sampler on transistors, then the RTL around the model fitted to it, then every preset code on the mirror | lock_time, relock_time, harmonic_locks, code_dither_stretch, drift_gated_cycles, carry_excursion, model_lock_1g8, model_lock_2g2, model_lock_time_1g8, model_lock_time_2g2, powerup_lock_time, model_too_slow_flag, model_too_slow_gated |
| logic (benches/logic.py), typical | self-checking cases on the RTL around the model, with the line and element tables and offsets of tests/cases/logic_bench_parameters.json | logic_bench |

The runs around the RTL are a start-up case (lock from reset at 2.0 GHz, 1 µs held, a 1 µs loss of reference and the relock, then the drift), lock from reset at 1.8 and 2.2 GHz, a case whose input period ramps by the fine range of the 2 GHz band up, down and back over 8 µs each way, an input 30% slower than the longest line (run without the marks, since its input is slower than every code), and a power-up. In the power-up the code flops hold (63, 127, DAC_CEILING) before the reset's release, a code that stops tap 0 at tt and ss in the marks, and powerup_lock_time_us counts from the release. In the drift case the supply ramps 5% down and back over 20 µs each way while the temperature moves 40 °C, down at ss and up at tt and ff. Both the drift and the ramp are now followed by the DAC, and the traces record its steps with every output open (drift_dac_steps, dac_steps).

Each lock from reset also prints its placement time, from the reset release to the first tracking cycle with the release wait included (placement_ns at 2.0 GHz, lock_1g8_placement_ns, lock_2g2_placement_ns). At ff, where the element holds the least below its lock point, a second drift starts from a preset load instead of a search, as the logic bench's drift_fast_preset does: fine 64, the DAC at the placement's target and the coarse code whose delay there is nearest the period. drift_gated_cycles is the sum over both drifts, and it is left out when the preset run does not lock. drift_search_gated_cycles and drift_preset_gated_cycles give each drift alone.

The preset sweep runs the mirror from reset with each preset code, coarse 0 to 63 by fine 0 to 127, until it locks with every output open. A run that locks with the line more than T/4 from T, or that has not locked after 8192 cycles or three band searches, counts in harmonic_locks.

## Logic bench cases

Each case runs the RTL from reset around the model and checks itself. The loop cases must lock within 3 µs (10 µs from a harmonic preset) with the line within T/4 of T, and never open an output away from it. Every case also fails on a change of the coarse pins while an output enable is set, or within the clk_logic cycle after the enables closed, on an output enabled within SETTLE_CYCLES of the DAC's fast path opening, and on any DAC code above DAC_CEILING, over its whole run. The bench reads DAC_CEILING, PLACE_TARGET, TRACK_CYCLES and SETTLE_CYCLES from the defaults in the RTL's source (model/cacsam_logic.py, `rtl_defaults`), which are also the mirror's defaults.

| Case | Parameters | Checks |
|---|---|---|
| preset_2t, preset_3t | typical line at 2T, slow line at 3T, DAC 0 | lock at T after the restart, no output open near the harmonic |
| placement_typical, placement_slow, placement_fast | each corner's line and element at 2.0 GHz | lock from reset, held for 1 µs; prints the time to the start of tracking, the release wait included |
| lock at 1.8 and 2.2 GHz, 45% and 55% duty | slow and fast lines | lock from reset, held for 1 µs |
| too_fast, too_slow | slow line at 0.8 of its shortest delay, typical line at 1.3 of its longest | STATUS and EVENTS flag it, no output ever opens |
| too_fast_retry, too_slow_retry | the same inputs | the status bit stays set at every cycle through two retry searches, and STATUS read during the first retry search of too_slow shows it |
| loss_normal, loss_3us, two_losses, stopped_high, stopped_low | typical line | outputs gated within 200 ns, STATUS.reference_lost, held codes (DAC included) kept, relock within 300 ns, EVENTS.reference_lost set and cleared by writing 1 |
| loss_hold, loss_bypass | typical line | codes kept through a 1 µs loss, outputs open again after the return |
| drift, drift_fast | typical and fast lines, each with its drift | lock from reset, then no output gated through the drift |
| drift_fast_preset | fast line, preset at the DAC's placement target | no search, then no output gated through the drift |
| bypass_ceiling | typical line, manual DAC code 1023 | the DAC slews to the ceiling with the outputs open and stops there, and a gated load with a coarse change loads the ceiling |
| track_ceiling | typical line, preset whose line is 5 to 40 ps short at fine 127 with the DAC at the ceiling | tracking takes the DAC to the ceiling and no further, and EVENTS.end_stop is set |
| stop_tap0 | typical line, tap 0 stopped 40 DAC codes above the lock point | a bypass DAC code below the ceiling stops tap 0; outputs gated, codes cleared to minimum delay by the long loss, and, with bypass left during the stop, a new search and lock without a reset |
| reset_at_lock, reset_in_lock | typical line | oe clears at once, the codes move four or more cycles later |
| power_up_stop | typical line, code flops at (63, 127, 1022) before the reset's release, a code that stops tap 0 | the codes clear without clk_logic soon after the release, and the loop locks within 3 µs of the release |
| lost_taps_slow_2ghz, lost_taps_slow_2.2ghz | slow line whose taps from coarse 29 up pass no edge and read 00111111 | the search finds the band below the lost codes and the loop locks within 3 µs |
| registers, unmapped | typical line | reset values, write and read-back, read-only registers, PSLVERR and zero data on an unmapped address |

## Placement and tracking values

`python3 model/choose_placement.py --jobs 2` runs the logic's mirror from reset around the three parameter sets at 1.8, 2.0 and 2.2 GHz, with the element in its NQS and its quasi-static view, and the drift cases at 2.0 GHz from a search and from a preset at the placement target. A run fails when it has not locked within 3 µs, when the search restarts, when the line loses its swing, or when an output gates during the drift. With `--sweep` it varies one value at a time from the defaults, and `--set name=value` tries others. The values were chosen this way, from runs at 2326ecd and later on the same sets.

- PLACE_TARGET 896. The line bench sets it on transistors, from the element's span either side of T at the three corners in both views (doc/failures/line-placement-span.md). On the model it fails the slow set. The plant's element tables are still those of the 1200 nm element, whose slow table loses the swing at 0.35 to 0.39 V at bands 5 to 9, and the placement's rises take vtrkp past that at 1.8 and 2.0 GHz. The 600 nm element in the line keeps its swing up to DAC 1023 with the line near T at every corner. At 512, the value chosen on the model, the line bench's span rows fail at all three corners.
- PLACE_STEP 64 and TRACK_CYCLES 8. The placement can overshoot by up to one step at coarse 0, the slow corner's lock, and tracking then walks the DAC back a code every TRACK_CYCLES while the lock timeout runs. With the 600 nm element's tables and PLACE_TARGET 896, 48 left the slow set at 1.8 GHz without lock within 3 µs (logic bench), and 96 locked every logic bench case in 2.52 µs at worst but walked back so long at band 0 that the mirror's end-stop stream never reached its end stop. 64 locks every logic bench case in 2.21 µs at worst and every reset run of the mirror in 2.67 µs (`python3 benches/logic.py` and `python3 model/choose_placement.py --jobs 2` at 92c64a0, model). A preset at the placement target at the slow corner walks back about 170 codes and locks in 4.49 and 4.95 µs in the two views, the two failed runs of that mirror run. TRACK_CYCLES 8 moves the DAC code about as fast as vtrkp follows (16 ns a code against 35 to 52 ns), and the fine code takes up the rest.
- PLACE_WAIT 16. It was chosen against a fast path of 13.7 ns, where eight cycles left 31% of a rise unsettled when the descent starts and sixteen left 10%. With the boost ladder (5.5 ns at ss) sixteen cycles at 2.2 GHz are 29 ns, or 5.3 τ_fast, and leave 0.5%. The same wait follows a preset or bypass load (LOAD) and the search's first step at band 0.
- SETTLE_CYCLES 100. Letting go of the fast path steps vtrkp by a millivolt or two, which settles with τ_slow, so the sequencer releases it on the edge that enters SETTLE and keeps every output gated for SETTLE_CYCLES. Three τ_slow at ss, taken as 50 ns, are 150 ns, or 83 cycles at 2.2 GHz, and 100 is the next round number above that. The placement, a preset and a gated bypass load all end in this wait. A short loss of reference neither moves the DAC nor closes its fast path, so the return goes straight back to tracking, hold or bypass, and a long loss clears the codes and searches again.
- CLIMB_STEP 4. The search climbs from band 0 in steps of four bands and halves the last step twice, so it never probes more than four bands above one that showed no edge. At ss the line loses its edges from about coarse 24 at 2.0 GHz, far above a band that lies at coarse 0 to 8, while a binary search's first probe at 32 read as a short line there. Climbing costs 8 more cycles than the binary search at tt and at most 18 probes with band 0 (logic bench at 294644d: lock from reset 1984 ns typical, 2144 ns slow, 2160 ns fast and 2337 ns fast at 1.8 GHz, model).
- COARSE_SLEW 2. A step of two codes shortens a clk_logic cycle by about 3/8 of two coarse steps, 16 ps at ss, inside the 92 ps of setup slack at the slow corner; a step across a bit boundary kicks tap 0 about as hard at one code as at two. 1 and 4 lock every run as well.
- DAC_CEILING 1022, LOSS_CLEAR 256. The line bench finds no code at which a mid node misses its swing with the line nearest T at 2 GHz, at any of the three corners, on the cards or with NQS. One code is left under the top so that the sequencer's clamp still compares with a code the DAC can reach. At this ceiling the typical table loses its swing at every coarse code, so the logic bench can't build its track_ceiling case and counts it as failed. LOSS_CLEAR is well above the logic bench's 3 µs loss. A loss seen before clk_logic has answered once since the reset clears the codes at once instead, because code flops that power up at a code that stops tap 0 would otherwise hold it for LOSS_CLEAR (power_up_stop: cleared 140 ns after the release, lock 2260 ns after it, logic bench at 294644d, model).

## Results

The figures below are from the model: the RTL in Icarus around the logic bench's parameter sets (line tables from the model bench on transistors, element tables from the block-level runs), with each set's DAC time constants from model/dac_time_constants.csv (the design's values of 38, 48 and 29 ns then, before the DAC bench's figures replaced them) and the release wait of SETTLE_CYCLES 100, at 30abbee. `python3 model/run_model.py --set SET` runs the start-up case with the loss and the drift, and computes the tracking steps from its lock codes with the vddl time constants of model/vddl_time_constants.csv and the set's τ_slow. `python3 benches/logic.py` and `python3 model/choose_placement.py --jobs 1` ran at the same commit. The model bench (benches/model.py) has not been run with the element yet. The first five rows were made again at 92c64a0, with the 600 nm element's tables (model/element_tables.py), DAC_CEILING 1022, PLACE_TARGET 896 and PLACE_STEP 64 (`python3 benches/logic.py`, `python3 model/choose_placement.py --jobs 2`); the rows below them are from 30abbee, with the 1200 nm element's tables and PLACE_TARGET 512, and were not run again.

| Figure | typical | slow | fast |
|---|---|---|---|
| reset release to tracking, release wait included, 2.0 GHz (ns, logic bench) | 1486 | 1200 | 1632 |
| lock from the reset release, 2.0 GHz (µs, logic bench) | 1.968 | 2.208 | 2.044 |
| lock codes (coarse, fine, DAC, logic bench) | 3, 106, 904 | 0, 41, 724 | 18, 105, 900 |
| reset release to tracking, worst of 1.8 to 2.2 GHz and both views (ns, mirror) | 1669 | 1429 | 1851 |
| lock from the reset release, worst of 1.8 to 2.2 GHz and both views (µs, mirror) | 2.247 | 2.668 | 2.204 |
| relock after 1 µs (ns) | 178 | 182 | 176 |
| dither (codes peak to peak) | 1 | 1 | 1 |
| mean phase error in lock (ps) | −0.12 | −0.04 | 0.05 |
| drift: gated cycles, DAC steps up and down | 0, 0, 39 | 0, 38, 0 | 0, 0, 36 |
| carry_excursion_ps | 0.56 | 0.53 | 0.50 |
| carry_excursion_up_ps, down | −0.39, +0.56 | +0.41, +0.53 | −0.21, +0.50 |
| tracking step 511 to 512 and back (ps) | −0.29, +0.56 | −0.27, +0.53 | −0.21, +0.50 |
| tracking step at the lock point, up and down (ps) | −0.39, −0.26 | +0.41, +0.43 | −0.17, +0.17 |

The logic bench passes all its 35 cases at 92c64a0 (failures = 0, 1.5 CPU minutes). The mirror's run of the chosen values locks every one of its 18 runs from reset, in 2.67 µs at worst (slow set, 2.0 GHz, quasi-static view), with no gated cycle in the drift runs and tap 8 within 0.46 ps of the period through them. Two of its 30 runs fail: the drift from a preset at the placement target at the slow corner, which locks in 4.49 and 4.95 µs. The release wait adds 200 ns to every lock from reset and none to the relock.

### Model bench

The model bench characterises the line, the element, the detector and the sampler on transistors at its own corner (schematic) and closes the RTL around the model fitted to them. `python3 benches/model.py --corner CORNER` at a6605a5 gives these figures, with PLACE_TARGET 512 and PLACE_STEP 48 then, before the line bench's placement values. It has not been run at tt since the element went in.

| Figure | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|
| bands at 455, 500 and 556 ps | 3, 5, 8 | 37, 44, 52 |
| detector offset, sampler offset (ps) | 0.0003, 1.168 | 0.0003, 0.4015 |
| reset release to tracking, 1.8, 2.0 and 2.2 GHz (ns) | 1181, 1060, 898.7 | 1201, 1116, 982.3 |
| lock_time_us at 2.0 GHz, and at 1.8 and 2.2 GHz | 1.308; 1.450, 1.444 | 1.320; 1.395, 1.088 |
| lock codes (coarse, fine, DAC) | 0, 95, 512 | 36, 81, 512 |
| relock_ns after 1 µs | 174 | 182 |
| dither_codes_pp, mean phase error in lock (ps) | 1, −0.128 | 1, −0.059 |
| drift from the search: gated cycles, DAC span | 0, 512 to 546 | 0, 403 to 512 |
| drift from the preset (coarse, fine, DAC): lock, gated cycles, DAC span | not run | 37, 64, 512: 0.527 µs with no search, 0, 336 to 512 |
| carry_excursion_ps (up, down) | 0.747 (−0.704, −0.747) | 0.562 (+0.261, +0.562) |
| too_slow_flagged, too_slow_open_cycles | 1, 0 | 1, 0 |
| harmonic_locks over 8192 presets | 0 | 0 |
| CPU minutes, characterisation and whole bench | 5.98 and 6.71 | 6.92 and 7.98 |

Every model row is met at both corners. The characterisation stays above the 3 CPU minutes planned for it. At ss the line's band runs take about 2.3 minutes, its supply and temperature sensitivity 0.9, vddl's time constants 1.1 and the element's table 1.1. The same run at ss on a machine busy with other simulations read 8.34 and 9.30 minutes with the same figures, so the CPU time of one run moves by a third with the load.

