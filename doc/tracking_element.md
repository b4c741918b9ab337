# Tracking element

The tracking element replaces the unary tracking bank of the architecture (Delay line) by a MOS capacitor pair on each rail of every stage, steered by a slow DAC, so that no device in the line switches while the loop tracks. Each rail's mid node carries the gates of a PMOS whose source and drain sit on the control node vtrkp and of an NMOS whose source and drain sit on vtrkn. The DAC holds vtrkn at vdd − vtrkp. With vtrkp at 0 V neither channel inverts over the mid node's swing and the pair adds little more than its overlap capacitance. As vtrkp rises the PMOS inverts over the low part of the swing and the NMOS over the high part, so the mid node sees more of the gate area and the line slows. A code step reaches the line only through the DAC's output time constant of tens of nanoseconds, which the fine loop follows, so the step never appears as a kick at an edge.

The element is in blocks/cacsam_stage_track.sp, a copy of the stage with two more ports (vtrkp, vtrkn), and the DAC in blocks/cacsam_track_dac.sp. Neither is in the line yet. Every figure below is from schematic (transistor) runs at block level: the line deck of the line bench with the element in all twelve stages and vtrkp and vtrkn as sources, at commit b788fa1 unless a row says otherwise.

## Recommended size

| Device | Model | Length | Fins | Gate | Source and drain | Bulk |
|---|---|---|---|---|---|---|
| Ntpp, Ntnp | pmos_slvt | 1200 nm | 18 | mp, mn | vtrkp | vddl |
| Ntpn, Ntnn | nmos_slvt | 1200 nm | 18 | mp, mn | vtrkn | vss |

That is 48 devices in the twelve-stage line, against about 720 for the unary bank. The size is set by two figures. The minimum delay at ss, with vtrkp at 0 V, is 375.1 ps against the 360.8 ps of the plain line on the same bench, within the architecture's 380 ps. At ff the element spans about 55 coarse codes of the plain line between 0 and 0.7 V, so a lock point at vtrkp = 0.5 V has 27 codes below it and 28 above, against the 21 each way that drift from one end of the specification's ranges to the other needs (architecture, Delay line).

The cost at the minimum code follows the fin count and hardly the length or the threshold flavour, because with the channel off only the overlap and fringe capacitance per fin are left. At ss, coarse 0 and fine 68, a single device of 24 fins at 800 nm a rail added 10.4 ps as pmos_slvt and 9.6 to 9.8 ps as pmos_lvt, pmos_rvt, nmos_slvt or nmos_lvt (each at its off end), and 12 PMOS fins added 5.2 ps at 800 nm and 5.5 ps at 1600 nm. At coarse 0 and fine 0, 18 + 18 fins add 14.3 ps and 20 + 20 fins 15.8 ps (376.6 ps), so about 24 fins a device is the most that stays under 380 ps.

## Delay against vtrkp

Tap 0 to tap 8 delay, NQS model on (see below), `python3 benches/track.py --corner C --nqs` for the band and `--coarse 0 --fine 0` for the minimum, with the default 18 + 18 fins at 1200 nm. The band and fine code are each corner's 2 GHz lock point of the plain line (datasheet, Block figures): coarse 19 and fine 73 at tt, 6 and 68 at ss, 44 and 70 at ff. "lost" means that a mid node no longer reached 90% of vddl within the window, the line bench's own test. At the next level up the line lost its edges.

| vtrkp (V) | tt, band 19 | ss, band 6 | ff, band 44 | tt, coarse 0 | ss, coarse 0 | ff, coarse 0 |
|---|---|---|---|---|---|---|
| plain line | 499.0 | 500.3 | 499.7 | 262.8 | 360.8 | 199.4 |
| 0.0 | 508.6 | 515.8 | 505.7 | 272.0 | 375.1 | 206.1 |
| 0.1 | 509.6 | 525.5 | 505.7 | 273.1 | 384.2 | 206.2 |
| 0.2 | 523.7 | 562.0 | 509.3 | 289.4 | 416.3 | 211.1 |
| 0.3 | 565.0 | 615.5 | 537.8 | 334.4 | 467.7 | 250.4 |
| 0.4 | 620.9 | lost | 592.3 | 398.1 | 538.1 | 310.9 |
| 0.5 | lost | lost | 659.1 | 476.9 | lost | 379.5 |
| 0.6 | lost | lost | lost | 571.4 | lost | 456.7 |
| 0.7 | lost | | lost | lost | | 554.3 |
| vdd (0.665, 0.735 V) | | lost | lost | | lost | 595.5 |
| steepest slope (ps/V) | 559 | 535 | 669 | 946 | 705 | 1178 |

All delays are in ps. The tap 8 duty cycle stayed within 48.5 to 50.2% wherever the line passed.

At a fixed code the element's delay is not what the loop uses. In the loop the coarse search runs with vtrkp at its lock voltage, so the band moves down by the element's share there, and drift then moves vtrkp while the coarse code stands still. The range is therefore best read in coarse codes of the plain line at a low code, where the line keeps its swing over the whole sweep. At ff, coarse 4 and fine 70 (`--coarse 4`), the table converts with the plain line's coarse curve at fine 70 on the same bench (`--pfins 0 --nfins 0 --levels 0 --coarse N`, coarse 0, 4, 8, 16, 24, 32, 40, 44, 48, 56 and 63 read 200.7, 226.6, 253.5, 307.5, 361.4, 416.7, 471.6, 499.7, 526.7, 579.8 and 625.5 ps):

| vtrkp (V) | 0 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.735 |
|---|---|---|---|---|---|---|---|---|
| ff, coarse 4 (ps) | 233.1 | 237.9 | 275.7 | 337.4 | 411.2 | 494.9 | 600.2 | 646.4 |
| coarse codes above coarse 4 | 1.0 | 1.7 | 7.3 | 16.4 | 27.2 | 39.3 | 55.1 | past 63 |

In picoseconds this is 178 ps below and 189 ps above the 0.5 V point at ff, a little under the ±200 ps that about 9.5 ps a code would need, but 27 and 28 codes of the local steps. The line itself reaches no more than about 690 ps at 2 GHz at ff, so 200 ps above a 500 ps lock point can't be shown at a fixed temperature on any element. The slow corner needs far less (band 12 cold and 6 hot), and there the element is strongest: at coarse 0 it already spans 375 to 538 ps between 0 and 0.4 V, so at ss the loop locks at coarse 0 with vtrkp near 0.3 V.

The element is stronger hot, where the thresholds are lower. At the crossing ff_0v665_105c, coarse 4 and fine 70, the same sweep gave 323.1, 330.4, 361.6, 415.9 and 494.9 ps from 0 to 0.4 V, and the mid node missed its swing at 0.5 V, against 233.1 ps at 0 V and 337.4 ps at 0.4 V cold. So a given vtrkp is worth more delay hot than cold, and the voltage at which the coarse search runs must leave about 21 codes below it at ff cold (0.45 V or more) while the line keeps its swing there at ff hot (below 0.5 V at coarse 4). That window is narrow, and the logic's model should set the search voltage from these curves. Once locked the line's delay stays at one period whatever vtrkp does, so the swing limit only matters during the search.

The element's top is set by the mid node's swing, as the bank's top codes are. The pair's capacitance sits near the two ends of the swing, so the tail of each mid-node edge slows first, and the mid node misses 90% of vddl at 0.5 V at tt and ss and at 0.6 V at ff on the band. The logic must keep vtrkp below the point where the line loses its swing at the band in use, because the line does not recover by itself once an edge is lost.

## Why a pair, and why the NQS model

A single PMOS a rail was tried first. It slows only the edge that ends low, so every stage narrows the pulse on its rail, and over twelve stages the pulse closed. At ff, coarse 16, 36 fins of pmos_slvt at 1200 nm gave 313.8, 320.9 and 373.2 ps at vtrkp 0, 0.2 and 0.3 V, and at 0.4 V the mid nodes of stage 4 rose only to about 0.4 V before falling again and both rails of the stage sat low. The pair with the same 36 fins (18 + 18) reached 491.3 ps at 0.5 V and 573.9 ps at 0.6 V at the same code. An NMOS alone would narrow the other pulse.

The kit's model cards leave BSIM-CMG's NQS model off (nqsmod = 0), so in transient a long channel's charge follows its gate at once. A 1200 nm channel that is barely inverted can't do that on a 30 ps edge, so every sizing run above uses a copy of the cards with nqsmod = 1 (`--nqs`). The difference is large, and it grows with the length:

| Element, corner and code | vtrkp | Quasi-static | NQS |
|---|---|---|---|
| PMOS only, 12 fins at 800 nm, tt band 19 | 0.5 V | 608.1 ps | 579.6 ps |
| PMOS only, 12 fins at 1600 nm, tt band 19 | 0.5 V | lost | 564.1 ps |
| pair 18 + 18 at 1200 nm, ff coarse 16 | 0.5 V | 546.7 ps | 491.3 ps |
| pair 18 + 18 at 1200 nm, ff coarse 16 | 0.6 V | 696.5 ps | 573.9 ps |
| pair 18 + 18 at 1200 nm, ff coarse 0, fine 0 | 0.7 V | 724.7 ps | 554.3 ps |

With the NQS model, 12 PMOS fins at ff, coarse 24, gave 69, 93, 107 and 131 ps of range from 0 to 0.735 V at 400, 600, 800 and 1200 nm, against 145 ps quasi-static at 800 nm, and at 1600 nm the pair lost ground again (477.3 against 491.3 ps at 0.5 V, ff coarse 16). So 1200 nm is about the best length, and the quasi-static figures would have overstated the range by a third. The single-device trials in this section and in Recommended size were made before the pair, with an earlier form of the bench that held one device a rail on one control node. The same elements run at b788fa1 with `--nfins 0` (PMOS alone on vtrkp) or `--pfins 0` (NMOS alone on vtrkn), and two of them, the 12-fin PMOS at 800 nm at tt and the 36-fin PMOS at ff, coarse 16, gave the same delays there to 0.01 ps. The NQS model is the kit's own charge-deficit model switched on. It was not checked against anything else, so the range should be taken with some margin.

## Ripple and settling

The rails' edges couple into vtrkp and vtrkn through the gates. The true and complementary rails' charges cancel only in part, because the pair's capacitance depends on the mid node's level. The ripple runs (`--coarse 16 --ripple 0.5` at ff) drive both nodes from the DAC's level through R, with C from each node to ground, after holding them at the DAC's level through 1 Ω for the first six periods. Without that hold the start-up moved the element's charge enough to shift vtrkp by 70 mV, which then took many time constants to return. Tap 8's offset is against the ideal source at the same level (491.6 ps), and the spread is over six consecutive periods.

| R | C on each node | Ripple on vtrkp, vtrkn | Mean of vtrkp, vtrkn | Tap 8 offset | Tap 8 spread | Stage delays |
|---|---|---|---|---|---|---|
| ideal | | 0, 0 mV | 0.5000, 0.2350 V | 0 | 0.094 ps | 61.27 to 61.60 ps |
| 10 kΩ | 0.2 pF | 13.7, 23.5 mV | 0.5015, 0.2324 V | +2.09 ps | 0.700 ps | 61.44 to 61.86 ps |
| 10 kΩ | 1 pF | 4.5, 7.8 mV | 0.5008, 0.2333 V | +1.26 ps | 0.253 ps | 61.46 to 61.76 ps |
| 100 kΩ | 0.2 pF | 13.6, 23.4 mV | 0.5025, 0.2309 V | +3.14 ps | 0.101 ps | 61.66 to 61.95 ps |
| 100 kΩ | 1 pF | 4.5, 7.8 mV | 0.5010, 0.2330 V | +1.52 ps | 0.087 ps | 61.50 to 61.79 ps |

The ripple is periodic at the input frequency, so it gives no jitter of its own. It shows as a static offset of tap 8, which the loop takes out with the rest of the lock point, and as a small change in the spacing, where the spread of the eight stage delays stays within 0.29 to 0.42 ps against 0.33 ps with the ideal source. The offset comes mostly from the mean of the nodes, which the rectified ripple pulls a few millivolts from the DAC's level and which then settles with the node's time constant. The spread at 10 kΩ and 0.2 pF is that settling, still under way six periods after the release. At ss, coarse 0, fine 68 and vtrkp 0.3 V (`--corner ss_0v665_105c --coarse 0 --ripple 0.3`), near the slow corner's lock point, the ripple is smaller and the rectified shift has the other sign:

| R | C on each node | Ripple on vtrkp, vtrkn | Mean of vtrkp, vtrkn | Tap 8 offset | Tap 8 spread |
|---|---|---|---|---|---|
| ideal | | 0, 0 mV | 0.3000, 0.3650 V | 0 (487.14 ps) | 0.202 ps |
| 10 kΩ | 0.2 pF | 4.2, 6.2 mV | 0.2929, 0.3639 V | −2.35 ps | 0.788 ps |
| 10 kΩ | 1 pF | 1.0, 1.6 mV | 0.2959, 0.3644 V | −1.31 ps | 0.021 ps |
| 100 kΩ | 0.2 pF | 4.1, 6.3 mV | 0.2878, 0.3636 V | −3.96 ps | 0.120 ps |
| 100 kΩ | 1 pF | 0.9, 1.6 mV | 0.2949, 0.3643 V | −1.62 ps | 0.246 ps |

We take 1 pF on each node. It keeps the ripple under 8 mV at ff and 2 mV at ss, and the static offset under 2 ps at both, whichever R the DAC has.

A 20 mV DAC step at ff, coarse 16, vtrkp 0.5 V, through 10 kΩ with 0.2 pF (`--coarse 16 --step 0.5`) settled with a time constant of 5.67 ns, so the element loads vtrkp with 0.367 pF there. Tap 8 moved by 15.0 ps for the step (492.4 to 507.4 ps). The time constants of the other loads follow as R times (C + 0.367 pF): 13.7 ns at 10 kΩ and 1 pF, 57 ns at 100 kΩ and 0.2 pF, and 137 ns at 100 kΩ and 1 pF. The element's load changes with vtrkp, so these hold near the lock point only.

## DAC

The DAC is two 10-bit R-2R ladders with a unit of 100 kΩ (times r_spread). Every bit drives an inverter whose output, the inverted bit, drives the vtrkn ladder, and a second inverter that drives the vtrkp ladder with the bit itself. So vtrkp = code × vdd / 1024 and vtrkn = (1023 − code) × vdd / 1024, and the two are complementary by construction. Each ladder's termination has an inverter of its own, held low, so that every 2R leg carries the same driver resistance. The output resistance is the unit R. `python3 benches/track_dac.py --corner C` runs one operating point per code at the codes on both sides of every carry and at the ends, and a 1 µA probe into vtrkp at code 512.

| Figure | tt | ss | ff |
|---|---|---|---|
| LSB (mV) | 0.684 | 0.649 | 0.718 |
| output resistance (kΩ) | 100.3 | 115.4 | 85.2 |
| largest static power, both ladders (µW) | 4.87 | 4.09 | 6.29 |
| step at the 511 to 512 carry (LSB) | −0.30 | −0.64 | −0.11 |
| largest error of vtrkp + vtrkn against 1023/1024 of vdd (mV) | 0.28 | 0.42 | 0.19 |
| steepest slope at the band or coarse 0 (ps/V) | 946 | 705 | 1318 (ff, coarse 4, 0.7 to 0.735 V) |
| tap 8 step a code at that slope (ps) | 0.65 | 0.46 | 0.95 |

The row that matters is the last one. At 10 bits a code moves tap 8 by less than 1 ps at every corner, and it does so with the DAC's time constant, about 137 ns with 1 pF on each node, while the fine loop corrects a logic cycle at a time. At 9 bits the steepest step at ff would be 1.9 ps, at 8 bits 3.8 ps and at 7 bits 7.6 ps, so 7 bits is not enough. With 2-fin drivers the 511 to 512 carry read −4.2 LSB at tt, because the PMOS and NMOS drivers' on-resistance differed by about 1% of 2R. 8-fin drivers took that to −0.11 to −0.64 LSB, which still steps backwards at the middle carry with no mismatch at all. Larger drivers or a larger unit would shrink it further (not run). Resistor mismatch in a real ladder will be larger than this. A 10-bit ladder needs about 0.05% matching to stay monotonic at its middle carry, so the layout should either trim the upper bits or use a segmented DAC, thermometer-coded in its upper bits. A missing code of a few LSB is no hazard for the loop, since every code step is slow. A code that goes backwards by more than the fine loop's dead zone could hold a limit cycle, so the carry at 512 is the one to check on layout.

The DAC's thermal noise is small. At 137 ns the nodes integrate kT/C over 1.37 pF, about 55 µV rms, which at the steepest 1318 ps/V is 0.07 ps rms of slow wander at tap 8.

## Not run

- The element in the whole IP, the loop with the DAC in the logic's control, and the coarse search with vtrkp at its lock voltage. The logic has no DAC control yet, and the lock voltage differs by corner (about 0.5 V at ff, about 0.3 V at ss at coarse 0).
- The line, jitter, mismatch, glitch and crossings benches with the element. The crossing ff_0v665_105c, where the ff band is 23, is the one that sets the range downward, and only the one sweep at coarse 4 above was made there.
- Mismatch of the element. Its gate area is 1.5 µm² a device, so its own threshold sigma is about 1 mV, but the NMOS and PMOS sides' mismatch moves each rail's duty cycle.
- The doubled wire loads.
- The transistor DAC driving the line. The ripple and settling runs used an ideal DAC source behind R.
- The CPU cost of the element in a whole-IP deck. On the line deck at tt, band 19, vtrkp 0.4 V for ten periods, the bench took 0.318 CPU minutes without the element, 0.341 with it and the NQS model and 0.344 with it quasi-static, about 7% more, against about twice for the unary bank.

The DAC in the IP differs from the one on this page. The element draws a DC current from vtrkp and vtrkn on the whole IP, which a filter resistor of tens of kilohms turned into an offset of several millivolts that moved with the codes, so the ladder now drives each node directly into 2.8 pF, for a slow time constant of 35 to 52 ns across the corners (failure note: Element's DC current through the DAC's filter resistor).
