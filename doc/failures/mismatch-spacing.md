# Tap spacing over mismatch

The specification holds the worst of the eight output spacings (ph1 to ph2 up to ph8 to the next ph1) to 4 ps from T/8 at typical, over the mismatch run. The mismatch bench gives it for 30 seeds of delvtrand on every device of the analog IP, each with the line at the pair of fine codes that spans T for that seed's own detector flip.

## What sets it

The restorer in each buffer switches on its true rail alone. A skew between the two rails of a stage therefore reaches the outputs in full, although the differential crossing averages it away. We book it to the stage, so the bench measures stage delays where the true rails cross vddl/2, and buffer delays from there to each output. On the same 30 seeds the differential crossing gave a stage sigma of 2.43 ps and a buffer sigma of 2.12 ps, and the true rail gives 2.80 ps and 0.57 ps. The buffer figure agrees with the buffer bench (0.61 ps), which drives its buffers from a stage with no offsets.

With a stage sigma of 2.8 ps, a spacing carries about 2.9 ps of sigma, and the worst of 240 spacings lands near 7 ps whatever the buffers and the detector do. The nominal IP adds 1.2 ps of its own, and its stage delays alternate in pairs between 62.1 and 62.7 ps.

## Runs

| # | Design | spacing_error_ps | Stage sigma | Buffer sigma | Detector flip sigma | Worst static phase error | Run |
|---|---|---|---|---|---|---|---|
| 1 | first cut | not reached | 2.33 ps (differential) | 2.45 ps (differential) | 6.8 ps | | 4 seeds, early version of the bench |
| 2 | buffers resized, light rails, detector at 4 fins | 7.17 ps | 2.80 ps | 0.57 ps | 0.88 ps | 2.59 ps | 30 seeds, tt_0v70_25c |

The static phase error over the seeds is met (2.59 ps against the 3 ps row), because the detector's spread fell from 6.8 to 0.88 ps and the buffers' tap-to-output delays are well matched.

## What is left

The spacing row needs the stage near 1 ps. The stage analysis shows that the first inverter's share only falls with the square root of the line's switched capacitance, so this needs several times the line's power, and the second inverter's share needs stronger devices that cut the longest delay at ff. A restorer that switches at the crossing of both rails would take the rail skew out of the outputs and leave the differential figure (2.43 ps). Neither fits in this pass, and the row stays open with the figure above.

## Attempts

1. Four-fold stage (every stage device, bank capacitor and header fin at four times, the bank at 4.4 times), which passes the line bench at every corner, the jitter bench at ss and the loop bench at tt (failure note: Four-fold stage loses the top of the range at ff). A mismatch run on seeds 7001 and 7002 at tt (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 2 --workers 1`, schematic, 8.1 CPU minutes) gives a stage sigma of 1.396 ps, a buffer sigma of 0.656 ps and a worst spacing of 5.142 ps over its 16 spacings (2.768 ps on seed 7001), with a worst static phase error of 1.189 ps. Two seeds say little about the worst of 240, but 5.1 ps on 16 spacings already misses the row.
2. The stage sized by gate area at constant current (stage D in the failure note Stage delay mismatch four times its budget), on a branch with the twelve-stage line and the resized detector. Over the 30 keyed seeds it gave 3.386 ps, with a stage sigma of 0.594 ps, a buffer sigma of 0.404 ps and a nominal spacing error of 1.743 ps (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 3`, schematic). The row is met there. Stage D is not in the blocks, because the buffer bench at tt and the line bench's drift run at ss failed with it, and the blocks at 945302f give 4.455 ps over the same seeds with the four-fold stage.

## Analysis

The worst of 240 spacings came to about 2.5 times the spacing sigma on the 3-fin stage (7.17 ps over 2.9 ps). With the stage sigma halved to about 1.4 ps and the buffers at 0.57 ps, a spacing carries about 1.6 ps of sigma and the worst lands near 4 ps, at the limit. Getting clear of it needs either a stage near 1 ps, which is about twice the four-fold stage's area again and about 2.5 mW in the line, or a restorer that switches at the crossing of both rails.
