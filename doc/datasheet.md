# Cacsam datasheet

Cacsam takes a 1.8 to 2.2 GHz clock from the chip PLL and delivers eight phases spaced T/8 to the sampling switches of an eight-way time-interleaved ADC. The line has ten equal pseudo-differential stages. Stage 0 shapes the input edge, stages 1 to 8 give the taps and stage 9 is a dummy load. A digital loop on clk_logic (the input divided by four) holds the delay from tap 0 to tap 8 at one input period. Every figure below is from a schematic simulation on the ASAP7 models unless it says model. Nothing is drawn yet.

## Operation

The loop compares tap 8 with tap 0 of the next cycle in a bang-bang detector. An arbiter makes exactly one early or late decision per reference cycle, and a retimer holds it in an edge catcher until clk_logic samples it, so no decision is lost however short its pulse. The logic turns the retimed flags into e = +1 (early), −1 (late) or 0 (both or neither) once per logic cycle.

The adaptive loop-gain controller averages e in two cascaded leaky integrators, a1 += (e − a1)/4 and a2 += (a1 − a2)/8. While decisions keep one sign abs(a2) grows, and the integral gain KI rises in halving steps up to 2 codes per decision. Once decisions alternate abs(a2) falls and KI drops to 1/16 of a code. We also take KI = 1/16 for any decision against the sign of a2, because without that rule the loop can sit in a lopsided limit cycle with abs(a2) above the lock threshold (doc/failures/algc-gain-trap.md). The fine code is the integer part of an accumulator with six fraction bits. While the outputs are enabled, the applied code moves by at most one fine step a logic cycle.

The fine code sets the header's thermometer lines. Code F turns off m1 to m(F div 16) and u1 to u(F mod 16), which lowers vddl and slows every stage. The coarse code switches a 6-bit binary-weighted capacitor bank in every stage and changes only while the outputs are gated.

After reset the outputs are gated at once. The codes go to minimum delay four logic cycles later, when every output gate has closed, and the sequencer then searches the coarse band, steps back two bands and tracks from fine mid-range. The first decision after a reset is masked. The lock flag rises after 32 logic cycles with abs(a2) at or below 3/8 and the sampler pattern right, and the outputs open with it. The section "Registers and modes" gives the sequence, the modes and the register map.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_inp, clk_inn | in | complementary input clock from the chip PLL, 1.8 to 2.2 GHz, full swing |
| ph1 … ph8 | out | gated phases, each into 10 fF |
| vdd, vss | supply | 0.7 V ±5% |
| rst_n_in | in | chip reset, active low |
| c0 … c5 | in (from logic) | coarse code |
| m1 … m7, u1 … u15 | in (from logic) | header thermometer lines, high turns a segment off |
| oe1 … oe8 | in (from logic) | output enables |
| early, late | out (to logic) | retimed detector flags, valid at the rising clk_logic edge |
| snap1 … snap8 | out (to logic) | false-lock snapshot of the taps |
| clk_logic | out (to logic) | input divided by four |
| por_n | out (to logic) | power-on reset combined with rst_n_in |

The logic top, cacsam_logic, has these ports.

| Port | Direction | Description |
|---|---|---|
| clk_logic | in | input divided by four, from the analog IP |
| clk_hk | in | 50 MHz housekeeping clock, always on |
| rst_n | in | por_n from the analog IP, asynchronous assert |
| early, late, snap[8:1] | in | detector flags and sampler snapshot |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB on clk_hk |
| prdata[31:0], pready, pslverr | out | APB on clk_hk |
| coarse[5:0], m[7:1], u[15:1], oe[8:1] | out | codes and output enables to the analog IP |
| locked | out | lock status |

## Loads and spreads

Each net carries a wire load, set once in blocks/cacsam_params.inc and multiplied by wire_scale and c_spread.

| Class | Load | Used on |
|---|---|---|
| cw_local | 0.15 fF | every net inside a block |
| cw_stage | 0.40 fF | stage-to-stage nets of the line |
| cw_route | 1.0 fF | nets between blocks |
| cw_clock | 2.0 fF | ref and clk_logic distribution |

Capacitors scale with c_spread (1.0, 1.10 at ss, 0.90 at ff) and resistors with r_spread (1.0, 1.15, 0.85). Every device carries junction area and perimeter for one fin pitch by 44 nm a fin.

## Block figures

All from schematic runs of the block benches, at tt_0v70_25c, ss_0v665_105c and ff_0v735_m40c in that order, in the sign-off run of `.ci/run` on a clean clone at commit 71da770.

| Line | tt | ss | ff |
|---|---|---|---|
| delay at minimum code (ps) | 212.3 | 294.2 | 159.7 |
| delay at maximum code (ps) | 1044 (1 GHz) | 1588 (0.5 GHz) | 687.2 (2 GHz) |
| largest coarse step (ps) | 15.04 | 20.8 | 8.42 |
| lock band at 2.0 GHz, and its coarse step (ps) | 22, 12.36 | 9, 20.73 | 44, 7.64 |
| lock fine code at 2.0 GHz | 83 | 95 | 77 |
| fine range at the lock band (ps, coarse steps) | 51.7, 4.18 | 60.3, 2.91 | 36.2, 4.74 |
| delay sensitivity at the lock codes (ps/mV of vdd, ps/°C) | −0.79, 0.58 | −0.94, 0.46 | −0.60, 0.72 |
| line power at the lock codes (mW) | 0.294 | 0.168 | 0.492 |

At ss a 2 GHz clock no longer passes the line at the upper coarse codes, where a stage's delay nears half the period, so the bench measures those codes at 1 GHz and the top code at 0.5 GHz. The fine steps over the whole range are drawn by `make tuning`, which the sign-off run does not make.

| Detector and sampler | tt | ss | ff |
|---|---|---|---|
| detector offset (ps) | 0.009 | 0.008 | 0.009 |
| wrong, missing or double decisions from ±0.1 ps to ±T/2 | 0 | 0 | 0 |
| detector power (mW) | 0.017 | 0.015 | 0.019 |
| sampler offset, rising tap (ps) | −0.53 | −0.73 | −0.24 |
| sampler offset, falling tap (ps) | 12.61 | 16.67 | 9.39 |
| snapshot errors at T, 2T and 3T | 0 | 0 | 0 |

The band search reads a rising tap, so the falling-tap offset only eats into the T/8 margin of the lock pattern (doc/failures/sampler-falling-offset.md).

| Output buffer, divider, reset | tt | ss | ff |
|---|---|---|---|
| out rising delay (ps) | 26.5 | 35.2 | 20.6 |
| output duty at 2.0 GHz (%) | 52.2 | 53.2 | 51.5 |
| narrowest gated output pulse (% of T) | 47.8 | 46.8 | 48.5 |
| power of one buffer into 10 fF (µW) | 40.8 | 36.6 | 46.4 |
| divider divides 1.5 and 2.6 GHz, extra edges over 1 µs stops | yes, 0 | yes, 0 | yes, 0 |
| power-on reset release after 90% supply (ns) | 69.5 | 95.6 | 47.0 |

| Closed loop (loop bench) | tt | ss | ff |
|---|---|---|---|
| settling run lock time from 30 ps off (ns) | 310 | 302 | 270 |
| settling run dither (codes peak to peak) | 1 | 1 | 1 |
| static phase error (ps) | 0.122 | 0.032 | 0.046 |
| decisions in lock, and in the 16 logic cycles after the 30 ps period step | 17 of 17, 64 of 64 | 17 of 17, 64 of 64 | 17 of 17, 64 of 64 |
| latency, reference edge to applied code (logic cycles) | 1.79 | 1.80 | 1.79 |
| step_error_pct, model against transistors (%) | 3.62 | 11.51 | 3.36 |
| power of the analog IP in lock (mW) | 0.680 | 0.527 | 0.918 |
| CPU of the transistor run a reference cycle on a loaded machine (s) | 16.1 | 16.3 | 17.2 |

| Mismatch (mismatch bench, tt, 30 seeds) | Figure | Budget |
|---|---|---|
| worst adjacent spacing error at ph1 to ph8 (ps) | 7.17 | 4 (the specification's) |
| stage delay sigma (ps) | 2.80 | 0.7 |
| detector offset sigma (ps) | 0.88 | 0.35 |
| worst static phase error over the seeds (ps) | 2.59 | 3 |
| output buffer delay sigma at vddl 0.602 V, outbuf bench, 20 seeds (ps) | 0.609 | 0.45 |

| Loop behaviour (model bench, model around the RTL) | tt | ss | ff |
|---|---|---|---|
| lock from reset at 2.0 GHz (µs) | 0.424 | 0.436 | 0.418 |
| relock after a 1 µs loss, from the return (ns) | 178 | 186 | 184 |
| harmonic locks over every preset code | 0 | 0 | 0 |
| cycles with the outputs gated during the drift case | 0 | 0 | 0 |
| tap 8 excursion across a carry (ps) | 15.3 | 24.4 | 8.8 |

## Known limits

The adjacent-tap spacing error over mismatch is 7.17 ps against the specification's 4 ps, set by the stage's own delay sigma. The tap 8 excursion across a carry is 8.8 to 24.4 ps in the model against 3 ps, because the coarse bank acts at once while the fine move waits for vddl. The output-pulse and jitter benches, the logic's OpenROAD flow, the doubled-wire report and the start-up timing diagram are not built yet. signoff/pending lists each of these with its figure.

## Registers and modes

The loop runs on clk_logic and the registers on clk_hk. One toggle handshake carries the whole configuration into clk_logic and brings the status back, so a write takes effect and a status change shows up about three clk_hk cycles (60 ns) later. With every register at its reset value the loop starts by itself when rst_n rises and opens the outputs once it has locked, and no software is needed.

The registers are 32 bits wide on an APB port with no wait states. Bits that are not listed read 0, and an access to any other address, or to an address that is not word aligned, reads 0 and returns pslverr.

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | ID | [31:0] | RO | 0xCAC5_0001 | identifies the block |
| 0x04 | CONTROL | [0] enable | RW | 1 | 0 gates the outputs and parks the codes at minimum delay |
| | | [1] hold | RW | 0 | freezes both codes in tracking and opens the outputs |
| | | [2] bypass | RW | 0 | applies the MANUAL codes |
| | | [3] preset_enable | RW | 0 | a start or restart tracks from the PRESET codes instead of searching |
| | | [4] restart | W1 | 0 | writing 1 gates the outputs and starts again as after a reset, reads 0 |
| 0x08 | MANUAL | [5:0] coarse, [14:8] fine | RW | 0, 0 | codes for bypass |
| 0x0C | PRESET | [5:0] coarse, [14:8] fine | RW | 0, 64 | codes for preset_enable |
| 0x10 | OUTPUT_ENABLE | [7:0] | RW | 0xFF | bit k − 1 enables phk whenever the sequencer opens the outputs |
| 0x14 | STATUS | [0] locked | RO | 0 | lock, 0 while the reference is lost |
| | | [1] reference_lost | RO | 0 | no clk_logic seen by the reference monitor |
| | | [2] too_fast, [3] too_slow | RO | 0 | the search found the input out of the line's range |
| | | [4] outputs_open | RO | 0 | at least one output enable is high |
| | | [11:8] state | RO | 0 | sequencer state, see below |
| 0x18 | CODES | [5:0] coarse, [14:8] fine | RO | 0, 0 | codes as applied to the line |
| 0x1C | EVENTS | [0] lock_lost | RW1C | 0 | lock dropped for any reason |
| | | [1] reference_lost | RW1C | 0 | the reference stopped |
| | | [2] wrong_pattern | RW1C | 0 | four wrong snapshots in a row restarted the search |
| | | [3] end_stop | RW1C | 0 | the fine code sat at an end with no carry left for 64 cycles |
| | | [4] lock_timeout | RW1C | 0 | tracking found no lock within 1024 cycles |
| | | [5] too_fast, [6] too_slow | RW1C | 0 | the search ended out of range |

STATUS, CODES and the events from clk_logic show what last crossed the handshake. While the reference is lost they keep the values from before the loss, and STATUS masks locked and outputs_open.

### Start-up

A reset or a restart first drops every output enable. The codes stay where they are for four logic cycles, until every output gate has closed, and then move to minimum delay (coarse 0, fine 0). The search then checks band 0 and runs a binary search over the coarse band with the fine code at 0, waiting eight cycles at each band for the snapshot to follow. It looks for a 1 followed by a 0 toward tap 8, which is the previous rising input edge inside the line, so the line is longer than one period whatever the duty cycle. From the first band that is too long, the sequencer steps back two bands, sets the fine code to 64 and hands it to the loop filter. The first decision of tracking is dropped. Lock is declared after 32 cycles in a row with abs(a2) at or below 3/8 and taps 2, 3, 5 and 6 reading 0, 0, 1 and 1, and the outputs open one cycle later.

For example, with a line of 300 ps plus 5 ps a band and 0.3 ps a fine code at 2.0 GHz, the search ends 57 logic cycles after the reset at band 39 and fine 64, and the mirror of the logic locks 163 cycles (326 ns) after the reset at band 39 and fine 16 or 17. A preset at 2T shows at once, because tap 3 then reads 1. After four such snapshots in a row the sequencer searches from minimum delay and ignores the preset until the next reset or restart.

| Code | State | Outputs | What it does |
|---|---|---|---|
| 0 | close | gated | waits four cycles with every enable low, then loads the codes of the next state |
| 1 | search | gated | band 0, then the binary search at fine 0 |
| 2 | slow_check | gated | band 63 with fine 127, when no band is too long at fine 0 |
| 3 | track | open in lock | loop filter, carry and lock detection |
| 4 | too_fast | gated | band 0 is already longer than one period, codes at 0 and 0 |
| 5 | too_slow | gated | band 63 with fine 127 is still shorter than one period |
| 6 | hold | open | both codes frozen |
| 7 | bypass | open | MANUAL codes applied |
| 8 | lost | gated | reference lost, codes held |
| 9 | disabled | gated | enable is 0, codes at minimum delay |

An input found too fast or too slow is searched again every 1024 cycles, since it may come from a PLL that had not settled. Tracking restarts from minimum delay on a wrong pattern (four snapshots in a row, because a sampler near its flip point can misread one bit), on a fine code held at 0 with coarse 0 or at 127 with coarse 63 for 64 cycles, and on no lock within 1024 cycles.

### Carry

While tracking, a fine code within 8 codes of either end for 32 cycles in a row moves the coarse code one band that way and the fine code back. The first move is 16 codes after a step up and 64 after a step down. On the line tables that the model bench measured at the three corners, the right moves at 2.0 GHz are 9 to 38 codes up and 54 to 78 down, so the first step up at ss can be 20 codes short. After each carry the logic reads the fine code at the carry and 64 and 128 cycles later, and keeps the move that would have landed on the settled code, with the change over the second 64 cycles taken as drift. For example, a line of 5 ps a band and 0.3 ps a fine code drifting by 10 ps/µs learns 18 codes against the right 16.7 (mirror of the logic). The learned move is only as good as the settling after the last carry and a drift that stays steady for 128 cycles, and the fine curve differs from band to band, so the logic itself puts no bound on the tap 8 excursion across a carry. Even an exact move leaves a step for about a nanosecond while vddl settles, because the bank acts at once.

### Modes

Hold freezes both codes and opens the outputs. It acts only in tracking, so a hold set during the search takes effect when tracking starts. Bypass applies the MANUAL codes. A change of the fine code is slewed one code a logic cycle with the outputs open, while a change of the coarse code closes the outputs, moves both codes four cycles later and opens the outputs again on the next cycle. Leaving bypass restarts the loop. With preset_enable, a reset, a restart or a return to enable tracks from the PRESET codes instead of searching. Apart from a carry, every coarse change happens with the outputs gated.

### Loss of reference

The reference monitor on clk_hk sends a request into clk_logic and waits for its echo. No echo within three clk_hk cycles means the reference is lost, and the outputs and the lock pin are gated from clk_hk at once, since clk_logic has stopped. The return counts after two answered requests. In tracking the loop then resumes from the held codes with the first decision dropped, and the outputs open after a new lock. In hold and bypass the codes are kept and the outputs open on the return. Without a reference the codes cannot move, so a reset during a loss moves them to minimum delay four cycles after the reference returns, before any output can open.

The RTL test of the loss (`pytest tests/test_logic_mirror.py`, Icarus, with a straight line of 300 ps plus 5 ps a band and 0.3 ps a fine code and 1 ps of random error) gives these figures. They are from the RTL alone, not from the model or the transistors.

| Figure | RTL test |
|---|---|
| outputs gated after clk_logic stops | 68 ns |
| outputs open again after 1 µs of loss in tracking | 182 ns |
| outputs open again after 1 µs of loss in hold | 128 ns |
