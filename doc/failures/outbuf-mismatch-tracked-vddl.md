# Buffer delay mismatch at the low end of the tracked range

The buffer's delay sigma row (0.45 ps at typical) is now taken where the loop can actually run it: at the lock band with fine code 127, the lowest vddl of the tracked range (0.602 V at tt_0v70_25c, coarse 22, from the line bench on the present line). The first cut's condition, vddl forced to 0.5 V at coarse 32, is printed beside it as delay_sigma_forced_0v5_ps.

The old bench also hung its five offset copies and the nominal buffer on one driving stage, so the rail it measured was six restorers slow. The copies now hang on replicas of the rails, and only the nominal buffer loads the stage, as one buffer does in the line.

## What sets the sigma

A linear sensitivity run (10 mV of delvtrand on one device at a time, at vddl 0.600 V, coarse 23 on the line before this pass, rails loaded as in the line) split the first-cut buffer's 1.45 ps like this:

| Device | First cut | Share | Attempt 3 | Share |
|---|---|---|---|---|
| Nrn_a, restorer input | 8 fins slvt | 0.69 ps | 24 fins | 0.40 ps |
| Ntp, tap driver PMOS | 4 fins lvt | 0.71 ps | 16 fins | 0.18 ps |
| Ngn1, NAND tap input | 3 fins lvt | 0.87 ps | 16 fins | 0.16 ps |
| Nop, output PMOS | 8 fins lvt | 0.55 ps | 28 fins | 0.13 ps |
| Nrp_a, restorer load | 2 fins lvt | 0.23 ps | 6 fins | 0.13 ps |
| sum of squares | | 1.45 ps | | 0.50 ps |

Every full-swing device gains twice when it grows against a fixed load: its threshold sigma falls and its edge gets faster. The restorer input does not. Its offset is divided by the slope of a rail that the line's 3-fin inverter drives, and every fin added to it slows that rail. At 16 fins and at 24 fins it gave the same 0.40 ps.

## Attempts

| # | Change | delay_sigma_ps (tt, lowest tracked vddl) | Forced 0.5 V | Run |
|---|---|---|---|---|
| 0 | first cut | 1.45 (sensitivity) | 2.74 | outbuf bench, 20 seeds, old deck |
| 1 | buffer devices about doubled, rails with local wire only (restorers beside their stages) | 0.56 (sensitivity) | | sensitivity run |
| 2 | as 1, with the restorer loads at 8 fins to raise the trip point | 0.65 (sensitivity) | | sensitivity run |
| 3 | restorer 24/6, tap driver 14/16, NAND 16 and 10, output 24/28, rails with local wire | 0.609 | 0.94 | outbuf bench, 20 seeds, tt, coarse 22 at 0.602 V |

In the whole IP (mismatch bench, 30 seeds) the buffers give 0.57 ps from their true rail to the output. Measured from the differential rail crossing they give 2.12 ps, because the restorer follows its true rail alone and so passes on the skew between the two rails of its stage. That share is booked to the stage (see the failure note on the tap spacing).

A stronger second inverter in the stage (6 fins) sharpened the rail as well, but with the light rails it cut the longest line delay at ff_0v735_m40c to 596 ps, below the specification's 610 ps, and at ss_0v665_105c the top coarse codes no longer reached a full mid-node swing within half a 1 GHz period. It was taken out again.

The buffers draw 41 µW each at tt (23 µW in the first cut), about 0.37 mW for nine.

## What is left

The row is not met. What remains is the restorer, which switches at one input device's threshold on a rail of about 15 mV/ps. A receiver that compares the two rails at their crossing would see twice that slope, and a pair offset of the same area, but a DCVSL pair has no tail current to steer and so never compares the two inputs. A self-biased differential receiver would, at a static current of some tens of microamps a buffer. Faster rails need a stronger second inverter in every stage, and with it a larger bank to keep the longest delay at ff.
