# Cacsam

Cacsam is an eight-phase delay-locked loop that supplies the sampling clocks of an eight-way time-interleaved ADC at 16 GS/s on ASAP7. A 1.8 to 2.2 GHz clock from the chip PLL enters a line of eight equal stages, and a digital loop holds the line's delay at one input period, so the outputs ph1 to ph8 are spaced T/8 (62.5 ps at 2.0 GHz). A bang-bang detector compares tap 8 with tap 0, and an adaptive loop-gain controller sets the integral gain from the recent run of decisions. The supply is 0.7 V ±5% and the junction temperature is −40 to 105 °C. The design is pre-layout, on the ASAP7 predictive models.

```
 clk_inp/clk_inn ─▶ S0 ─▶ S1 ─▶ … ─▶ S8 ─▶ S9 (dummy)             cacsam_analog
                    │tap0  │tap1        │tap8
                   OB0    OB1 … OB7    OB8 ─▶ ph1 … ph8 (gated, 10 fF each)
                    │ref                │fb
                    ├──▶ cacsam_bbpd ◀──┘ ─▶ early, late ────────────┐
                    ├──▶ cacsam_sampler ◀── taps 1…8 ─▶ snap[8:1] ───┤
                    └──▶ cacsam_div4 ─▶ clk_logic ───────────────────┤
   cacsam_header (fine, vddl) · 6-bit bank in every stage · cacsam_bias
                    ▲ coarse[5:0], m[7:1], u[15:1], oe[8:1]           ▼
   cacsam_logic on clk_logic: loop filter with adaptive gain, thermometer decode, lock flag
```

## Results

Every figure is from a schematic (transistor) run unless the source says model. A line gives the three corners in the order tt_0v70_25c, ss_0v665_105c, ff_0v735_m40c. The figures are those of the sign-off run in `.ci/run` on a clean clone (`signoff run signoff/cacsam.toml`, 1054 s on eight cores, verdict SIGNOFF OPEN), and the last column names the bench that made each. Rows that are not met or not built yet are in signoff/pending.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| line_delay_min | ≤ 410 ps | 210.1, 301.3, 151.3 ps | schematic | line bench |
| line_delay_max | ≥ 610 ps | 1035 (at 1 GHz), 1593 (at 0.5 GHz), 668.8 ps | schematic | line bench |
| lock_typical | 1 | 1 | settling run (model line) and transistor run | loop bench, tt |
| lock_every_corner | 1 | 1, 1, 1 | settling run and transistor run | loop bench |
| static_phase_error | ≤ 3 ps | 0.095, 0.063, 0.127 ps | settling run mean plus the output skew of the transistor run | loop bench |
| power | ≤ 3 mW | 0.521 mW at tt (0.382 at ss, 0.731 at ff) | transistor run, analog IP without the logic | loop bench |
| logic_reset | 0 | 0 unknown outputs | Icarus | reset bench |
| model_agreement | ≤ 20% | not built | | |
| tap_spacing_error | ≤ 4 ps | not built | | |
| min_output_pulse | ≥ 40% | not built | | |
| random_jitter | ≤ 0.6 ps | not built | | |
| lock_time, harmonic_locks, relock_time | 3 µs, 0, 300 ns | not built | | |
| logic_bench, slack and routing rows | | not built | | |

The project holds its blocks to rows of its own as well.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| coarse_step (ss) | ≤ 25 ps | 20.8 ps | schematic | line bench, ss |
| detector_wrong_decisions | 0 | 0, 0, 0 (offset 0.008 ps at each corner) | schematic | detector bench |
| sampler_pattern | 0 | 0, 0, 0 | schematic | sampler bench |
| sampler_offset | ±3 ps | 0.38, 0.84, 0.88 ps | schematic | sampler bench |
| outbuf_min_pulse | ≥ 40% | 45.8, 39.65, 47.5% | schematic | outbuf bench (ss missed) |
| outbuf_duty | 45 to 55% | 53.2, 57.3, 52.3% | schematic | outbuf bench (ss missed) |
| outbuf_delay_sigma (tt) | ≤ 0.45 ps | 2.74 ps over 20 seeds | schematic | outbuf bench, tt (missed) |
| div4_divides_low, div4_divides_high, div4_stop_edges | 1, 1, 0 | met at every corner | schematic | div4 bench |
| por_holds, por_delay, reset_follow | 1, 20 to 200 ns, ≤ 1 ns | 1, 69.5 ns, 0.05 ns at tt, met at every corner | schematic | bias bench |

The closed loop on transistors costs about 10 CPU seconds a reference cycle, so a whole settling run would take 166 to 173 CPU minutes a corner. The loop bench therefore uses the specification's two-run form. The settling run closes the RTL around a behavioural line and detector fitted to the line and detector benches that the same bench run has just made, from preset codes about 30 ps from lock. It locks in 394 to 414 ns with 1 code of dither. The transistor run simulates the whole IP, with the logic in ngspice's d_cosim, for 28 reference cycles from one code off lock. Every reference cycle gave exactly one decision, the first correction had the right sign at every corner, and the latency from a reference edge to the applied code was about 2.0 logic cycles.

## Running it

From a fresh clone, with the tools listed below on PATH and the Python packages of requirements.txt installed:

```
make loop     # closed loop at the typical corner; leaves doc/plots/lock_transient.png
make test     # the project's tests (python3 -m pytest -q tests)
```

`make line CORNER=ss_0v665_105c` and the other bench targets run one block bench at one corner. `make signoff` runs the sign-off, and `.ci/run` does everything CI does.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. `signoff run signoff/cacsam.toml` runs every bench at the three corners of the specification and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which CI prints. The limits are in signoff/cacsam.limits.toml, an equal copy of the locked file, and are never eased.

## Tools

ngspice 45 with OSDI, the ASAP7 kit under PDK_ROOT, Icarus Verilog 13, Verilator 5, Python 3.11 with the pinned packages of requirements.txt (numpy, scipy, matplotlib, pytest, cocotb), and `signoff`.

## Layout of the tree

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a file, and the shared parameters (wire-load classes, junctions) |
| benches/ | bench scripts and decks, and the closed-loop bench |
| rtl/ | the SystemVerilog logic |
| tb/ | the reset test and the cocotb loop around the model |
| model/ | the Python model of the loop |
| tables/ | gm/ID and inverter delay tables, with their generator |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review table, design failures, plots |
| tests/ | pytest tests, with inputs written here in tests/cases |
