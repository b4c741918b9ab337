# Random jitter over the specification at the slow corner

The jitter bench estimates the random jitter that the line and the tap 8 buffer add at tap 8 from 10 kHz to 1 GHz. At ss_0v665_105c it gives 0.66 ps against the specification's 0.6 ps (`python3 benches/jitter.py --corner ss_0v665_105c`, schematic, lock codes coarse 9 and fine 95 from the bench's own band characterisation). The stretch goal of 0.45 ps is missed as well. The same figure came out of `signoff sim signoff/cacsam.toml jitter --corner ss_0v665_105c` (0.6599 ps). At tt_0v70_25c the bench gives 0.458 ps (`python3 benches/jitter.py --corner tt_0v70_25c`, coarse 22, fine 83), with 0.42 ps from the stages.

| Source | Architecture budget (ps) | Estimate at ss (ps) |
|---|---|---|
| stages 1 to 8 | 0.30 | 0.63 |
| stage 0 | 0.10 | 0.18 |
| vddl noise | 0.20 | 0.06 |
| output buffer | 0.10 | 0.10 |
| total, root sum of squares | 0.39 | 0.66 |

The white noise of the stage devices is nearly all of it. A DLL passes each edge through the line once, so the flicker noise of a stage acts only during the 30 to 80 ps of each edge, and the same run's white part alone gives 0.62 of the stages' 0.63 ps. The vddl noise is small: .noise of the header with the line's mean current gives about 2.8 nV/√Hz at vddl up to the decoupling's corner near 500 MHz, and the line moves by 0.99 ps/mV of vddl.

Inside a stage, the two nodes of the complementary rail carry most of the variance. Per stage, the mid node mn and the output outn give about 36% and 42% of the white variance, and mp and outp the rest. Their edges are slow, because the mid nodes carry the coarse bank (coarse 9 puts about 4.6 fF on each at ss) and vddl sits at 0.592 V at the lock codes, so each node's noise voltage, which is about sqrt(γkT/C), turns into a large timing error. At fixed stage delay t_d the white jitter of the eight stages scales as sqrt(γ kT t_d / (C V²)), where C is the switched capacitance of a node and V the swing.

The bench measures the excess noise factor γ of a bare 3-fin slvt device at the stage's bias as 2.46 at 20 nm and 2.08 at 40 nm. Stage 0's earliest sensitive kick sits at the start of its window, which opens after the input's 15 ps ramp, so its 0.18 ps may read low.

## What each lever would give

These are estimates by the scaling above, from the ss run's source figures, and none of them has been simulated. The line's netlists are shared by every bench, so they are left for the line's owner.

| Lever | Stages 1 to 8 (ps) | Total (ps) | Cost |
|---|---|---|---|
| as built | 0.63 | 0.66 | |
| less starving: lock near fine 0, vddl about 0.625 V instead of 0.592 V, with the delay taken by more bank capacitance, taken as 10% off the stages | 0.56 | 0.60 | the fine range at the lock codes shrinks, and the carry has to work harder |
| twice the minimum length in the four inverters, at the same drive | 0.58 | 0.61 | twice the gate area and a slower device, so the width and the bank grow too |
| twice the fins in every stage device, with twice the bank | 0.44 | 0.47 | line power about doubles (0.29 to about 0.59 mW at tt) |
| three times the fins, with three times the bank | 0.36 | 0.39 | line power about three times |

Less starving or the longer devices alone reach the limit with no margin. Twice the fins is the smallest change that meets 0.6 ps with room to spare by this estimate, and it also lowers the stage's delay sigma from mismatch by 1.4, which the stage_delay_sigma row needs as well. The buffer then sits at its budget of 0.10 ps. Meeting the 0.45 ps stretch goal would take about three times the fins, or twice the fins at twice the length (about 0.43 ps).

## Attempts

The estimate itself took five runs to measure, recorded in Kick shifts buried in numerical scatter. The design changes tried against this row are these.

1. Four-fold stage: every stage device, bank capacitor and header fin and the vddl decoupling at four times, with the bank at 4.4 times and trimmed so that the range still reaches 610 ps at ff (failure note: Four-fold stage loses the top of the range at ff). The bench needed two changes for it. Its band probe found no code past 500 ps at ss, because the lock band moved from coarse 9 to 14 and codes from 29 up lose a 2 GHz edge, so the probe now has codes 0, 10, 20, 30, 45 and 60. The mid node of the complementary rail then took 113 ps from 10 to 90% and ended outside the stage's window, which now runs a quarter period past the tap crossing. Last, kicks of 0.04 fC on the four-fold nodes read 93% off linear against the bench's 30%, because they moved each node a quarter as far and sank into the numerical scatter, so the stage kicks went to 0.16 fC. The bench then gives 0.392 ps at ss_0v665_105c (`python3 benches/jitter.py --corner ss_0v665_105c`, schematic, lock codes coarse 14 and fine 90), with 0.365 ps from stages 1 to 8, 0.111 ps from stage 0, 0.028 ps from vddl and 0.087 ps from the buffer. This meets the specification's 0.6 ps and the 0.45 ps stretch goal. The stages gain less than the factor of 2 that area alone would give (0.63 to 0.32 ps), because the lock point moved to more bank per unit of drive and the mid-node edges got slower. The line and header draw 1.271 mW at tt at the lock codes (line bench), and the loop bench gives 1.642 mW for the analog IP at tt.
