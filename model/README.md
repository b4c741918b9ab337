# Loop model

The model steps the loop once a logic cycle, four reference cycles at a time. The line is a table of measured delay per code, the detector is a sign with an offset, and the sampler reads the taps of an even line at the ref edge. The logic is either the RTL in Icarus under cocotb (tb/closed_loop.py) or its bit-exact Python mirror (model/cacsam_logic.py), and both see the same plant.

To run the model on its own, `python3 model/run_model.py --help` lists the inputs (line table, detector offset, period, duty cycle, drift and reference loss). The datasheet's section on the Python model describes them and what the run prints.

## Plant

For applied codes (coarse, fine) the line delay is

D = D_table(coarse, fine) · (1 + (S_v · Δvdd + S_T · ΔT) / D_s)

where S_v (ps/mV) and S_T (ps/°C) are the line's sensitivities measured at the lock codes, D_s is the delay there, and Δvdd and ΔT are the drift from the corner. The arbiter pairs tap 8 with the nearest ref edge, so its phase error is

e = wrap(D − T) + offset, folded into [−T/2, T/2)

and it says early for e < 0 (more delay wanted) and late otherwise. A detector offset measured as fb minus ref at the flip enters negated, so the loop settles at D = T plus that offset. A swapped detector (sign −1) turns every decision round.

Tap k rises k·D/8 after ref and stays high for the input's duty cycle. The sampler reads each tap at ref plus its offset, using the rising or the falling offset according to which edge of the tap is nearer the ref edge. Without a reference there are no ref edges, so the plant makes no decision and clk_logic stops.

The coarse bank acts on the next ref edge. The fine code reaches the line through the header and vddl's decoupling, which the plant takes as a first-order lag. The time constant τ(coarse, fine, direction) comes from the line bench's measurement at the corner (vddl_time_constants in benches/line.py, which the model bench runs at its own band), which steps the fine code by 8 codes at the top of the 2 GHz band's fine range and by 16 codes in the middle and at the low end, up and down, and fits a lag to the period average of vddl. At tt it reads about 125 ps at the low end, 180 to 200 ps in the middle and 350 to 380 ps at the top, because the header's conductance falls as the code rises. The plant keeps the lag as the fine code that the present vddl would give when settled, and at every ref edge the line delay is

D = D_new + (D_now − D_new) · w

where D_now and D_new are the table's delays at the coarse code in force for that settled code and for the new fine code, and w is exp(−t/τ) averaged over the eight stages, t being the time from the code change to the edge's pass through each stage. The codes change as the first ref edge of the logic cycle enters tap 0. Flags made in one logic cycle are seen by the logic two edges later, one cycle in the retimer and one in the logic.

Where no time constants are at hand (the logic bench's parameter sets, the loop bench's settling run and the preset sweep, whose answers are looked up by code), the fine code reaches the line a whole logic cycle after the thermometer lines change, which is slower than vddl on transistors.

## Carry

model/carry.py follows tap 8 across one carry with the same lag: the coarse code acts on every stage from the moment it changes, and vddl relaxes toward the new fine code from the moment that changes. The excursion is measured as the glitch bench measures it on transistors, as the error of the first four tap 8 edges after the coarse change less the mean error before it, where it is largest, positive when tap 8 is early. The model bench runs it on every carry that the RTL makes in its carry and drift cases, with both halves at 0, T/4, T/2 and 3T/4 after a tap 0 edge, and on the glitch bench's four carries at their own code delays.

model/carry_mechanisms.py runs the same lag through four ways of making a carry (today's, staged over the stages, a shaped edge and a slow tracking element) and the loop between them, at the three corners' committed tables. The study and its choice are written up in Carry mechanisms.

## Line table

The table holds the codes that the model bench measures: fine 0 at a few probe codes and around each band, and fine sweeps at the bands that hold 455, 500 and 556 ps. `LineTable.filled()` makes the whole 64 by 128 table from them. The header scales every stage through vddl, so every coarse code is given the relative fine curve s(f) of the best-measured band, D(c, f) = D(c, 0) · (1 + k · s(f)), with the stretch k fitted at each measured fine code of that coarse code. Every measured delay is kept, and fine 0 of an unmeasured coarse code is interpolated between its neighbours.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| model (benches/model.py), every corner | characterisation of the line, detector and sampler on transistors, then the RTL around the model fitted to it, then every preset code on the mirror | lock_time, relock_time, harmonic_locks, code_dither_stretch, drift_gated_cycles, carry_excursion, model_lock_1g8, model_lock_2g2, model_too_slow_flag, model_too_slow_gated |
| logic (benches/logic.py), typical | self-checking cases on the RTL around the model, with the line tables and offsets of tests/cases/logic_bench_parameters.json | logic_bench |

The runs around the RTL are a start-up case (lock from reset at 2.0 GHz, 1 µs held, a 1 µs loss of reference and the relock, then the drift), lock from reset at 1.8 and 2.2 GHz, a carry case and an input 30% slower than the longest line. In the drift case the supply ramps 5% down and back over 20 µs each way while the temperature moves 40 °C, down at ss and up at tt and ff. In the carry case the input period ramps by the fine range of the 2 GHz band up, down to the same distance below, and back, 8 µs each way, which the loop can only follow by carrying.

The preset sweep runs the mirror from reset with each preset code, coarse 0 to 63 by fine 0 to 127, until it locks with every output open. A run that locks with the line more than T/4 from T, or that has not locked after 8192 cycles or three band searches, counts in harmonic_locks.

## Logic bench cases

Each case runs the RTL from reset around the model and checks itself. The loop cases must lock within 3 µs (10 µs from a harmonic preset) with the line within T/4 of T, and never open an output away from it.

| Case | Parameters | Checks |
|---|---|---|
| preset_2t, preset_3t | typical line at 2T, slow line at 3T | lock at T after the restart, no output open near the harmonic |
| lock at 1.8 and 2.2 GHz, 45% and 55% duty | slow and fast lines | lock from reset, held for 1 µs |
| too_fast, too_slow | slow line at 0.8 of its shortest delay, typical line at 1.3 of its longest | STATUS and EVENTS flag it, no output ever opens |
| too_fast_retry, too_slow_retry | the same inputs | the status bit stays set at every cycle through two retry searches, and STATUS read during the first retry search of too_slow shows it |
| loss_normal, loss_3us, two_losses, stopped_high, stopped_low | typical line | outputs gated within 200 ns, STATUS.reference_lost, held codes kept, relock within 300 ns, EVENTS.reference_lost set and cleared by writing 1 |
| loss_hold, loss_bypass | typical line | codes kept through a 1 µs loss, outputs open again after the return |
| drift | typical line and sensitivity | no output gated |
| reset_at_lock, reset_in_lock | typical line | oe clears at once, the codes move four or more cycles later |
| registers, unmapped | typical line | reset values, write and read-back, read-only registers, PSLVERR and zero data on an unmapped address |

## Results

`python3 benches/model.py --corner CORNER` at 49a4341 (tt and ff) and 3c624b0 (ss), which differ only in a time-base argument of model/carry.py. Every figure is from the model, fitted to schematic (transistor) runs at the same corner, with the fine code through vddl's lag. The CPU times are from a machine that was fully loaded by other runs, where the line bench took about twice its usual CPU time.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| band at 2 GHz | 19 | 6 | 44 |
| vddl τ at fine 8, up and down (ps) | 126, 128 | 257, 249 | 68, 75 |
| vddl τ at fine 72, up and down (ps) | 196, 183 | 359, 331 | 107, 104 |
| vddl τ at fine 123, up and down (ps) | 378, 353 | 643, 631 | 207, 196 |
| lock_time_us | 0.300 | 0.276 | 0.292 |
| relock_ns | 182 | 186 | 190 |
| harmonic_locks | 0 | 0 | 0 |
| dither_codes_pp | 1 | 1 | 1 |
| drift_gated_cycles | 0 | 0 | 0 |
| lock at 1.8 and 2.2 GHz | held | held | held |
| too slow: status set, outputs open | 1, 0 cycles | 1, 0 cycles | 1, 0 cycles |
| carry_excursion_ps | 18.62 | 24.17 | 12.54 |
| carry_excursion_up_ps | −8.78 | −24.17 | +6.70 |
| carry_excursion_down_ps | −18.62 | +13.21 | −12.54 |
| characterisation_cpu_minutes | 10.08 | 8.40 | 10.23 |
| cpu_minutes | 11.25 | 9.03 | 11.17 |

The carry excursion still misses its 3 ps (failure note: Tap 8 excursion across a carry). The largest excursions are now the error of the learned fine move, for example 17 ps from a carry down at tt in the drift case whose fine move of 89 codes overshoots, rather than the lag.

The glitch bench's four carries at tt on transistors (`python3 benches/glitch.py --corner tt_0v70_25c --carry-only --jobs 1`, at 8dc439d) read −5.68 and −5.62 ps for the carries down (code delays T/4 and 3T/4) and +5.44 and +5.28 ps for the carries up (0 and T/2). The model with the line table and time constants of the tt run above gives −5.38, −5.37, +6.89 and +7.08 ps at the same codes (carries up from coarse 16 at fine 124, down from coarse 21 at fine 3, and the logic's first moves), with both halves placed at each run's code delay after a tap 0 edge, so it now follows the transistors in sign and to within 0.3 ps down and 1.8 ps up. At ss the carries up follow edge by edge, while the carries down, which only turn bit 0 off, read 7.0 and 10.6 ps in the model against 3.2 and 3.7 ps on transistors (failure note: Model with vddl's lag on the carries down at ss). With the fine code held for a whole logic cycle the model gave 16.97 ps for the row against 5.67 ps on transistors. The model bench's own figures glitch_*_model_excursion_ps take the coarse codes from the model's table, which chose coarse 15 for the carry up at tt, one below the glitch bench's choice, because the band's delay at fine 124 lies near a rounding boundary there.
