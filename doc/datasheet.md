# Cacsam datasheet

Cacsam is an eight-phase delay-locked loop that supplies the sampling clocks of an eight-way time-interleaved ADC at 16 GS/s. It takes a 1.8 to 2.2 GHz clock from the chip PLL and delivers eight phases ph1 to ph8 spaced T/8, which is 62.5 ps at 2.0 GHz. The line has twelve equal pseudo-differential stages on one virtual supply, each with a coarse capacitor bank and a tracking element on its mid nodes. Two entry stages and stage 0 shape the input edge, stages 1 to 8 give the taps and stage 9 is a dummy load. A digital loop on clk_logic (the input divided by four) holds the delay from tap 0 to tap 8 at one input period. The IP comes as SPICE netlists on the ASAP7 predictive models and as SystemVerilog logic, with a Python model of the loop. Nothing is drawn yet, so every figure below is from a schematic simulation unless it says model.

```
 clk ─▶ E1 ─▶ E2 ─▶ S0 ─▶ S1 ─▶ … ─▶ S8 ─▶ S9 (dummy)                 cacsam_analog
                    │tap0  │tap1        │tap8
                   OB0    OB1 … OB7    OB8 ─▶ ph1 … ph8 (gated, 10 fF each)
                    │ref                │fb
                    ├──▶ cacsam_bbpd ◀──┘ ─▶ early, late ─────────────┐
                    ├──▶ cacsam_sampler ◀── taps 1…8 ─▶ snap1…snap8 ──┤
                    └──▶ cacsam_div4 ─▶ clk_logic ────────────────────┤
   cacsam_header (fine, vddl) · 6-bit bank and tracking element in every stage
   cacsam_track_dac ─▶ vtrkp, vtrkn · cacsam_bias ─▶ por_n
                    ▲ c0…c5, m1…m7, u1…u15, trk0…trk9, trk_fast, oe1…oe8  ▼
   cacsam_logic: clk_logic domain (sequencer, loop filter with adaptive gain, lock detection)
                 clk_hk domain, 50 MHz (reference monitor, APB registers)
```

## Operating conditions

| Condition | Range |
|---|---|
| Input clock | 1.8 to 2.2 GHz, complementary, full swing, duty cycle 45 to 55% |
| Supply vdd | 0.7 V ±5% (0.665 to 0.735 V) |
| Junction temperature | −40 to 105 °C |
| Housekeeping clock clk_hk | 50 MHz, always on |
| Output load | 10 fF on each of ph1 to ph8 |
| Simulated corners | tt_0v70_25c, ss_0v665_105c (slow, hot), ff_0v735_m40c (fast, cold) |
| Supply ramp at power-up | por_n is asserted only for a ramp of about 100 ns or faster. A ramp of 1 µs or slower does not assert it, so the chip then holds rst_n_in low until vdd is within its range. |

Capacitors scale with c_spread (1.0, 1.10 at ss, 0.90 at ff) and resistors with r_spread (1.0, 1.15, 0.85). Every net carries a wire load from one of four classes, multiplied by wire_scale and c_spread. The doubled-wire report runs every bench with wire_scale 2, which stands in for layout on this kit.

| Wire class | Load | Used on |
|---|---|---|
| cw_local | 0.15 fF | every net inside a block |
| cw_stage | 0.40 fF | stage-to-stage nets of the line |
| cw_route | 1.0 fF | nets between blocks, and each code and enable line from the logic |
| cw_clock | 2.0 fF | clk_inp, clk_inn, ref and clk_logic |

## Operation

The loop compares tap 8 with tap 0 of the next cycle in a bang-bang detector. An arbiter makes exactly one early or late decision per reference cycle, and a retimer holds it in an edge catcher until clk_logic samples it, so no decision is lost however short its pulse. The logic turns the retimed flags into e = +1 (early), −1 (late) or 0 (both or neither) once per logic cycle.

The adaptive loop-gain controller averages e in two cascaded leaky integrators, a1 += (e − a1)/4 and a2 += (a1 − a2)/8. While decisions keep one sign abs(a2) grows, and the integral gain KI rises in halving steps up to 2 codes per decision. Once decisions alternate abs(a2) falls and KI drops to 1/16 of a code. We also take KI = 1/16 for any decision against the sign of a2, because without that rule the loop can sit in a lopsided limit cycle with abs(a2) above the lock threshold (failure note "ALGC gain trap in the noiseless loop"). The fine code is the integer part of an accumulator with six fraction bits. While the outputs are enabled, the applied code moves by at most one fine step a logic cycle.

The fine code sets the header's thermometer lines. Code F turns off m1 to m(F div 16) and u1 to u(F mod 16), which lowers vddl and slows every stage. The coarse code switches a 6-bit binary-weighted capacitor bank in every stage, and it changes only while every output is gated. Drift after lock is taken by the tracking element instead. On each mid node sits a long-gate MOS capacitor pair, a PMOS whose source and drain are on vtrkp and an NMOS on vtrkn. A 10-bit R-2R DAC pair (cacsam_track_dac) holds vtrkp at code × vdd/1024 and vtrkn at its complement. Raising the code lets both channels invert over part of the mid node's swing, so both edges of a rail slow alike. Nothing in the stage switches, so a DAC step reaches the line only through the DAC's own RC, a fraction of a picosecond a code at tap 8, and the fine loop follows it.

In tracking the logic moves the DAC code one step when the fine code has stayed in its top or bottom eighth for TRACK_CYCLES cycles in a row, never above DAC_CEILING. While the outputs are gated (reset, placement, the reference's return, a bypass DAC write) trk_fast closes the DAC's fast path, a boost ladder that drives vtrkp and vtrkn through a low resistance. trk_fast falls at the start of the gated SETTLE wait, so the step that its release leaves on vtrkp and vtrkn has settled before any output can open.

## Ports

The analog IP, cacsam_analog, has these pins. Every logic level swings from vss to vdd.

| Pin | Direction | Load or drive | Description |
|---|---|---|---|
| clk_inp, clk_inn | in | entry stage 1 of the line and 2 fF of wire each; the benches drive them from a kit INVx2_ASAP7_75t_R with 15 ps input edges | complementary input clock from the chip PLL |
| ph1 … ph8 | out | 10 fF each | phases to the ADC, held low while gated |
| vdd, vss | supply | | 0.7 V ±5% |
| rst_n_in | in | one 1-fin inverter in the reset block | chip reset, active low, asynchronous, held low until vdd is within its range unless the supply ramps in 100 ns or less |
| c0 … c5 | in | coarse bank switches in twelve stages, 1 fF of wire each | coarse code from the logic |
| m1 … m7, u1 … u15 | in | header gates, 1 fF of wire each | header thermometer lines, high turns a segment off |
| trk0 … trk9 | in | one bit driver of the DAC each | tracking DAC code, trk9 the MSB |
| trk_fast | in | the DAC's fast-path control | high closes the DAC's fast settling path, only while the outputs are gated |
| oe1 … oe8 | in | enable latch of one output buffer, 1 fF of wire each | output enables from the logic |
| early, late | out | one logic input each | retimed detector flags, valid at the rising clk_logic edge |
| snap1 … snap8 | out | one logic input each | false-lock snapshot of the taps |
| clk_logic | out | the logic's clock tree | input divided by four, 450 to 550 MHz |
| por_n | out | the logic's reset | power-on reset combined with rst_n_in |

The logic top, cacsam_logic, has these ports.

| Port | Direction | Clock | Description |
|---|---|---|---|
| clk_logic | in | | input divided by four, from the analog IP |
| clk_hk | in | | 50 MHz housekeeping clock, always on |
| rst_n | in | async | por_n from the analog IP, asserted asynchronously and released through a synchroniser in each domain |
| early, late, snap[8:1] | in | clk_logic | detector flags and sampler snapshot |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | clk_hk | APB |
| prdata[31:0], pready, pslverr | out | clk_hk | APB, no wait states |
| coarse[5:0], m[7:1], u[15:1], trk[9:0] | out | clk_logic | codes to the analog IP |
| trk_fast | out | clk_logic | closes the DAC's fast settling path while the outputs are gated |
| oe[8:1] | out | clk_logic, cleared from clk_hk | output enables to the analog IP |
| locked | out | clk_logic, cleared from clk_hk | lock status |

## Start-up

With every register at its reset value the loop starts by itself when rst_n rises, and it opens the outputs once it has locked. No software is needed. The diagram below is a trace of the RTL in Icarus closed around the model at 2.0 GHz, with the typical line table that the model bench measured on transistors at tt_0v70_25c and the tracking element's table from its block-level runs (the parameter set of the logic bench), from `make timing` at commit 8acff87.

![Start-up at 2.0 GHz](plots/startup_timing.png)

| Phase | Logic cycles | ns at 2.0 GHz | What happens |
|---|---|---|---|
| Reset held | 37 | 74 | set by the testbench; every enable is low, and once four clk_logic edges have passed with the gates closed the fine code and the DAC go to 0, trk_fast rises and the coarse code steps to 0 |
| Reset release | 2 | 4 | the reset synchroniser of the clk_logic domain |
| Minimum delay | 17 | 34 | coarse 0, fine 0 and DAC 0, held for PLACE_WAIT with the fast path closed so that vtrkp settles; the snapshot at band 0 is checked for an input too fast |
| Band search | 87 | 174 | bands 4, 8, 12 and up at fine 0 until one is longer than one period, then two halving probes below it, eight cycles a band counted from the cycle in which the staircase reaches the band |
| Placement | 545 | 1090 | from the first band that is too long, the DAC rises PLACE_STEP (64) codes at a time to PLACE_TARGET (896), and after each rise the coarse code comes down while the line stays longer than one period |
| Release wait | 100 | 200 | trk_fast falls and the outputs stay gated for SETTLE_CYCLES while vtrkp and vtrkn settle on the ladders alone |
| Tracking | 240 | 480 | from two bands below the last band that stayed too long, at fine 64, until lock |
| Lock to outputs enabled | 1 | 2 | the outputs open one cycle after the lock flag |
| Reset release to outputs enabled | 992 | 1984 | |

The coarse code moves only while every output is gated, and by at most COARSE_SLEW (2) codes a logic cycle, so the search's climb of four bands takes two cycles and the return to minimum delay is a short staircase. clk_logic is tap 0 divided by four, and tap 0 lies behind three stages of the line, so each step of the coarse code shortens a clk_logic cycle by about 3/8 of the line's change. Every wait of the search and the placement counts from the cycle in which the coarse code reaches its target.

The placement leaves the line near one period throughout, so it keeps its swing, and it ends early at coarse 0, where the slow corner's line spans the period with the element part-way up. While it runs, trk_fast closes the DAC's fast settling path, so each rise settles within PLACE_WAIT (16) cycles. A snapshot with every tap equal during the placement means the line has lost its edges, and the sequencer starts again from minimum delay (EVENTS.edges_lost). Lock needs 32 cycles in a row with abs(a2) at or below 3/8 and taps 2, 3, 5 and 6 reading 0, 0, 1 and 1, so tracking takes at least 32 cycles. The model bench, with the RTL closed around the model and the DAC's measured time constants, gives 1.872, 1.556 and 2.13 µs to lock at 2.0 GHz at tt, ss and ff, 1.915, 2.324 and 2.328 µs at 1.8 GHz and 1.866, 1.717 and 1.862 µs at 2.2 GHz (`python3 benches/model.py --corner C` on a branch at a396b68, model on the line characterised on transistors). With the code flops powered up at (63, 127, 1022), which stops tap 0 at tt and ss, it locks 2.148, 1.832 and 2.13 µs after the reset's release. STATUS.locked and STATUS.outputs_open read 1 from 111 ns after the lock pin in this trace, because the status crosses into clk_hk through the register handshake.

The search looks for a 1 followed by a 0 toward tap 8 in the snapshot. That is the previous rising input edge inside the line, so the line is longer than one period whatever the duty cycle. Far above its band the line loses its edges: at ss and 2.0 GHz no whole edge reaches tap 8 from about coarse 24 at fine 0, the taps behind the slowest stage stand at vdd, and the snapshot then reads like a short line (01111111 at coarse 32). The search therefore climbs from minimum delay and never probes a band more than CLIMB_STEP above one that showed no edge. The first decision of tracking is dropped. A preset loads its coarse, fine and DAC codes with the outputs gated, the coarse code by the staircase and the DAC through its fast path, and tracking starts after PLACE_WAIT cycles and the release wait. A preset at 2T shows at once, because tap 3 then reads 1, and after four such snapshots in a row the sequencer searches from minimum delay and ignores the preset until the next reset or restart.

## Registers

The registers are 32 bits wide on an APB port on clk_hk with no wait states. Bits that are not listed read 0. An access to any other address, or to an address that is not word aligned, reads 0 and returns pslverr. The map was checked against rtl/cacsam_regs.sv and against the logic bench's register cases.

| Address | Name | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | ID | [31:0] | RO | 0xCAC5_0001 | identifies the block |
| 0x04 | CONTROL | [0] enable | RW | 1 | 0 gates the outputs and parks the codes at minimum delay |
| | | [1] hold | RW | 0 | freezes every code in tracking, the DAC's included, and opens the outputs |
| | | [2] bypass | RW | 0 | applies the MANUAL codes |
| | | [3] preset_enable | RW | 0 | a start or restart tracks from the PRESET codes instead of searching |
| | | [4] restart | W1 | 0 | writing 1 gates the outputs and starts the sequencer again, reads 0 |
| 0x08 | MANUAL | [5:0] coarse, [14:8] fine, [25:16] dac | RW | 0, 0, 0 | codes for bypass; the DAC code applied is never above DAC_CEILING |
| 0x0C | PRESET | [5:0] coarse, [14:8] fine, [25:16] dac | RW | 0, 64, 0 | codes for preset_enable; the DAC code applied is never above DAC_CEILING |
| 0x10 | OUTPUT_ENABLE | [7:0] | RW | 0xFF | bit k − 1 enables phk whenever the sequencer opens the outputs |
| 0x14 | STATUS | [0] locked | RO | 0 | lock, 0 while the reference is lost |
| | | [1] reference_lost | RO | 0 | no clk_logic seen by the reference monitor |
| | | [2] too_fast, [3] too_slow | RO | 0 | the last search found the input out of the line's range. The bit stays set through the retry searches and clears when a placement ends in tracking, on lock, and on restart, hold, bypass or disable |
| | | [4] outputs_open | RO | 0 | at least one output enable is high, 0 while the reference is lost |
| | | [11:8] state | RO | 0 | sequencer state, see below |
| 0x18 | CODES | [5:0] coarse, [14:8] fine, [25:16] dac | RO | 0, 0, 0 | codes as the line and the DAC hold them |
| 0x1C | EVENTS | [0] lock_lost | RW1C | 0 | lock dropped for any reason |
| | | [1] reference_lost | RW1C | 0 | the reference stopped |
| | | [2] wrong_pattern | RW1C | 0 | four wrong snapshots in a row restarted the search |
| | | [3] end_stop | RW1C | 0 | the fine code and the DAC sat at an end together (fine 0 with DAC 0, or fine 127 with the DAC at DAC_CEILING) for 64 cycles, and the search restarted |
| | | [4] lock_timeout | RW1C | 0 | tracking found no lock within 1024 cycles |
| | | [5] too_fast, [6] too_slow | RW1C | 0 | the search ended out of range |
| | | [7] edges_lost | RW1C | 0 | a snapshot with every tap equal during the placement restarted the search |

One toggle handshake carries the whole configuration into clk_logic and brings the status back. A write takes effect about three clk_hk cycles (60 ns) later, and a status change shows up 60 to 120 ns after it happens. STATUS, CODES and the events from clk_logic show what last crossed the handshake. While the reference is lost they keep the values from before the loss, and STATUS masks locked and outputs_open. CODES therefore does not show a clear of the codes by a long loss until clk_logic runs again. A new event wins over a clear of the same bit in the same cycle.

| State | Name | Outputs | trk_fast | What it does |
|---|---|---|---|---|
| 0 | close | gated | high once the gates have closed | waits four cycles with every enable low, then loads the codes of the next state |
| 1 | search | gated | high | band 0, then the climb in steps of CLIMB_STEP bands and two halving probes, at fine 0 with the DAC at 0 |
| 2 | slow_check | gated | high | band 63 with fine 127, when no band is too long at fine 0 |
| 3 | track | open in lock | low | loop filter, DAC tracking and lock detection |
| 4 | too_fast | gated | high | band 0 is already longer than one period, codes at minimum delay |
| 5 | too_slow | gated | high | band 63 with fine 127 is still shorter than one period |
| 6 | hold | open | low | every code frozen |
| 7 | bypass | open | low | MANUAL codes applied, the fine code slewed a code a cycle and the DAC a code every TRACK_CYCLES |
| 8 | lost | gated | as before the loss | reference lost or the codes cleared by a long loss, codes held |
| 9 | disabled | gated | high | enable is 0, codes at minimum delay |
| 10 | place | gated | high | placement of the tracking element after the search |
| 11 | settle | gated | low | SETTLE_CYCLES after the fast path's release, so that vtrkp and vtrkn settle before any output opens |
| 12 | load | gated | high | preset or manual codes loaded, the coarse code on its staircase, then PLACE_WAIT cycles |

The logic's parameters that set the tracking element's use are module parameters of cacsam_logic. The values below are the RTL's defaults. DAC_CEILING and PLACE_TARGET come from the line bench's element figures at the three corners in both views of the element (failure note: Placement target: span above T at tt against span below T at ff).

| Parameter | Default | Meaning |
|---|---|---|
| DAC_CEILING | 1022 | highest DAC code in any mode; every mid node keeps its swing with the line at T up to code 1023 at the three corners |
| PLACE_TARGET | 896 | DAC code at which the placement ends, unless the coarse code reaches 0 first |
| PLACE_STEP | 64 | DAC codes a rise of the placement |
| PLACE_WAIT | 16 | logic cycles with the fast path closed after each rise of the placement, after a gated load and at minimum delay before the search |
| TRACK_CYCLES | 8 | cycles in a row with the fine code in its top eighth (112 to 127) or bottom eighth (0 to 15) for one DAC step up or down in tracking, and cycles a code of the DAC's slew in bypass |
| SETTLE_CYCLES | 100 | cycles with every output gated after the fast path's release, three of the DAC's slowest time constants (50 ns at ss) at 2.2 GHz |
| CLIMB_STEP | 4 | bands a step of the search's climb, a power of two from 2 to 32 (32 makes it a binary search) |
| COARSE_SLEW | 2 | largest coarse step in one logic cycle |
| LOSS_CLEAR | 256 | clk_hk cycles of lost reference (5.12 µs) after which the codes are cleared to minimum delay. A loss seen before clk_logic has answered once since the reset clears them at once |

## Modes

Normal operation is the start-up above followed by tracking. An input found too fast or too slow is searched again every 1024 cycles, since it may come from a PLL that had not settled. Tracking restarts from minimum delay on a wrong pattern (four snapshots in a row, because a sampler near its flip point can misread one bit), on a fine code held at 0 with coarse 0 or at 127 with coarse 63 for 64 cycles, and on no lock within 1024 cycles. Each of these sets its bit in EVENTS.

| Mode | Sequence |
|---|---|
| Hold | Write CONTROL = 0x03. In tracking the sequencer goes to hold at the next cycle, freezes both codes and keeps the outputs open. A hold written during the search takes effect when tracking starts, and the outputs then open without lock. Writing CONTROL = 0x01 returns to tracking. |
| Bypass | Write MANUAL, then CONTROL = 0x05. If the manual coarse code equals the current one the sequencer goes straight to bypass and slews the fine code one code a logic cycle with the outputs open. Otherwise it closes the outputs, moves both codes four cycles later and opens the outputs on the next cycle. A later coarse change in MANUAL repeats that, and a fine change is slewed. Writing CONTROL = 0x01 leaves bypass and restarts the loop. |
| Preset | Write PRESET, then CONTROL = 0x19 (enable, preset_enable and restart). The outputs close, and four cycles later tracking starts from the preset codes with no search. A return to enable does the same while preset_enable is set. A reset clears the registers, so the loop then searches. |
| Output enables | Write OUTPUT_ENABLE. Whenever the sequencer opens the outputs, oe[8:1] takes the mask, so a change reaches the buffers one logic cycle after it crosses the handshake. Each buffer latches its enable on its own tap while the tap is low, so a change never cuts a pulse. |
| Reference loss | The reference monitor on clk_hk sends a request into clk_logic and waits for its echo. No echo within three clk_hk cycles means the reference is lost, and oe and locked are cleared from clk_hk at once, since clk_logic has stopped. STATUS.reference_lost and EVENTS.reference_lost are set. The return counts after two answered requests. In tracking the loop then resumes from the held codes with the first decision dropped, and the outputs open after a new lock. In hold and bypass the codes are kept and the outputs open on the return. |
| Reset | rst_n low clears every output enable at once. The codes have no reset and move to minimum delay four clk_logic edges later, when every output gate has closed. Without a reference the codes cannot move, so a reset during a loss moves them four cycles after the reference returns, before any output can open. The code flops can also power up at a code that stops tap 0 and so clk_logic. The reference monitor then sees no answer to its first request after the reset's release, and it clears the codes to minimum delay at once, 7 clk_hk cycles after the release in the RTL's reset test, so the loop starts as usual. Writing CONTROL.restart gates the outputs and starts again from the close state, and keeps the registers. |
| Disable | CONTROL = 0x00 closes the outputs and, four cycles later, parks the codes at minimum delay. Setting enable again starts as after a reset. |

The RTL test of the loss (`pytest tests/test_logic_mirror.py`, Icarus, with a straight line of 300 ps plus 5 ps a band and 0.3 ps a fine code and 1 ps of random error) gives these figures. They are from the RTL alone, not from the model or the transistors.

| Figure | RTL test |
|---|---|
| outputs gated after clk_logic stops | 68 ns |
| outputs open again after 1 µs of loss in tracking | 182 ns |
| outputs open again after 1 µs of loss in hold | 128 ns |

### Tracking

While tracking, a fine code in its top eighth (112 to 127) or bottom eighth (0 to 15) for TRACK_CYCLES (8) cycles in a row moves the DAC code one step that way, never above DAC_CEILING and never below 0. The coarse code does not move in tracking. A DAC step reaches the line only through the DAC's slow path (42.9, 52.1 and 35.3 ns at tt, ss and ff, DAC bench at f5ccd8a, schematic), so tap 8 moves by a fraction of a picosecond over tens of nanoseconds while the fine loop follows. The model bench gives a largest tap 8 excursion across the DAC's 511 to 512 carry and a step at the lock point of 0.747 ps at ss and 0.562 ps at ff (model bench at a6605a5, model), and the glitch bench 0.686 ps at ss on transistors (glitch bench at 9a4a3e5). If the fine code and the DAC code both sit at an end for 64 cycles, the outputs gate and the search starts again (EVENTS.end_stop).

## Power by block

The power bench (`make power`) runs the whole IP on transistors at tt_0v70_25c in lock at 2.0 GHz, with every output open into 10 fF and the logic in d_cosim as in the loop bench. The product netlist has one vdd, so the bench makes a copy of cacsam_analog in its run folder with each block's vdd pin on a net of its own, and it feeds each net from a supply source of its own. It starts from the lock point of its own line characterisation (coarse 22, from fine 90, 2 ps long of lock as in the loop bench) and averages over 9 reference cycles after 3 ns of start-up. The figures are from the schematic, in the run of benches/power.py at commit 77410ec on the blocks of 71da770, which took 8.1 CPU minutes on a loaded machine.

| Block | Power (mW) | Budget (mW) |
|---|---|---|
| line and header | 0.294 | 1.2 |
| output buffers, nine, with the tap dummies | 0.351 | 0.4 |
| detector and retimer | 0.017 | 0.1 |
| sampler | 0.014 | 0.1 |
| divider | 0.004 | 0.05 |
| bias and reset | below 0.001 | 0.02 |
| sum | 0.680 | |

The budgets are the architecture's. The sum agrees with the loop bench's power_mw at tt (0.680 mW in the sign-off run at 71da770, with the whole IP on one vdd) to 0.01%. Buffer 0 drives a 10 fF dummy like the eight outputs, so each buffer draws about 39 µW. Neither figure holds the logic, which the architecture budgets at 0.5 mW from the flow's power report. The next section gives it, and the sum of the two parts. The power bench has not been run since the 3-fin stage. With the long-gate stage the line bench gives 1.228 mW for the line and header at the 2 GHz lock codes at tt and the buffer bench 52.55 µW a buffer (clean-clone sign-off run at 07b49d5), over the line's 1.2 mW and the buffers' 0.4 mW; both stand in signoff/pending as block_power.

## Logic layout

The logic goes through the stock ORFS flow on the ASAP7 platform with one short script, flow/run.sh (`make flow`). Synthesis uses the slow Liberty corner, and the flow repairs timing at the slow and fast corners together, with the tree built before the SDC is read again for the repair. The routed design is then timed by OpenSTA at each Liberty corner in a session of its own, with the parasitics that the flow extracted and 5% derates on cells and wires, early and late.

The constraints are in flow/cacsam_logic.sdc. clk_logic is timed at 550 MHz (the input at 2.2 GHz) and clk_hk at 50 MHz, with 50 ps of setup and 20 ps of hold uncertainty. The detector flags and the snapshot change 80 to 250 ps after the clk_logic pin, so they carry input delays of 250 ps (max) and 50 ps (min). The crossings between the two clocks are the synchronisers and the handshake of the registers, and each is bounded by one clk_logic period with no hold check. The reset is asynchronous and passes through a synchroniser in each domain.

| Figure | Slow (SS, 0.63 V, 100 °C) | Fast (FF, 0.77 V, 0 °C) |
|---|---|---|
| worst setup slack | 0.0924 ns | 0.8649 ns |
| worst hold slack | 0.0355 ns | 0.0174 ns |
| routing violations | 0 | |
| cell area | 420 µm² | |

These are layout figures from the flow bench in the clean-clone CI run at 3cb0b12 (`signoff run`, 23.83 CPU minutes on one core of a loaded machine), with the floorplan sized for the logic's 396 registers (40% utilisation, placement density 0.55, one site of padding beside each cell). The routed layout in doc/plots/logic_layout.png is from an earlier run of the same flow on the configuration of e19d98f.

The logic's power at TT comes from the same flow bench. The RTL runs in Icarus around the model at 2.2 GHz from reset into lock (flow/activity.py). The routed netlist is then replayed in Icarus with the kit's cell models over 1.2 µs of lock, with every input change of the RTL run, and its outputs must follow the RTL run exactly (flow/replay.py). OpenSTA reads the replay's VCD at TT, which annotates every pin, and reports 0.417 mW against the architecture's 0.5 mW. The replay has zero delay, so glitch power is left out. OpenSTA's own propagation of the register activity through the gates gives 0.564 mW, because it puts 4 to 6 transitions a cycle on adder nets that change at most twice a cycle in the replay (failure note "Logic power over its budget in lock"). In the run at 07b49d5, on the earlier floorplan, the clock tree and the 396 registers took 0.385 mW of its 0.444 mW.

| Part | Power at typical (mW) | Source |
|---|---|---|
| analog IP in lock at 2.0 GHz | 1.789 | loop bench, transistors, tt_0v70_25c, clean-clone CI run at 3cb0b12 |
| logic at 550 MHz, in lock | 0.417 | flow bench, layout, TT Liberty, the same run |
| sum | 2.206 | |

## Results

The figures of this section are those of the sign-off run on a clean clone at commit 3cb0b12 (`signoff run signoff/cacsam.toml`, the CI script), with wires at their nominal load, on the long-gate stage in the twelve-stage line with the detector's 32-fin timing path. The column of doubled wires is the second report with every wire load doubled, made with the 3-fin stage and before the output gate's fix, whose runs, commits and tables are in doc/wires2. A line that gives a figure of one corner only names it.

| Row | Limit | tt | ss | ff | Wires doubled (3-fin stage) | Source | Bench |
|---|---|---|---|---|---|---|---|
| line_delay_min | ≤ 410 ps | 262.9 ps | 361.7 ps | 199.5 ps | 259.9, 371.3, 188.7 ps | schematic | line |
| line_delay_max | ≥ 610 ps | 1077 ps (input 1 GHz) | 1668 ps (input 0.5 GHz) | 686.6 ps | 1092 (1 GHz), 1665 (0.5 GHz), 716.2 ps | schematic | line |
| lock_typical | 1 | 1 | | | 1 | settling run and transistor run | loop |
| lock_every_corner | 1 | 1 | 1 | 1 | 1, 1, 1 | settling run and transistor run | loop |
| static_phase_error | ≤ 3 ps | 0.1833 ps | 0.2084 ps | 0.0781 ps | 0.152, 0.011, 0.007 ps | settling-run mean plus the transistor run's output skew | loop |
| power | ≤ 3 mW | 1.789 mW | 1.28 mW | 2.683 mW | 0.714 mW at tt | schematic, analog IP without the logic | loop |
| model_agreement | ≤ 20% | 6.525% | 8.332% | 4.392% | 3.83, 6.69, 2.19% | schematic against the model, 30 ps period step through the first zero crossing | loop |
| tap_spacing_error | ≤ 4 ps | 2.185 ps | | | 7.38 ps (missed) | schematic, 30 keyed seeds | mismatch |
| min_output_pulse | ≥ 40% | 45.89% | 44.66% | 47.36% | 46.21, 45.56, 0% (missed at ff before the gate fix) | schematic | glitch |
| random_jitter | ≤ 0.6 ps | | 0.3236 ps | | 0.595 ps at ss | estimate from .noise and simulated sensitivities | jitter |
| lock_time | ≤ 3 µs | 0.3 µs | 0.276 µs | 0.292 µs | 0.432, 0.448, 0.420 µs | model around the RTL | model |
| harmonic_locks | 0 | 0 | 0 | 0 | 0, 0, 0 | model, every preset code on the logic's mirror | model |
| relock_time | ≤ 300 ns | 182 ns | 186 ns | 190 ns | 190, 174, 182 ns | model around the RTL | model |
| code_dither_stretch (stretch) | ≤ 2 codes | 1 | 1 | 1 | 1, 1, 1 | model around the RTL | model |
| random_jitter_stretch (stretch) | ≤ 0.45 ps | | 0.3236 ps | | 0.595 ps at ss | estimate | jitter |
| logic_bench | 0 | 0 failed cases | | | | RTL in Icarus around the model | logic |
| logic_reset | 0 | 0 unknown outputs | | | | RTL in Icarus | reset |

line_delay_max is measured with a slower input where a 2 GHz edge no longer passes the line at the top codes, because a stage's delay there nears half the period. Those two figures lie outside the loop's operating range of 1.8 to 2.2 GHz. The slack and routing rows of the logic's flow are in the section Logic layout.

The closed loop on transistors costs 8.6 to 10.8 CPU seconds a reference cycle at a 3 ps largest step in this run's loop bench, so the loop bench uses the specification's two-run form. The settling run closes the RTL around a behavioural line and detector fitted to the characterisation that the same bench run has just made, from preset codes about 30 ps from lock. The transistor run simulates the whole IP with the logic in ngspice's d_cosim, started at the lock point with the outputs open by its wrapper. After 17 reference cycles in lock, each with one decision, the input period steps by 30 ps. Half a logic cycle after the first decision that sees the step, the wrapper loads the loop filter at its highest gain with the step's sign, and the model's run loads the logic's mirror with the same state at the same edge. The window then runs to four logic cycles past the later of the two runs' first zero crossings, and model_agreement compares the phase-error trajectories over it in percent of the step. The first correction had the right sign at every corner. With the detector reversed the model misses the row by far at every corner on the recorded steps in tests/cases, and with one more logic cycle of latency it misses at tt and ss (23.49 and 24.29%) but not at ff (12.04%), which is listed in signoff/pending.

### Block figures

All from the block benches in the same sign-off run, on schematics at nominal wire load.

| Line | tt | ss | ff |
|---|---|---|---|
| largest coarse step (ps) | 12.36 | 23.58 | 7.277 |
| lock band at 2.0 GHz, and its coarse step (ps) | 19, 12.36 | 6, 20.65 | 44, 7.075 |
| lock fine code at 2.0 GHz | 73 | 68 | 70 |
| fine range at the lock band (ps, coarse steps) | 67.04, 5.422 | 81.32, 3.939 | 45.99, 6.501 |
| largest fine step over the tracked range (ps) | 0.5889 | 1.976 | 0.2884 |
| delay sensitivity at the lock codes (ps/mV of vdd, ps/°C) | −0.8636, 0.8814 | −0.9974, 0.6621 | −0.6166, 1.08 |
| line power at the lock codes (mW) | 1.228 | 0.7491 | 2.113 |

| Detector and sampler | tt | ss | ff |
|---|---|---|---|
| detector offset (ps) | 0.008 | 0.008 | 0.007 |
| wrong, missing or double decisions from ±0.1 ps to ±T/2 | 0 | 0 | 0 |
| retimer sample margin (ps) | 117.69 | 64.29 | 88.62 |
| detector power (mW) | 0.05218 | 0.04600 | 0.06179 |
| sampler offset, rising tap (ps) | 0.56 | 1.30 | 0.71 |
| sampler offset, falling tap (ps) | 14.79 | 19.74 | 10.89 |
| snapshot errors at T, 2T and 3T | 0 | 0 | 0 |

The band search reads a rising tap, so the falling-tap offset only eats into the T/8 margin of the lock pattern (failure note "Sampler reads a falling tap late").

| Output buffer, divider, reset | tt | ss | ff |
|---|---|---|---|
| out rising delay (ps) | 23.96 | 32.41 | 18.81 |
| output duty at 2.0 GHz (%) | 52.02 | 53.02 | 51.32 |
| narrowest gated output pulse (% of T) | 47.97 | 47.07 | 48.67 |
| power of one buffer into 10 fF (µW) | 52.55 | 47.19 | 57.53 |
| divider divides 1.5 and 2.6 GHz, extra edges over 1 µs stops | yes, 0 | yes, 0 | yes, 0 |
| power-on reset release after 90% supply, 100 ns ramp (ns) | 69.53 | 95.59 | 46.96 |

The buffer is driven at each corner's lock band with fine code 127, the lowest vddl of the tracked range (0.588, 0.544 and 0.633 V).

| Closed loop (loop bench) | tt | ss | ff |
|---|---|---|---|
| settling run lock time from 30 ps off (ns) | 310 | 260 | 276 |
| decisions in lock, and in the window after the period step | 17 of 17, 104 of 104 | 17 of 17, 105 of 105 | 17 of 17, 123 of 123 |
| latency, reference edge to applied code (logic cycles) | 1.79 | 1.799 | 1.785 |
| share of the step removed by the first zero crossing, transistors and model (%) | 113.2, 119.1 | 119.1, 123.5 | 104.3, 109.9 |
| first zero crossing, transistors and model (ns from the run's start) | 46.42, 46.04 | 46.83, 46.29 | 56.29, 56.15 |
| overshoot after the crossing, transistors and model (ps) | 4.302, 6.187 | 5.016, 7.38 | 1.348, 2.546 |

| Mismatch (tt, schematic, 30 keyed seeds) | Figure | Budget |
|---|---|---|
| worst adjacent spacing error at ph1 to ph8 (ps) | 2.185 | 4 (the specification's) |
| stage delay sigma (ps) | 0.6098 | 0.7 |
| detector offset sigma (ps) | 0.2172 | 0.35 |
| worst static phase error over the seeds (ps) | 1.191 | 3 |
| seed 7029's first draws, worst spacing and static phase error (ps) | 1.476 and -1.57 | |
| spacing error with no mismatch (ps) | 0.2175 | 0.3 |
| output buffer delay sigma in the IP at lock (ps) | 0.382 | 0.45 |
| output buffer delay sigma at vddl 0.588 V, outbuf bench, 20 seeds (ps) | 0.4188 | 0.45 |

| Loop behaviour (model bench, model around the RTL) | tt | ss | ff |
|---|---|---|---|
| cycles with the outputs gated during the drift case | 0 | 0 | 0 |
| tap 8 excursion across a carry in the drift and carry cases (ps), model with vddl's lag | −18.62 | −24.17 | −12.54 |
| vddl time constant up and down at fine 8, 72 and 123 of the lock band (ps) | 126, 128; 196, 183; 378, 353 | 257, 249; 359, 331; 644, 631 | 68, 75; 107, 104; 207, 196 |
| tap 8 excursion across the glitch bench's carries up and down (ps), transistors | +5.963, −5.469 | −11.77, +3.709 | +5.519, −3.641 |
| the same carries in the model at the transistor run's codes and line times (ps) | +5.229, −5.152 | −12.67, +8.818 | +4.955, −3.508 |

## Plots

The plots' own page ("Plots", in the plots folder) names the generator of every plot. The start-up diagram is in the section on start-up.

The tuning curves come from `make tuning` (benches/line.py --tuning at each corner, at commit 45794d3 on the blocks of 71da770, schematic, 17.1, 20.1 and 16.8 CPU minutes at tt, ss and ff on a loaded machine). The left panel is the line's delay over the coarse code at fine 0, with the specification's 410 and 610 ps marked, and the right panel is the fine sweep at the band that holds 2.0 GHz. A 2 GHz edge no longer passes the line at the top coarse codes at tt and ss, so those codes are measured with a 1 GHz input (coarse 56 to 63 at tt and 29 to 63 at ss) and the top code at ss with 0.5 GHz. Those points lie outside the loop's operating range. The largest fine step over the tracked range is 0.57 ps at tt, 0.73 ps at ss and 0.28 ps at ff, against the architecture's 1.0 ps.

![Tuning curves at three corners](plots/tuning_curves.png)

The lock transient and the step response come from one run of the loop bench at tt_0v70_25c (`make loop`, at commit 45794d3 on the blocks of 71da770, 32.9 CPU minutes on a loaded machine). It printed the same figures as the sign-off run (power_mw 0.680, phase_error_ps 0.122, step_error_pct 3.62). The upper panel of the lock transient is the settling run, the RTL around the behavioural line and detector fitted to that run's characterisation (model), from 30 ps off lock. The lower panel is the transistor run of the whole IP (schematic), started at the lock point 1.8 ps long with the outputs open.

![Lock transient at tt](plots/lock_transient.png)

The step response comes from a later run of the same bench at tt_0v70_25c (`make loop` at commit c0c8bf1, 22.85 CPU minutes on a loaded machine), with the window that now runs through the recovery. It is the transistor run of the whole IP (schematic) through the 30 ps step of the input period, against the model's run of the same step from the same state. Half a logic cycle after the first decision that sees the step, both runs load the loop filter at its highest gain with the step's sign, so the fine code climbs two codes a logic cycle until the phase error crosses zero. That run printed step_error_pct 6.525, the same as the run of the bench that made tests/cases/loop_step_tt.json.

![Step response at tt](plots/step_response.png)

The phase noise by source at the slow corner is drawn by `make jitter` into doc/plots/phase_noise_by_source.png, from the jitter estimate (.noise and simulated sensitivities). The plot in the tree is from the jitter bench's run at ss, whose total is 0.660 ps.

![Phase noise by source at ss](plots/phase_noise_by_source.png)

## The Python model

The model steps the loop once a logic cycle, four reference cycles at a time. The line is a table of measured delay per code, the detector is a sign with an offset, and the sampler reads the taps of an even line at the ref edge. The coarse code acts on the next reference edge, while the fine code reaches the line through vddl as a first-order lag, with the time constants that the model bench measures at its corner for fine steps up and down. The tracking element adds a delay that the model takes from a table of vtrkp against added delay at a few coarse codes, and vtrkp follows the DAC code through a second lag with the DAC bench's time constants, slow or fast as trk_fast gives. model/carry.py follows a tracking step edge by edge through both lags. The supply and temperature scale every delay through the line's sensitivity at the lock codes. The logic is the RTL itself in Icarus under cocotb, or its bit-exact Python mirror (model/cacsam_logic.py) for sweeps such as every preset code. The model's own page ("Loop model", sections Plant and Line table) gives the equations. In every sign-off run the model bench measures the line table, the offsets and the sensitivity afresh on transistors at each corner, and tests/cases/logic_bench_parameters.json keeps one such set a corner for runs outside sign-off.

The model runs on its own with Icarus Verilog and the pinned Python packages (numpy, scipy, cocotb):

```
python3 model/run_model.py                                          # typical set at 2.0 GHz
python3 model/run_model.py --set slow --period-ps 556 --duty 0.45   # slow set at 1.8 GHz
python3 model/run_model.py --table my_line.csv --offset-ps 0.5      # own line table and offset
```

| Input | Option | Default |
|---|---|---|
| Parameter set: line table, detector and sampler offsets, sensitivity, drift | --parameters, --set | tests/cases/logic_bench_parameters.json, typical |
| Line table, a CSV with the columns coarse, fine and delay_ps (tap 0 to tap 8) | --table | the set's |
| Detector offset, fb minus ref at the flip (ps) | --offset-ps | the set's |
| Input period (ps) and duty cycle | --period-ps, --duty | 500, 0.5 |
| Length of the reference loss (µs) | --loss-us | 1 |
| Drift: supply move down and back, 20 µs each way (mV), and temperature move over the 40 µs (°C) | --drift-mv, --drift-c | the set's, −35 mV and +40 °C for typical |

A table may hold only some codes. The model fills the rest from the bands measured over the whole fine range, and it needs at least one such band and fine 0 at two coarse codes or more. The run starts from reset, locks, holds lock for 1 µs, loses the reference, relocks, holds for 1 µs again and then runs the drift. A lock or a relock that does not come within 3 µs prints none and ends the run.

| Figure | Meaning |
|---|---|
| lock_time_us | reset release to lock with every output open |
| lock_held, relock_held | 1 when lock and every output stayed on for the 1 µs after it |
| dither_codes_pp | fine code at the line in lock, peak to peak |
| mean_error_ps | mean phase error at the detector in lock, positive when tap 8 is late |
| relock_ns | reference return to lock with every output open |
| drift_gated_cycles | logic cycles with any output gated during the drift |
| drift_dac_steps_up, drift_dac_steps_down | DAC steps of tracking during the drift |
| carry_excursion_ps | largest tap 8 excursion across the DAC's 511 to 512 carry and a step at the lock point, up and down |

For example, the first command above at commit 019579d printed (model, typical line table and element table):

```
* cacsam_logic (RTL) in Icarus around the model: line table of benches/model.py --corner tt_0v70_25c, characterisation on transistors (schematic), detector offset 0.00779 ps, period 500 ps, duty 0.5
* lock from reset and 1 us held, 1 us without reference and the relock, then the supply -35 mV and back over 40 us with the temperature +40 C
lock_time_us = 1.968
lock_held = 1
dither_codes_pp = 1
mean_error_ps = 0.1155
relock_ns = 174
relock_held = 1
drift_gated_cycles = 0
drift_dac_steps_up = 0
drift_dac_steps_down = 13
* tracking steps in the model with the vddl time constants of vddl_time_constants.csv at tt_0v70_25c and the DAC's 42.9 ns, from the lock codes (3, 107, 904) of this run
carry_excursion_ps = 0.524
carry_excursion_up_ps = 0.3921
carry_excursion_down_ps = 0.524
```

## Known limits

signoff/pending lists every open item with its figure and run. The main ones with the tracking element in the line are these. At tt the loop bench's whole-IP run sees tap 8 move by 0.4288 ps over its window against the 0.3 ps that a settled start allows, so that bench stops there, after printing lock, a phase error of 0.0055 ps and 1.929 mW (clean-clone CI run at 5856efc, schematic). At ff the placement leaves the lock with 9.8 ps of fine range below it and 32.0 ps above, so the loop bench's 30 ps step of the period can't be held with the DAC held and model_agreement has no ff figure. The largest fine step over the tracked range at ss is 1.951 ps against the architecture's 1.0 ps, and the line and header draw 1.773 mW at tt against 1.2 mW (line bench in the same run, schematic). With the kit's NQS model on, the element's span above T at tt is 1.034 times the drift to the fast end of the ranges against 1.1 (make element-nqs at 726f762, schematic). The tracking span covers 76 of the 78 drifts from a placement to another end of the ranges; a 1.8 GHz placement at a hot ff end that drifts to ff_0v735_m40c ends in a new search (`make tracking-span` at 8364c0f, schematic). The doubled-wire report in doc/wires2 and the crossings were made with the 3-fin stage and have not been run on the present blocks. The sign-off takes more CPU time than its budget.
