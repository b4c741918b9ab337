# Cacsam

Cacsam is an eight-phase delay-locked loop that supplies the sampling clocks of an eight-way time-interleaved ADC at 16 GS/s on ASAP7. A 1.8 to 2.2 GHz clock from the chip PLL enters a line of eight equal stages, and a digital loop holds the line's delay at one input period, so the outputs ph1 to ph8 are spaced T/8 (62.5 ps at 2.0 GHz). A bang-bang detector compares tap 8 with tap 0, and an adaptive loop-gain controller sets the integral gain from the recent run of decisions. The coarse code switches a capacitor bank in every stage and moves only while every output is gated. Drift after lock is taken by a tracking element on every mid node, a long-gate MOS capacitor pair on two complementary control nodes (vtrkp, vtrkn) that a 10-bit R-2R DAC pair holds, so no switch in the line moves while the ADC is clocked. After the band search the logic places the element with the outputs gated, then tracks drift one DAC code at a time under a ceiling at which the line keeps its swing. The supply is 0.7 V ±5% and the junction temperature is −40 to 105 °C. The design is pre-layout, on the ASAP7 predictive models.

```
 clk ─▶ E1 ─▶ E2 ─▶ S0 ─▶ S1 ─▶ … ─▶ S8 ─▶ S9 (dummy)             cacsam_analog
                    │tap0  │tap1        │tap8
                   OB0    OB1 … OB7    OB8 ─▶ ph1 … ph8 (gated, 10 fF each)
                    │ref                │fb
                    ├──▶ cacsam_bbpd ◀──┘ ─▶ early, late ────────────┐
                    ├──▶ cacsam_sampler ◀── taps 1…8 ─▶ snap[8:1] ───┤
                    └──▶ cacsam_div4 ─▶ clk_logic ───────────────────┤
   cacsam_header (fine, vddl) · 6-bit bank and tracking element in every stage
   cacsam_track_dac (vtrkp, vtrkn) · cacsam_bias
                    ▲ coarse[5:0], m[7:1], u[15:1], trk[9:0], trk_fast, oe[8:1]  ▼
   cacsam_logic on clk_logic: loop filter with adaptive gain, thermometer decode, lock flag
```

## Results

Every figure is from a schematic (transistor) run unless the source says model or layout. A line gives the three corners in the order tt_0v70_25c, ss_0v665_105c, ff_0v735_m40c. The figures with single wire loads are those of the sign-off run in `.ci/run` on a clean clone at commit 3cb0b12 (`signoff run signoff/cacsam.toml`, eight cores), with the long-gate stage on the twelve-stage line, the detector's 32-fin timing path, the tap dummies matched to the detector's inputs and the sampler's 0.8 fF delay load on its clock. The blocks are those of the run at 07b49d5, so every block bench printed the same figures as there. The clean-clone CI runs at 80076a1 and fc7d788, with the line bench's bank steps added, printed the same figures for every row above, and the bank-step figures below are from the run at fc7d788. The doubled-wire figures are from the second report with every wire load doubled (`-D wires=2`), which stands in for layout on this kit. It was made with the 3-fin stage and before the output gate's fix, and its runs, commits and tables are in doc/wires2. Rows that are not met or not built yet are in signoff/pending.

| Row | Limit | Figure | Doubled wires (3-fin stage) | Source | Run |
|---|---|---|---|---|---|
| line_delay_min | ≤ 410 ps | 262.9, 361.7, 199.5 ps | 259.9, 371.3, 188.7 ps | schematic | line bench |
| line_delay_max | ≥ 610 ps | 1077 (at 1 GHz), 1668 (at 0.5 GHz), 686.6 ps | 1092 (at 1 GHz), 1665 (at 0.5 GHz), 716.2 ps | schematic | line bench |
| lock_typical | 1 | 1 | 1 | settling run (RTL around the fitted model line) and transistor run | loop bench, tt |
| lock_every_corner | 1 | 1, 1, 1 | 1, 1, 1 | settling run and transistor run | loop bench |
| static_phase_error | ≤ 3 ps | 0.1833, 0.2084, 0.0781 ps | 0.152, 0.011, 0.007 ps | settling-run mean plus the output skew of the transistor run | loop bench |
| power | ≤ 3 mW | 1.789 mW at tt (1.28 at ss, 2.683 at ff) | 0.714 mW at tt | transistor run, analog IP without the logic | loop bench |
| model_agreement | ≤ 20% | 6.525, 8.332, 4.392% over the recovery to the first zero crossing | 3.83, 6.69, 2.19% | transistor run against the model, 30 ps period step with the filter loaded at the step | loop bench |
| tap_spacing_error | ≤ 4 ps | 2.185 ps at tt over 30 keyed seeds | 7.38 ps at tt (missed) | schematic | mismatch bench |
| min_output_pulse | ≥ 40% | 45.89, 44.66, 47.36% | 46.21, 45.56% at tt and ss; at ff 48.17 to 48.2% in three of four runs after the gate fix | schematic, whole IP with the logic in d_cosim | glitch bench |
| random_jitter | ≤ 0.6 ps | 0.3236 ps at ss | 0.595 ps at ss | estimate from charge-kick sensitivities and .noise | jitter bench |
| lock_time | ≤ 3 µs | 0.3, 0.276, 0.292 µs | 0.432, 0.448, 0.420 µs | model around the RTL | model bench |
| harmonic_locks | 0 | 0, 0, 0 over every preset code | 0, 0, 0 | model (logic mirror) | model bench |
| relock_time | ≤ 300 ns | 182, 186, 190 ns | 190, 174, 182 ns | model around the RTL | model bench |
| logic_bench | 0 | 0 failed cases | 0 | RTL in Icarus around the model | logic bench |
| logic_reset | 0 | 0 unknown outputs | 0 | Icarus | reset bench |
| setup_slack_slow, hold_slack_slow | ≥ 0 ns | 0.0924, 0.0355 ns | | layout of the logic, OpenSTA with 5% derates | flow bench |
| setup_slack_fast, hold_slack_fast | ≥ 0 ns | 0.8649, 0.0174 ns | | layout of the logic, OpenSTA with 5% derates | flow bench |
| route_violations | 0 | 0 | | layout of the logic | flow bench |
| code_dither_stretch (stretch) | ≤ 2 codes | 1, 1, 1 | 1, 1, 1 | model around the RTL | model bench |
| random_jitter_stretch (stretch) | ≤ 0.45 ps | 0.3236 ps at ss | 0.595 ps at ss | estimate | jitter bench |

The project holds its blocks to rows of its own as well.

| Row | Limit | Figure | Doubled wires (3-fin stage) | Source | Run |
|---|---|---|---|---|---|
| coarse_step (ss) | ≤ 25 ps | 23.58 ps | 39.22 ps (missed) | schematic | line bench, ss |
| bank_step_displacement | ≤ 3 ps | 57.89, 107.3, 30.73 ps (missed), narrowest pulse 42.25, 31.0, 42.29% | not run | schematic | line bench in the clean-clone CI run at fc7d788, step at 90 ps (page Coarse bank steps in doc/) |
| detector_wrong_decisions | 0 | 0, 0, 0 | 0, 0, 0 | schematic | detector bench |
| sampler_pattern | 0 | 0, 0, 0 | 0, 0, 0 | schematic | sampler bench |
| sampler_offset | ±3 ps | +0.56, +1.30, +0.71 ps | −2.54, −3.21 (missed), −1.47 ps before the delay load on ckb | schematic | sampler bench |
| outbuf_min_pulse | ≥ 40% | 47.97, 47.07, 48.67% | 48.42% at ff after the gate fix | schematic | outbuf bench |
| outbuf_runts, outbuf_gate_errors | 0 | 0 and 0 at every corner | 0 and 0 at ff after the gate fix | schematic | outbuf bench |
| outbuf_duty | 45 to 55% | 52.02, 53.02, 51.32% | 52.22, 53.42, 51.52% | schematic | outbuf bench |
| outbuf_delay_sigma (tt) | ≤ 0.45 ps | 0.4188 ps over 20 seeds at vddl 0.588 V | 0.667 ps (missed) | schematic | outbuf bench, tt |
| stage_delay_sigma (tt) | ≤ 0.7 ps | 0.6098 ps over 30 keyed seeds | 2.77 ps (missed) | schematic | mismatch bench |
| detector_offset_sigma (tt) | ≤ 0.35 ps | 0.2172 ps over 30 keyed seeds | 1.02 ps with the 4-fin detector (missed) | schematic | mismatch bench |
| static_phase_error_mismatch (tt) | ≤ 3 ps | 1.191 ps, worst of 30 keyed seeds; −1.57 ps for seed 7029's first draws | 3.10 ps with the 4-fin detector (missed) | schematic | mismatch bench |
| nominal_spacing_error (tt) | ≤ 0.3 ps | 0.2175 ps | not run | schematic | mismatch bench |
| drift_gated_cycles | 0 | 0, 0, 0 | 0, 0, 0 | model around the RTL | model bench |
| carry_excursion | ≤ 3 ps | 18.62, 24.17, 12.54 ps (missed), with vddl's lag in the model | 25.2, 26.92, 8.42 ps (missed) | model | model bench |
| model_lock_1g8, model_lock_2g2 | 1, 1 | 1 and 1 at every corner | 1 at every corner | model around the RTL | model bench |
| model_too_slow_flag, model_too_slow_gated | 1, 0 | 1 and 0 at every corner | flag 1, 1, 1 (ff from doc/wires2/reruns/model_ff); 0 open cycles | model around the RTL | model bench |
| glitch_runts | 0 | 0, 0, 0, with the relock after each stop and the enable writes | 0 at tt and ss; 0 at ff in three of four runs after the gate fix | schematic | glitch bench |
| carry_excursion_transistors | ≤ 3 ps | 5.963, 11.77, 5.519 ps (missed at every corner) | 2.29, 10.07 (missed), 2.14 ps | schematic | glitch bench |
| glitch_reset_order | ≥ 0 ns | 9.307, 9.311, 9.304 ns | 9.26, 9.21 ns; 9.32 ns at ff after the gate fix | schematic | glitch bench |
| logic_bench_loop | 0 | 0 | 0 | RTL in Icarus around the model | logic bench |
| logic_power (TT) | ≤ 0.5 mW | 0.417 mW in lock | | layout of the logic, OpenSTA at the TT Liberty corner with a zero-delay gate-level replay of the lock window | flow bench |
| div4_divides_low, div4_divides_high, div4_stop_edges | 1, 1, 0 | met at every corner | met at every corner | schematic | div4 bench |
| por_holds, por_delay, reset_follow | 1, 20 to 200 ns, ≤ 1 ns | 1, 69.53 ns, 0.05 ns at tt, met at every corner | 1, 70.0 ns, 0.06 ns at tt, met at every corner | schematic | bias bench |

The IP draws 1.789 mW at tt in lock (loop bench in the same run; 1.959 mW with the four-fold stage) and the logic 0.417 mW (flow bench), 2.206 mW together against the specification's 3 mW. The line bench gives 1.228 mW for the line and header at the 2 GHz lock codes at tt, against the architecture's 1.2 mW, and the output buffer bench 52.55 µW a buffer at tt, so about 0.47 mW for the nine against its 0.4 mW; both stand in signoff/pending as block_power. `make power` splits the IP's power by block. Its last run, on the 3-fin stage, gave line and header 0.294 mW, output buffers 0.351 mW, detector 0.017 mW, sampler 0.014 mW, divider 0.004 mW and bias below 0.001 mW, and it has not been run since.

Each block's shortest bench was also run once at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, and passives against transistors). Every row was met there, and the page Crossings of the ranges in doc/ has the figures. Those runs were made with the 3-fin stage and before the output gate's fix, and have not been made again since.

The closed loop on transistors costs 8.6 to 8.9 CPU seconds a reference cycle at tt and ss and 10.8 at ff at a 3 ps largest step in the run above, so a whole settling run would take about 100 to 140 CPU minutes a corner, and the loop bench uses the specification's two-run form. The settling run closes the RTL around a behavioural line and detector fitted to the line and detector characterisation that the same bench run has just made, from preset codes about 30 ps from lock. It locks in 260 to 310 ns with 1 code of dither. The transistor run simulates the whole IP with the logic in ngspice's d_cosim. Its wrapper loads the logic at the lock point with the outputs held open, and the bench fails unless ph1 to ph8 all toggle. After 17 reference cycles in lock, each with one decision, the input period steps by 30 ps toward the side with more fine range. Half a logic cycle after the first decision that sees the step, the wrapper loads the loop filter at its highest gain with the step's sign, and the model's run of the same step loads its mirror of the logic with the same state at the same clock edge. The window then runs to four logic cycles past the later of the two runs' first zero crossings, about 104 reference cycles, and model_agreement compares the two phase-error trajectories over it in percent of the step. In the run above the transistors removed 113.2, 119.1 and 104.3% of the step and the model 119.1, 123.5 and 109.9%, the first crossings came 0.38, 0.54 and 0.14 ns after the model's, and the overshoots were 4.30, 5.02 and 1.35 ps on transistors against 6.19, 7.38 and 2.55 ps in the model. The first correction had the right sign at every corner, and the latency from a reference edge to the applied code was 1.79 to 1.80 logic cycles. Against a 1 ps step on the same deck at tt, the 3 ps step moved every figure by less than a tenth of its limit for 2.17 times less CPU time (failure note: Step window too short to show the recovery). The recorded transistor steps in tests/cases give 123.2, 126.7 and 111.7% with the detector reversed, so that slip misses the row at every corner, and 23.49 and 24.29% at tt and ss with one more logic cycle of latency. At ff that slower model gives 12.04% and stays within the row, a listed miss (step_latency_ff in signoff/pending).

The model bench characterises the line, the tracking element, the detector and the sampler at its corner, with vddl's time constant for fine steps up and down at the lock band's ends and middle, fits the model, and runs the RTL in cocotb around it for lock from reset at 1.8, 2.0 and 2.2 GHz with the placement time printed, relock after a 1 µs loss, an input too slow for the longest band, and a supply and temperature drift after lock from the search and, at ff, from a preset. Its Python sweep runs every preset code on the bit-exact mirror of the logic. In the model the coarse code acts on the next reference edge, the fine code reaches the line through vddl as a first-order lag with those time constants, and the DAC code through a second lag with the DAC bench's time constant at the corner (model/dac_time_constants.csv). carry_excursion takes tap 8 across the DAC's largest carry (511 to 512) and a step at the lock point, up and down apart. The planted faults caught in the same run are a sign slip in the loop filter's a2 update and a DAC code let past its ceiling (logic bench), the detector's outputs swapped (harmonic_locks at every corner), an output-gate slip (buffer bench) and a flow slip (slack rows).

Drift after lock is taken by the tracking element, which the carry study chose in the model with vddl's lag (page Carry mechanisms, model at bfc52cf): a slow DAC step with no fine move, where a carry of the coarse bank moved tap 8 by 5 to 24 ps. The element is 18 + 18 fins at 600 nm on every mid node, the length at which the kit's cards and its NQS model agree best (failure note: Tracking element at 1200 nm: two views apart and the swing lost at 0.45 V). The DAC's ladders drive vtrkp and vtrkn directly into 2.8 pF a node, for a slow time constant of 42.9, 52.1 and 35.3 ns at tt, ss and ff, and a 1.1 kΩ boost ladder settles a full-scale step within 26.5, 32.4 and 21.9 ns while the outputs are gated (DAC bench at f5ccd8a, schematic). A filter resistor on the slow path turned the element's DC current into a drifting offset of several millivolts, so it went (failure note: Element's DC current through the DAC's filter resistor). The logic places the element after the band search, up to DAC 896 in steps of 64 codes with the fast path closed, releases the fast path and waits 100 logic cycles with the outputs gated, then tracks drift a DAC code at a time under a ceiling of 1022. The coarse code moves only with every output gated.

## Running it

From a fresh clone, with the tools listed below on PATH (the Makefile builds build/venv from requirements.txt on first use):

```
make loop     # closed loop at the typical corner; leaves doc/plots/lock_transient.png
make test     # the project's tests (pytest in build/venv)
```

`make line CORNER=ss_0v665_105c` and the other bench targets (`glitch`, `jitter` among them) run one bench at one corner. `make tuning` redraws the tuning curves, `make timing` the start-up timing diagram from the RTL around the model, `make power` the power by block, and `make crossings` runs the crossings. `make flow` takes the logic through the stock OpenROAD flow and times it, `make layout-plot` draws the routed logic from that run, and `make deck CORNER=C` writes the corner header and cells for running a plain deck of benches/ by hand. `make signoff` runs the sign-off, `make signoff-wires2` the doubled-wire report into doc/wires2, and `.ci/run` does everything CI does.

Every bench that simulates the IP or one of its blocks at the input period (line, detector, sampler, output buffer, loop, power, glitch, jitter, mismatch and model) takes `--period-ps`. It defaults to 500 ps and must lie in the specification's 1.8 to 2.2 GHz range (454.545 to 555.556 ps), so `build/venv/bin/python3 benches/detector.py --corner ss_0v665_105c --period-ps 454.545` runs the detector bench at 2.2 GHz. The line bench's band probe, the model bench's lock runs at 1.8 and 2.2 GHz and the glitch bench's code delays stay the same at any period.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run signoff/cacsam.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which CI prints. The limits are in signoff/cacsam.limits.toml, an equal copy of the locked file, and are never eased.

## Tools

ngspice 45 with OSDI, the ASAP7 kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with OpenROAD, Yosys and KLayout, Icarus Verilog 13, Verilator 5, Python 3.11 with the pinned packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb), and `signoff`.

## Layout of the tree

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, and the shared parameters (wire-load classes, junctions) |
| benches/ | plain ngspice decks (NAME.sp) and the Python that writes their code-dependent stimuli, runs them and measures |
| flow/ | the logic's ORFS configuration, its SDC, the flow script and the static timing and power script |
| rtl/ | the SystemVerilog logic |
| tb/ | the reset test, and the cocotb benches that close the logic around the model |
| model/ | the Python model of the loop and the bit-exact mirror of the logic, described in its page, Loop model |
| tables/ | gm/ID and inverter delay tables, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review table, design failures, plots, the carry study with its script, and the tracking span and NQS tables |
| tests/ | pytest tests, with inputs written here in tests/cases and the planted faults in tests/faults |
