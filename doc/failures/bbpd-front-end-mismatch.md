# Detector offset spread with 1-fin front-end devices

The detector's nominal offset is near zero at every corner (0.008 to 0.009 ps in the detector bench), but each of its 1-fin devices carries 32 mV of threshold sigma. In the first run of the mismatch bench on the first-cut detector (seeds 7001, 7002, 7004 and 7005 at tt_0v70_25c, schematic) the flip point at the tap nets came out at -3.7, -0.1, -14.1 and +0.6 ps, a sigma of 6.8 ps against the 0.35 ps that the architecture budgets for it.

The flip is decided by a race between the two paths from the tap nets into the mutex: the input NMOS and its stack device (nc, nx), which pull the edge node down against a weak keeper, the inverter that drives the mutex (pq, nq), and the mutex's own NAND pair. Every one of these devices shifts the race by its threshold offset over the slope that it sees.

## Fix

The timing path and the mutex went to 4 fins (nc, nx, pq and nq in both flops, and all eight mutex devices), and the precharge PMOS of each edge node to 2 fins so that the reset still restores it in time. The reset side, the catchers and the retimer were left at their sizes. The tap load dummies on taps 1 to 7 follow the detector's new input (11 n fins each in place of 8), and tap 8 needed no change, because the detector's fb input grew by the same fins as its ref input.

| Run | Figure |
|---|---|
| detector bench, tt | 0 wrong decisions, offset 0.009 ps, retimer margin 106 ps |
| detector bench, ss | 0 wrong decisions, offset 0.008 ps, retimer margin 74 ps |
| detector bench, ff | 0 wrong decisions, offset 0.009 ps, retimer margin 81 ps |
| sampler bench, tt | 0 pattern errors, rising offset -0.53 ps |
| mismatch bench, 30 seeds, tt | flip sigma 0.88 ps, worst static phase error 2.59 ps |

The flip sigma fell from 6.8 to 0.88 ps. That is more than the factor of two that four times the gate area gives by itself, but the first cut's figure rests on four seeds and is dominated by one flip at -14.1 ps. The static phase error over the seeds now meets its 3 ps row, and the 0.35 ps budget is not met.

## Where the spread comes from

A sensitivity run on the detector alone (one device at a time at +1 sigma of delvtrand, tt_0v70_25c, single wires, ref and fb from two output-buffer copies as in the detector bench, 0.25 ps steps) gave the shift of each path from its input pin to the mutex input (up_q, dn_q). The ref and fb paths gave the same figures.

| Device | Fins | Threshold sigma | Shift, blocks | Shift, attempt 3 |
|---|---|---|---|---|
| nc, input NMOS | 4 | 16.0 mV | 0.347 ps | 0.313 ps |
| pq, PMOS that drives the mutex | 4 (8 in attempt 3) | 16.0 mV (11.3) | 0.350 ps | 0.173 ps |
| pk, keeper PMOS (rvt, 40 nm) | 1 | 22.6 mV | 0.123 ps | 0.069 ps |
| nq | 4 (2) | 16.0 mV | 0.050 ps | not run |
| nx, stack NMOS | 4 (8) | 16.0 mV | 0.045 ps | not run |
| every other device of the path | | | below 0.01 ps | not run |
| one path, sum of squares | | | 0.51 ps | 0.37 ps |
| both paths | | | 0.72 ps | 0.53 ps |

The attempt 3 column was run on the ref path alone at 0.5 ps steps, and its sums take nq and nx at their old shares.

The mutex and the rest of the detector were not run one device at a time. The two paths alone give 0.72 ps against 0.74 ps measured on seeds 7001 to 7010 and 0.88 ps on all 30, so the mutex's share lies somewhere between 0.2 and 0.5 ps.

The input NMOS is the one device that can't be scaled inside the detector. Its threshold offset turns into time over the slope of the tap net, about 46 mV/ps at tt (16 mV gives 0.347 ps), and its gate is part of the tap net's load, which the tap dummies on taps 1 to 7 copy in the analog top level. With 4 fins the two input devices alone give 0.44 to 0.49 ps, more than the 0.35 ps budget.

## Attempts

1. The timing path and the mutex went from 1 to 4 fins (the fix above, in the blocks). Mismatch bench, 30 seeds at tt_0v70_25c, in the clean-clone sign-off run at c676ab9: flip sigma 0.88 ps (0.74 ps on seeds 7001 to 7010) and the worst static phase error 2.59 ps. With doubled wires (the mismatch rerun of the doubled-wire report) the flip sigma was 1.02 ps (0.86 ps on seeds 7001 to 7010), and the worst static phase error 3.10 ps at seed 7006, whose flip alone was −2.68 ps. It falls short because the 4-fin input devices give about 0.49 ps by themselves.
2. A copy of the IP with the same devices at 8 fins, the precharge PMOS at 4 and the tap 1 to 7 dummies at 15 n fins, through the mismatch bench on seeds 7001 to 7010 at tt_0v70_25c: flip sigma 0.46 ps against 0.74 ps for attempt 1 on the same seeds, and worst static phase error 1.60 ps. The factor of 1.6 is what twice the gate area gives. It falls short of 0.35 ps, and it needs the tap dummies in the analog top level to follow the detector's input, so its corner runs were not made and it was not taken into the blocks.
3. The devices behind the input were resized and the input left at 4 fins, so no tap net's load changes: nx from 4 to 8 fins, which speeds the fall of up_y, pq from 4 to 8 fins and nq from 4 to 2, so that the node up_y carries about as much gate as before while pq's offset falls by the square root of two. Mismatch bench (`python3 benches/mismatch.py --seeds 10 --workers 1`, seeds 7001 to 7010, tt_0v70_25c) with its corner header at wire_scale 2: flip sigma 0.727 ps against 0.861 ps for attempt 1 on the same seeds, and worst static phase error 2.14 ps (seed 7006, flip −1.73 ps) against 3.10 ps. The same run with single wires gave a flip sigma of 0.641 ps against 0.738 ps, and a worst static phase error of 2.03 ps against 2.59 ps, again at seed 7006. It falls short because the input devices are left as they are. The sensitivity table above gives pq's share as 0.173 ps (from 0.350) and the keeper's as 0.069 ps, and the two paths together fall from 0.72 to 0.53 ps. Its runs used the blocks of commit bc28bda with the resized detector. The detector, loop, model and glitch benches were not rerun with it, so it is not in the blocks.

## Analysis

The row needs about 0.30 ps to be met with some certainty over 30 seeds, since the sample sigma of 30 seeds scatters by about 13%. The servo also resolves each seed's flip only to a bracket of up to 0.6 ps, whose midpoint can be 0.3 ps off, and that adds about 0.1 to 0.15 ps in quadrature to every figure above.

The input pair alone gives 0.44 to 0.49 ps with 4 fins, so no change inside the detector can meet the row while its input stays at 4 fins. At 16 fins (8 mV) the pair would give 0.22 to 0.25 ps at today's slope. The 12 extra fins load each tap net with about 0.63 fF more (53 aF a fin at tt, gmid.csv), 12% of its roughly 5 fF, so the slope falls by about as much and the pair gives 0.25 to 0.28 ps. That leaves about 0.2 ps for the rest of both paths and the mutex, which needs nx and pq at 16 fins or more and the mutex at 8 or more. Such a detector loads every tap net alike only if the tap 1 to 7 dummies in the analog top level grow by 12 n fins, and it must then pass the detector bench (decisions at 0.1 ps, retimer margin) at every corner and the whole mismatch run again. That is the change still worth trying. Sharper tap edges from a stronger tap driver in the output buffer would help every device on the tap nets in the same way.

For the static phase error with doubled wires, attempt 3 brings the worst of seeds 7001 to 7010 from 3.10 to 2.14 ps. The other 20 seeds were not run with it, but seed 7006 was the worst of all 30 with the detector in the blocks, so attempt 3 is the change to take into the blocks once the detector, loop, model and glitch benches have been rerun with it at every corner.

The input at 32 fins, with the tap dummies following it, was tried with the rest of the timing path and the mutex on a branch, and is not in the blocks (failure note: Detector offset sigma with 4-fin timing devices).
