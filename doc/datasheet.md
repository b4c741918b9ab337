# Cacsam datasheet

Cacsam takes a 1.8 to 2.2 GHz clock from the chip PLL and delivers eight phases spaced T/8 to the sampling switches of an eight-way time-interleaved ADC. The line has ten equal pseudo-differential stages. Stage 0 shapes the input edge, stages 1 to 8 give the taps and stage 9 is a dummy load. A digital loop on clk_logic (the input divided by four) holds the delay from tap 0 to tap 8 at one input period. Every figure below is from a schematic simulation on the ASAP7 models unless it says model. Nothing is drawn yet.

## Operation

The loop compares tap 8 with tap 0 of the next cycle in a bang-bang detector. An arbiter makes exactly one early or late decision per reference cycle, and a retimer holds it in an edge catcher until clk_logic samples it, so no decision is lost however short its pulse. The logic turns the retimed flags into e = +1 (early), −1 (late) or 0 (both or neither) once per logic cycle.

The adaptive loop-gain controller averages e in two cascaded leaky integrators, a1 += (e − a1)/4 and a2 += (a1 − a2)/8. While decisions keep one sign abs(a2) grows, and the integral gain KI rises in halving steps up to 2 codes per decision. Once decisions alternate abs(a2) falls and KI drops to 1/16 of a code. We also take KI = 1/16 for any decision against the sign of a2, because without that rule the loop can sit in a lopsided limit cycle with abs(a2) above the lock threshold (doc/failures/algc-gain-trap.md). The fine code is the integer part of an accumulator with six fraction bits. While the outputs are enabled, the applied code moves by at most one fine step a logic cycle.

The fine code sets the header's thermometer lines. Code F turns off m1 to m(F div 16) and u1 to u(F mod 16), which lowers vddl and slows every stage. The coarse code switches a 6-bit binary-weighted capacitor bank in every stage and changes only while the outputs are gated.

After reset the outputs are gated at once. The codes load their preset values four logic cycles later, when every output gate has closed, and the first decision is masked. The loop then tracks from the preset codes, and the lock flag rises after 32 logic cycles with abs(a2) at or below 3/8. The coarse band search, loss-of-reference handling and the register block are not built yet (see signoff/pending).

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

The logic top, cacsam_logic, has inputs clk_logic, rst_n, early, late, snap[8:1], preset_coarse[5:0] and preset_fine[6:0], and outputs coarse[5:0], fine[6:0], m[7:1], u[15:1], oe[8:1], locked, a2[9:0] and ki_index[2:0].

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

All from schematic runs of the block benches, at tt_0v70_25c, ss_0v665_105c and ff_0v735_m40c in that order, in the sign-off run of `.ci/run` on a clean clone.

| Line | tt | ss | ff |
|---|---|---|---|
| delay at minimum code (ps) | 210.1 | 301.3 | 151.3 |
| delay at maximum code (ps) | 1035 (1 GHz) | 1593 (0.5 GHz) | 668.8 (2 GHz) |
| largest coarse step (ps) | 14.85 | 20.77 | 8.24 |
| lock band at 2.0 GHz, and its coarse step (ps) | 23, 12.24 | 9, 20.62 | 46, 7.58 |
| fine range at the lock band (ps, coarse steps) | 55.5, 4.54 | 67.7, 3.29 | 37.3, 4.92 |
| largest fine step over the tracked range (ps) | 0.39 | 0.74 | 0.31 |
| largest fine step over the whole range (ps) | 1.51 | 1.97 | 0.96 |
| line power at the lock band (mW) | 0.305 | 0.181 | 0.505 |
| vddl settling after an 8-code step (ns) | 0.87 | 1.04 | 0.61 |

At ss a 2 GHz clock no longer passes the line from coarse code 39, where a stage's delay nears half the period, so the bench measures codes 29 and up at 1 GHz and the top code at 0.5 GHz. The tracked range is the fine range up to two coarse steps above fine code 0, which is as far as the loop moves from its starting band. Over the whole range the header's steps grow as its conductance falls, so the top fine codes exceed 1 ps (doc/failures/line-fine-range-corners.md).

| Detector and sampler | tt | ss | ff |
|---|---|---|---|
| detector offset (ps) | 0.008 | 0.008 | 0.008 |
| wrong, missing or double decisions from ±0.1 ps to ±T/2 | 0 | 0 | 0 |
| detector power (mW) | 0.014 | 0.012 | 0.017 |
| sampler offset, rising tap (ps) | 0.38 | 0.84 | 0.88 |
| sampler offset, falling tap (ps) | 13.75 | 18.38 | 10.19 |
| snapshot errors at T, 2T and 3T | 0 | 0 | 0 |

The band search reads a rising tap, so the falling-tap offset only eats into the T/8 margin of the lock pattern (doc/failures/sampler-falling-offset.md).

| Output buffer, divider, reset | tt | ss | ff |
|---|---|---|---|
| out rising delay from the tap pair (ps) | 51.8 | 62.6 | 39.7 |
| output duty at 2.0 GHz (%) | 53.2 | 57.3 | 52.3 |
| narrowest gated output pulse (% of T) | 45.8 | 39.65 | 47.5 |
| power of one buffer into 10 fF (µW) | 23.2 | 24.8 | 25.4 |
| divider divides 1.5 and 2.6 GHz, extra edges over 1 µs stops | yes, 0 | yes, 0 | yes, 0 |
| power-on reset release after 90% supply (ns) | 69.5 | 95.6 | 47.0 |

| Closed loop (loop bench) | tt | ss | ff |
|---|---|---|---|
| settling run lock time from 30 ps off (ns) | 414 | 394 | 412 |
| settling run dither (codes peak to peak) | 1 | 1 | 1 |
| static phase error (ps) | 0.095 | 0.063 | 0.127 |
| transistor run decisions per reference cycle | 14 of 14 | 14 of 14 | 14 of 14 |
| latency, reference edge to applied code (logic cycles) | 2.04 | 2.05 | 2.04 |
| power of the analog IP in lock (mW) | 0.521 | 0.382 | 0.731 |
| CPU of the transistor run a reference cycle (s) | 9.9 | 10.1 | 10.2 |

The whole analog IP has 827 transistors: line 263, nine buffers 234, detector 118, sampler 148, divider 28, reset 12 and 24 tap-load dummies.

## Known limits

The buffer's duty (57.3%) and narrowest gated pulse (39.65%) miss at ss since the faster stage edge, and its delay sigma at tt is 2.74 ps against a budget of 0.45 ps. The detector's flip point inside the IP was seen near 0.4 ps in one transistor run with the first-pass line. The coarse band search, lock and false-lock detection with restarts, loss-of-reference handling, the register map and the start-up timing diagram are not built yet. signoff/pending lists each of these.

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
