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

## Second attempt, not adopted

A copy of the IP with the same devices at 8 fins (the precharge PMOS at 4, and the tap 1 to 7 dummies at 15 n fins) ran through the mismatch bench on the first 10 seeds at tt_0v70_25c. Its flip sigma was 0.46 ps, against 0.74 ps for the 4-fin detector on the same 10 seeds, and its worst static phase error 1.60 ps. The factor of 1.6 is what twice the gate area gives. Reaching 0.35 ps over 30 seeds would take about 16 to 20 fins on the timing path, with ref and fb then loading each tap net with some 20 n fins. The 8-fin detector was not taken into the blocks, because its corner runs of the detector and sampler benches and a whole 30-seed run did not fit in this pass.
