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

Every figure is from a schematic (transistor) run unless the source says model or layout. A line gives the three corners in the order tt_0v70_25c, ss_0v665_105c, ff_0v735_m40c. The figures with single wire loads are those of the sign-off run in `.ci/run` on a clean clone at commit 5856efc (`signoff run signoff/cacsam.toml`, eight cores, spec check OPEN with 55 of 61 items), except where a row names another run. In that run the loop bench exits at tt on its own drift check (tap 8 moved by 0.4288 ps over the window against 0.3 ps), so the loop rows have no value at tt and stand in signoff/pending with the figures printed before the exit. The doubled-wire figures are from the second report with every wire load doubled (`-D wires=2`), made with the 3-fin stage, before the output gate's fix and before the element; its runs, commits and tables are in doc/wires2. Rows that are not met or not built yet are in signoff/pending.

| Row | Limit | Figure | Doubled wires (3-fin stage) | Source | Run |
|---|---|---|---|---|---|
| line_delay_min | ≤ 410 ps | 272.1, 375.7, 206.2 ps | 259.9, 371.3, 188.7 ps | schematic | line bench |
| line_delay_max | ≥ 610 ps | 1104 (at 1 GHz), 1683 (at 0.5 GHz), 693.4 ps | 1092, 1665, 716.2 ps | schematic | line bench |
| lock_typical, lock_every_corner | 1 | 1 at tt, printed before the bench exits on its drift check (open); 1 at ss and ff | 1, 1, 1 | settling run and transistor run | loop bench |
| static_phase_error | ≤ 3 ps | 0.0055 ps at tt, printed before the drift check (open); 0.0245 and 0.0745 ps at ss and ff | 0.152, 0.011, 0.007 ps | settling run and transistor run | loop bench |
| power | ≤ 3 mW | 1.929 mW at tt, printed before the drift check (open) | 0.714 mW at tt | transistor run, analog IP without the logic | loop bench |
| model_agreement | ≤ 20% | 6.578% at tt, printed before the drift check, and 10.41% at ss; no ff figure, where the fine range can't hold the step (open) | 3.83, 6.69, 2.19% | transistor run against the model | loop bench |
| loop_element_drift | ≤ 0.3 ps | 0.4288 ps at tt (open), −0.072 and +0.011 ps at ss and ff | | transistor run | loop bench |
| tap_spacing_error | ≤ 4 ps | 1.911 ps at tt over 30 keyed seeds | 7.38 ps (missed) | schematic | mismatch bench |
| min_output_pulse | ≥ 40% | 42.63, 41.45, 45.52% | 46.21, 45.56% at tt and ss | schematic, whole IP with the logic in d_cosim | glitch bench |
| random_jitter | ≤ 0.6 ps | 0.3012 ps at ss | 0.595 ps at ss | estimate from charge-kick sensitivities and .noise | jitter bench |
| lock_time | ≤ 3 µs | 1.872, 1.556, 2.13 µs (branch runs at a396b68 with the climbing search) | 0.432, 0.448, 0.420 µs | model around the RTL | model bench |
| harmonic_locks | 0 | 0, 0, 0 over every preset code | 0, 0, 0 | model (logic mirror) | model bench |
| relock_time | ≤ 300 ns | 176, 190, 192 ns | 190, 174, 182 ns | model around the RTL | model bench |
| logic_bench, logic_bench_loop | 0 | 0 failed cases | 0 | RTL in Icarus around the model | logic bench |
| logic_reset | 0 | 0 unknown outputs | 0 | Icarus | reset bench |
| setup_slack_slow, hold_slack_slow | ≥ 0 ns | 0.1046, 0.0518 ns | | layout of the logic, OpenSTA with 5% derates | flow bench |
| setup_slack_fast, hold_slack_fast | ≥ 0 ns | 0.8547, 0.0193 ns | | layout of the logic, OpenSTA with 5% derates | flow bench |
| route_violations | 0 | 0 | | layout of the logic | flow bench |
| logic_power (TT) | ≤ 0.5 mW | 0.458 mW in lock | | layout of the logic, OpenSTA at the TT Liberty corner | flow bench |

The project holds its blocks to rows of its own as well.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| coarse_step (ss) | ≤ 25 ps | 22.76 ps | schematic | line bench |
| bank_step_displacement | ≤ 3 ps | 0.4598, 0.363, 0.7536 ps over the DAC's steps with the outputs open | schematic | line bench |
| dac_ceiling_margin | ≥ 0 codes | 1, 1, 1 (every mid node keeps its swing at code 1023, DAC_CEILING 1022) | schematic | line bench |
| span_ratio_low, span_ratio_high | ≥ 1.1 | 2.1 and 1.336 at tt, 1.54 high at ss, 1.364 low at ff (99 where no drift goes that way) | schematic | line bench |
| dac_backward_step | ≤ 0.5 LSB | 0, 0, 0 over the nominal run and 30 keyed seeds | schematic | DAC bench |
| dac_fast_settle | ≤ 40 ns | 26.50, 32.37, 21.87 ns | schematic | DAC bench |
| dac_release_step | ≤ 0.1 mV | 0.0025, 0.0061, 0.0017 mV after the release wait | schematic | DAC bench |
| dac_static_power (tt) | ≤ 100 µW | 90.99 µW | schematic | DAC bench |
| model_lock_time_1g8, model_lock_time_2g2 | ≤ 3 µs | 1.915 and 1.866 µs at tt, 2.324 and 1.717 µs at ss, 2.328 and 1.862 µs at ff | model around the RTL, branch runs at a396b68 | model bench |
| powerup_lock_time | ≤ 3 µs | 2.148, 1.832, 2.13 µs from the release, code flops at (63, 127, 1022), which stops tap 0 at tt and ss | model around the RTL, branch runs at a396b68 | model bench |
| search_lost_probes, search_ended_in_place | 0, ≥ 3 | 0 and 3 at every corner; bands 25, 20, 16 at tt, 10, 7, 5 at ss and 54, 45, 38 at ff at 1.8, 2.0 and 2.2 GHz | schematic, the logic's mirror deciding, branch runs at 905386e | search bench |
| detector_wrong_decisions | 0 | 0, 0, 0 | schematic | detector bench |
| sampler_pattern, sampler_offset | 0, ±3 ps | 0 at every corner; +0.56, +1.30, +0.71 ps | schematic | sampler bench |
| outbuf_min_pulse, outbuf_duty | ≥ 40%, 45 to 55% | 47.95, 47.01, 48.67%; 52.12, 53.02, 51.32% | schematic | outbuf bench |
| outbuf_runts, outbuf_gate_errors | 0 | 0 and 0 at every corner | schematic | outbuf bench |
| outbuf_delay_sigma (tt) | ≤ 0.45 ps | 0.4212 ps | schematic | outbuf bench |
| stage_delay_sigma, detector_offset_sigma (tt) | ≤ 0.7, 0.35 ps | 0.5464, 0.2631 ps over 30 keyed seeds | schematic | mismatch bench |
| static_phase_error_mismatch, nominal_spacing_error (tt) | ≤ 3, 0.3 ps | 1.104, 0.1457 ps | schematic | mismatch bench |
| glitch_runts, glitch_reset_order | 0, ≥ 0 ns | 0 at every corner; 9.296, 9.257, 9.294 ns | schematic | glitch bench |
| carry_excursion_transistors | ≤ 3 ps | 1.269, 0.5157, 0.7378 ps across a tracking step in two parts | schematic | glitch bench |
| glitch_clk_logic_min_cycle, glitch_divider_slips | ≥ 1768 ps, 0 | 1809, 1804, 1813 ps; 0 | schematic | glitch bench |
| carry_excursion | ≤ 3 ps | 0.3708, 0.7698, 0.5397 ps | model | model bench |
| div4_divides_low, div4_divides_high, div4_stop_edges | 1, 1, 0 | met at every corner | schematic | div4 bench |
| por_holds, por_delay (100 ns supply ramp), reset_follow | 1, 20 to 200 ns, ≤ 1 ns | 1; 69.53, 95.59, 46.96 ns; 0.049, 0.069, 0.034 ns | schematic | bias bench |

The IP draws 1.929 mW at tt in lock on the loop bench's transistor run in the clean-clone CI run at 5856efc, printed before that bench's drift check stops it, with the DAC's 71.26 µW among it, and the logic 0.458 mW (flow bench in the same run), 2.387 mW together against the specification's 3 mW. The line bench in the same run gives 1.773 mW for the line and header at the 2 GHz lock codes at tt, with the element placed, against the architecture's 1.2 mW, and the output buffers about 0.47 mW for the nine against their 0.4 mW; both stand in signoff/pending as block_power. `make power` splits the IP's power by block. It has not been run on the present blocks.

Each block's shortest bench was also run once at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, and passives against transistors). Every row was met there, and the page Crossings of the ranges in doc/ has the figures. Those runs were made with the 3-fin stage and before the output gate's fix, and have not been made again since. The crossings now list the remaining ends of the supply and temperature ranges as well, for the tracking span.

The closed loop on transistors costs about 4.6 CPU seconds a reference cycle at tt at a 3 ps largest step (loop bench in the clean-clone CI run at 5856efc), so a whole settling run would take about an hour of CPU a corner, and the loop bench uses the specification's two-run form. The settling run closes the RTL around a behavioural line and detector fitted to the line and detector characterisation that the same bench run has just made. The transistor run simulates the whole IP with the logic in ngspice's d_cosim, the element started at the DAC's own levels and held there through the start-up. Its wrapper loads the logic at the lock point with the outputs held open, and the bench fails unless ph1 to ph8 all toggle and unless tap 8 drifts by no more than 0.3 ps over the window. After 17 reference cycles in lock the input period steps by 30 ps toward the side with more fine range, the wrapper loads the loop filter at its highest gain half a logic cycle after the first decision that sees the step, and model_agreement compares the transistor and model phase-error trajectories to four logic cycles past the later first zero crossing. Where the fine range can't hold the step with the DAC held, as at ff with the element placed at DAC 896, the run holds lock with no step and prints no step_error_pct, so model_agreement has no figure at that corner. The bench finds the lock point as the logic does: the placement's climb at coarse 0 in rises of PLACE_STEP, then tracking, from line-deck runs with the element at the DAC's levels (at ss the climb ends at DAC 640 and tracking takes it to 571, coarse 0, fine 18, in the clean-clone CI run at 5856efc, schematic). The recorded transistor steps in tests/cases, made before the element, give 123.2, 126.7 and 111.7% with the detector reversed, and 23.49 and 24.29% at tt and ss with one more logic cycle of latency; at ff that slower model gives 12.04% (step_latency_ff in signoff/pending).

The model bench characterises the line, the tracking element, the detector and the sampler at its corner, with vddl's time constant for fine steps up and down at the lock band's ends and middle, fits the model, and runs the RTL in cocotb around it for lock from reset at 1.8, 2.0 and 2.2 GHz with the placement time printed, lock from the reset's release with the code flops powered up at a code that stops tap 0, relock after a 1 µs loss, an input too slow for the longest band, and a supply and temperature drift after lock from the search and, at ff, from a preset. Its line table marks the codes that lose their edge at tap 8 or stop tap 0 at each period, with what the taps read there, so a search that reaches them fails in the model as on transistors (page model/README.md, Line table). Its Python sweep runs every preset code on the bit-exact mirror of the logic. The search bench runs the band search from reset on transistors at 1.8, 2.0 and 2.2 GHz: the logic's mirror decides on readings of the line at the codes it asks for, and search_lost_probes counts the probes whose edge did not reach tap 8 or which stopped tap 0. In the model the coarse code acts on the next reference edge, the fine code reaches the line through vddl as a first-order lag with those time constants, and the DAC code through a second lag with the DAC bench's time constant at the corner (model/dac_time_constants.csv). carry_excursion takes tap 8 across the DAC's largest carry (511 to 512) and a step at the lock point, up and down apart. The planted faults caught in the same run are a sign slip in the loop filter's a2 update and a DAC code let past its ceiling (logic bench), the detector's outputs swapped (harmonic_locks at every corner), an output-gate slip (buffer bench) and a flow slip (slack rows).

Drift after lock is taken by the tracking element, which the carry study chose in the model with vddl's lag (page Carry mechanisms, model at bfc52cf): a slow DAC step with no fine move, where a carry of the coarse bank moved tap 8 by 5 to 24 ps. The element is 18 + 18 fins at 600 nm on every mid node, the length at which the kit's cards and its NQS model agree best (failure note: Tracking element at 1200 nm: two views apart and the swing lost at 0.45 V). The DAC's ladders drive vtrkp and vtrkn directly into 2.8 pF a node, for a slow time constant of 42.9, 52.1 and 35.3 ns at tt, ss and ff, and a 1.1 kΩ boost ladder settles a full-scale step within 26.5, 32.4 and 21.9 ns while the outputs are gated (DAC bench at f5ccd8a, schematic). A filter resistor on the slow path turned the element's DC current into a drifting offset of several millivolts, so it went (failure note: Element's DC current through the DAC's filter resistor). The logic places the element after the band search, up to DAC 896 in steps of 64 codes with the fast path closed, releases the fast path and waits 100 logic cycles with the outputs gated, then tracks drift a DAC code at a time under a ceiling of 1022. The coarse code moves only with every output gated.

## Running it

From a fresh clone, with the tools listed below on PATH (the Makefile builds build/venv from requirements.txt on first use):

```
make loop     # closed loop at the typical corner; leaves doc/plots/lock_transient.png
make test     # the project's tests (pytest in build/venv)
```

`make line CORNER=ss_0v665_105c` and the other bench targets (`glitch`, `jitter` among them) run one bench at one corner. `make tuning` redraws the tuning curves, `make timing` the start-up timing diagram from the RTL around the model, `make power` the power by block, and `make crossings` runs the crossings. `make flow` takes the logic through the stock OpenROAD flow and times it, `make layout-plot` draws the routed logic from that run, and `make deck CORNER=C` writes the corner header and cells for running a plain deck of benches/ by hand. `make signoff` runs the sign-off, `make signoff-wires2` the doubled-wire report into doc/wires2, and `.ci/run` does everything CI does.

Every bench that simulates the IP or one of its blocks at the input period (line, detector, sampler, output buffer, loop, power, glitch, jitter, mismatch and model) takes `--period-ps`. It defaults to 500 ps and must lie in the specification's 1.8 to 2.2 GHz range (454.545 to 555.556 ps), so `build/venv/bin/python3 benches/detector.py --corner ss_0v665_105c --period-ps 454.545` runs the detector bench at 2.2 GHz. The line bench's band probe, the model bench's lock runs at 1.8 and 2.2 GHz and the glitch bench's code delays stay the same at any period.

Every ngspice run of the benches goes through benches/cacsam_sim.py, which keeps each finished run in build/simcache (benches/sim_cache.py). A run's key is a hash of its deck with every included file's text in place, cut to the subcircuits that the deck's instances reach, and of the simulator, its start-up file and the compiled models that it loads. A run whose key is in the store takes the stored log and output files instead of a simulation, and its log says so and reports no analysis time. A planted fault in one block therefore simulates again every deck that reaches the block, while the decks that never instance it are read back from the run without the fault; this is how the detector-swap fault reruns the model bench with only the detector's runs simulated. Decks that read anything the key can't hold (d_cosim, file sources, scripts) are always simulated. `CACSAM_SIM_CACHE=off` switches the store off, and `make clean` empties it with the rest of build/.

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
