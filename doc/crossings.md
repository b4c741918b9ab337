# Crossings of the ranges

The three locked corners pair the slow process with the low supply and the hot end, and the fast process with the high supply and the cold end. The specification's ranges allow other pairings, and a block can fail at one of them while passing all three corners. Before the corners count as closed we ran each block's shortest bench once at four crossings, outside CI. Every figure on this page is from a schematic (transistor) run at a crossing, so every figure here lies outside the locked corners of the sign-off.

## Settings

The crossings are in signoff/crossings.toml, in the form of the locked corners. signoff never reads that file. The benches build a header for a crossing by name through benches/cacsam_sim.py, as they do for a corner, and wire loads scale with wire_scale = 1.

| Crossing | Process | vdd | Temperature | c_spread | r_spread | What it crosses |
|---|---|---|---|---|---|---|
| ss_0v665_m40c | ss | 0.665 V | −40 °C | 1.10 | 1.15 | slow and cold |
| ff_0v665_105c | ff | 0.665 V | 105 °C | 0.90 | 0.85 | fast and hot at low supply |
| ss_0v665_105c_rc_fast | ss | 0.665 V | 105 °C | 0.90 | 0.85 | fast passives against slow transistors |
| ff_0v735_m40c_rc_slow | ff | 0.735 V | −40 °C | 1.10 | 1.15 | slow passives against fast transistors |

The blocks and their benches are:

| Block | Bench | Rows judged |
|---|---|---|
| line (stage, header, and the buffer as the line sees it) | line | line_delay_min, line_delay_max, coarse_step |
| detector | detector | detector_wrong_decisions |
| sampler | sampler | sampler_pattern, sampler_offset |
| output buffer | outbuf | outbuf_min_pulse, outbuf_runts, outbuf_duty |
| divider | div4 | div4_divides_low, div4_divides_high, div4_stop_edges |
| bias | bias | por_holds, por_delay, reset_follow |

A row is judged at a crossing whatever corners it names, except a row held at tt_0v70_25c alone, which is shown for information. coarse_step names the slow corner only, and we judge it at every crossing all the same. The output buffer is driven by a line stage at the lowest vddl of the tracked range, which is the lock band at fine code 127. At the locked corners that point is written into the bench. At a crossing it is taken from the line run at the same crossing, as the mean vddl over the measured window of (lock band, 127) in the line bench's 2 GHz band run. Applied to the line benches of the clean-clone sign-off run at 71da770, which simulate the same blocks, the rule gives 0.6031, 0.5616 and 0.6485 V at tt, ss and ff, against the 0.602, 0.556 and 0.648 V written into the bench.

## Running them

```
make -j2 crossings
```

Each run gets its own folder, build/crossings/CROSSING/BENCH, with the bench's output and a result.json that records the command, the exit code, the commit, the date and the wall time. A run that exists is not repeated, so a folder must be removed to run it again. The target ends with `python3 benches/crossings.py report`, which prints every figure of every run beside its rows' limits and fails if any run is missing, failed or printed a line that is not a figure, or if any judged row is missed. The whole set took 37 to 44 CPU minutes a crossing on a loaded machine.

## Results

Every figure below is from a schematic (transistor) run at a crossing, outside the locked corners. The columns are the crossings in the order of the settings table, and a row's limit is the specification's or the project's, as signoff/cacsam.limits.toml and signoff/cacsam.toml give it. delay_max_period_ps is the input period at which the top code was measured.

| Bench | Figure | Row and limit | ss_0v665_m40c | ff_0v665_105c | ss_0v665_105c_rc_fast | ff_0v735_m40c_rc_slow |
|---|---|---|---|---|---|---|
| line | delay_min_ps | line_delay_min ≤ 410 ps | 253.2 | 194.5 | 277.8 | 167.2 |
| line | delay_max_ps | line_delay_max ≥ 610 ps | 1451 | 853 | 1444 | 811.1 |
| line | delay_max_period_ps |  | 1000 | 1000 | 1000 | 500 |
| line | coarse_step_max_ps | coarse_step ≤ 25 ps | 18.58 | 11.21 | 16.86 | 10.38 |
| line | lock_band |  | 13 | 30 | 12 | 35 |
| line | fine_range_ps |  | 54.43 | 58.53 | 62.07 | 36.77 |
| line | fine_range_coarse_steps |  | 3.145 | 5.962 | 3.688 | 3.924 |
| line | line_power_mw |  | 0.1955 | 0.3181 | 0.1729 | 0.4933 |
| detector | wrong_decisions | detector_wrong_decisions ≤ 0 | 0 | 0 | 0 | 0 |
| detector | decisions_checked |  | 63 | 63 | 63 | 63 |
| detector | offset_ps |  | 0.008 | 0.008 | 0.009 | 0.008 |
| detector | retimer_margin_ps |  | 87.97 | 90.92 | 95.52 | 91.01 |
| sampler | pattern_errors | sampler_pattern ≤ 0 | 0 | 0 | 0 | 0 |
| sampler | offset_rising_ps | sampler_offset -3 to 3 ps | -2.94 | 0.73 | -0.38 | -0.41 |
| sampler | offset_falling_ps |  | 15.36 | 11.28 | 15.61 | 9.91 |
| sampler | handover_margin_ps |  | 219.5 | 224.9 | 223.9 | 220.1 |
| outbuf | vddl_v |  | 0.5844 | 0.5592 | 0.5598 | 0.6483 |
| outbuf | out_duty_pct | outbuf_duty 45 to 55 % | 52.42 | 52.42 | 53.22 | 51.62 |
| outbuf | min_pulse_pct | outbuf_min_pulse ≥ 40 % | 47.61 | 47.63 | 46.81 | 48.47 |
| outbuf | runt_count | outbuf_runts ≤ 0 | 0 | 0 | 0 | 0 |
| outbuf | out_delay_ps |  | 33.01 | 23.82 | 34.33 | 20.85 |
| div4 | div_ok_low | div4_divides_low ≥ 1 | 1 | 1 | 1 | 1 |
| div4 | div_ok_high | div4_divides_high ≥ 1 | 1 | 1 | 1 | 1 |
| div4 | extra_edges | div4_stop_edges ≤ 0 | 0 | 0 | 0 | 0 |
| bias | por_ok | por_holds ≥ 1 | 1 | 1 | 1 | 1 |
| bias | por_delay_ns | por_delay 20 to 200 ns | 103.4 | 43.78 | 45.73 | 97.23 |
| bias | reset_follow_ns | reset_follow ≤ 1 ns | 0.06246 | 0.0427 | 0.06523 | 0.03602 |

Each run is one bench at one crossing, `python3 benches/crossings.py run CROSSING/BENCH`, on this machine while other simulations shared it. Every commit below holds the same blocks as feda011, and the benches differ only by what the crossings needed. The first run, the line at ss_0v665_m40c, ran on feda011 with the crossing header of 9764b90 before it was committed. CPU minutes are those that each bench prints.

| Crossing | Bench | Commit | Started | CPU minutes | Wall minutes |
|---|---|---|---|---|---|
| ss_0v665_m40c | line | feda011+changes | 2026-12-20 18:55 UTC | 16.65 | 20.99 |
| ss_0v665_m40c | detector | 869cc3c | 2026-12-20 19:52 UTC | 8.76 | 12.4 |
| ss_0v665_m40c | sampler | a6d7088 | 2026-12-20 20:05 UTC | 9.62 | 11.34 |
| ss_0v665_m40c | outbuf | 0a801eb | 2026-12-20 20:16 UTC | 5.38 | 6.43 |
| ss_0v665_m40c | div4 | 0a801eb | 2026-12-20 20:23 UTC | 3.21 | 5.14 |
| ss_0v665_m40c | bias | 0a801eb | 2026-12-20 20:28 UTC | 0.28 | 0.48 |
| ff_0v665_105c | line | 869cc3c | 2026-12-20 19:45 UTC | 11.23 | 14.34 |
| ff_0v665_105c | detector | 0a801eb | 2026-12-20 20:28 UTC | 8.58 | 14.34 |
| ff_0v665_105c | sampler | 0a801eb | 2026-12-20 20:43 UTC | 9.67 | 14.79 |
| ff_0v665_105c | outbuf | 0a801eb | 2026-12-20 20:57 UTC | 5.27 | 7.2 |
| ff_0v665_105c | div4 | 0a801eb | 2026-12-20 21:05 UTC | 3.11 | 4.18 |
| ff_0v665_105c | bias | 0a801eb | 2026-12-20 21:09 UTC | 0.27 | 0.36 |
| ss_0v665_105c_rc_fast | line | b5ae669 | 2026-12-20 19:32 UTC | 17.36 | 20.79 |
| ss_0v665_105c_rc_fast | detector | a6d7088 | 2026-12-20 20:13 UTC | 7.84 | 9.45 |
| ss_0v665_105c_rc_fast | sampler | 0a801eb | 2026-12-20 20:22 UTC | 9.64 | 15.7 |
| ss_0v665_105c_rc_fast | outbuf | 0a801eb | 2026-12-20 20:38 UTC | 5.92 | 9.6 |
| ss_0v665_105c_rc_fast | div4 | 0a801eb | 2026-12-20 20:47 UTC | 3.21 | 4.8 |
| ss_0v665_105c_rc_fast | bias | 0a801eb | 2026-12-20 20:52 UTC | 0.27 | 0.42 |
| ff_0v735_m40c_rc_slow | line | a6d7088 | 2026-12-20 19:59 UTC | 10.94 | 13.49 |
| ff_0v735_m40c_rc_slow | detector | 0a801eb | 2026-12-20 21:06 UTC | 8.15 | 10.47 |
| ff_0v735_m40c_rc_slow | sampler | 0a801eb | 2026-12-20 20:53 UTC | 9.29 | 13.07 |
| ff_0v735_m40c_rc_slow | outbuf | 0a801eb | 2026-12-20 21:09 UTC | 5.48 | 6.89 |
| ff_0v735_m40c_rc_slow | div4 | 0a801eb | 2026-12-20 21:16 UTC | 3.2 | 3.99 |
| ff_0v735_m40c_rc_slow | bias | 3484b2a | 2026-12-20 21:20 UTC | 0.27 | 0.33 |

The CPU minutes come to 43.9, 38.1, 44.2 and 37.3 for the four crossings, 163.6 in all. The first line run at ff_0v665_105c (12.0 minutes of wall time, before the bench was mended) is not counted.

## What the crossings show

No judged row was missed at any of the four crossings, and no block stopped working. One bench had to be mended before it could measure a crossing, and one figure holds its row with less margin than at any locked corner.

The line behaves as the locked corners predict. At 0.665 V the slow process is faster cold than hot, so the shortest line at ss_0v665_m40c (253.2 ps) lies below that of the locked slow corner (294.2 ps), and its largest coarse step (18.58 ps) stays under the slow corner's 20.8 ps. The locked slow corner therefore still bounds the coarse step. Among the crossings, slow and cold gives the fewest coarse steps of fine range at the 2 GHz band (3.1, against 2.9 at the locked slow corner and the architecture's floor of 2). Slow passives against fast transistors leave the least margin on the longest line, 811.1 ps at 2 GHz against 610 ps, with a fine range of 36.8 ps (3.9 coarse steps). Fast and hot at low supply gives 853 ps, measured at 1 GHz.

The line bench first failed at ff_0v665_105c. Every coarse code at fine 0 passed a 2 GHz input there, so the bench took the top code at fine 127 at 2 GHz too, and that code's mid nodes could not swing within half a period. The bench now measures the top code alone at a slower input in that case, exactly as it already did after a lost fine-0 code, and the locked corners run as before. The failure note "Line bench at ff, 0.665 V, 105 °C" gives both attempts.

The sampler's offset for a rising tap is −2.94 ps at ss_0v665_m40c, against ±3 ps, while the locked corners give −0.24 to −0.73 ps. The bench bisects the flip to 0.2 ps, so the margin is smaller than the bench's own step. The row holds the offset to a third of the fast corner's coarse step (about 8.4 ps), so that the band search picks the right band. At this crossing the band search works with the crossing's own coarse step of 13 to 18.6 ps, so an offset of 2.94 ps is about a sixth of a step there. The falling offset (15.36 ps) is like that of the locked slow corner (16.67 ps) and has no row.

The buffer was judged at the lowest vddl of each crossing's tracked range, from 0.5592 V (fast and hot at low supply) to 0.6483 V (slow passives against fast transistors), and its duty cycle and narrowest pulse stay within 51.6 to 53.2% and above 46.8% there. The power-on reset delay spans 43.8 to 103.4 ns, inside 20 to 200 ns, with its longest at slow and cold.
