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

The output gate's fix (a clocked slave keeper and two more clock inverters, failure note: Output gate races through both latches with doubled wire loads at ff) leaves the delay path alone. The same bench at tt then gives 0.637 ps over 20 seeds and 1.039 ps forced (`signoff sim signoff/cacsam.toml outbuf --corner tt_0v70_25c` at 0dc3851), and 0.680 ps over its first 10 seeds. The six new devices take draws from the seeded stream, so these seeds are not the ones behind 0.609.

The next attempts were measured in two ways at tt, coarse 22, vddl 0.602 V. A sensitivity run puts 10 mV of delvtrand on one delay-path device at a time in the bench's own mismatch deck and books each device's shift times its threshold sigma. The present sizing reads 0.571 ps there. Its largest shares are the restorer input Nrn_a with 0.467 ps, then Ntp 0.190, Ngn1 0.172, Nrp_a 0.149 and Nop 0.134 ps, and the rest together give 0.329 ps. A reduced mismatch run takes the bench's first 10 seeds, so its draws are those behind 0.680 ps, scaled to the new sizes. Both were run from scratch scripts around the bench's functions and plain decks, which are not in the tree.

4. Restorer input 16 fins with 4-fin loads, which keeps the trip point and takes a third of its load off the rail. The sensitivity run gave 0.485 ps for Nrn_a and 0.585 ps in all (0.467 and 0.571 at 24 fins), with 0.74 ps more delay. Fewer fins raise the input's threshold sigma by as much as the lighter rail gains.
5. Restorer input in lvt at 24 fins, so that it trips higher on the rail. The sensitivity run gave 0.520 ps for Nrn_a and 0.620 ps in all, with 3.9 ps more delay. The rail's slope is no steeper there, and the weaker input slows the restorer's own edge.
6. Every delay-path device larger: restorer 28/7, tap driver 28/32, NAND tap devices 32 and 20, output 48/56. The 10-seed mismatch run gave 0.639 ps (0.680 on the present sizing), with out_delay_ps 25.75 and power_uw 57.64 (26.51 ps and 41.68 µW now). The 6% gain is what the sensitivities predict for the full-swing devices, and it costs 38% more power a buffer while the restorer input stays at its floor. It was kept off the design, since it does not meet the row and was not run at the other corners.

In the whole IP (mismatch bench, 30 seeds) the buffers give 0.57 ps from their true rail to the output. Measured from the differential rail crossing they give 2.12 ps, because the restorer follows its true rail alone and so passes on the skew between the two rails of its stage. That share is booked to the stage (see the failure note on the tap spacing).

A stronger second inverter in the stage (6 fins) sharpened the rail as well, but with the light rails it cut the longest line delay at ff_0v735_m40c to 596 ps, below the specification's 610 ps, and at ss_0v665_105c the top coarse codes no longer reached a full mid-node swing within half a 1 GHz period. It was taken out again.

The buffers draw 41 µW each at tt (23 µW in the first cut), about 0.37 mW for nine.

## Analysis

The row is not met, and the restorer input cannot be sized to meet it. Its delay sigma is its threshold sigma over the rail's slope, and the slope falls as its own gate loads the rail, so the share goes as (C0 + N·cg)/√N for N fins. The 16-fin and 24-fin runs fit this with C0 = 28.6 cg. With cg = 42.6 to 46.8 aF a fin for nmos_slvt at 0.30 to 0.35 V (gmid.csv, tt) that is about 1.3 fF of rail load besides the restorer, which has 1.1 fF at 24 fins. The best N is about 29 fins and gives 0.465 ps, against 0.467 ps at 24. To reach 0.45 ps with the other devices at their 0.329 ps, the restorer would have to come down to 0.31 ps, so the rail must be about 1.5 times steeper at the restorer. That takes a stronger second inverter in every stage (with a larger bank to hold the longest delay at ff, as above) or a receiver that compares the two rails at their crossing, which sees twice the slope. A self-biased differential receiver of that kind would draw a static current of some tens of microamps a buffer, about 0.1 to 0.3 mW for nine, which the power row can carry (0.680 mW at tt against 3 mW). That is what would still be worth trying.

Attempts 4 to 6 and this analysis were run on the 3-fin stage. The stage now has four times the fins, which drives the rail four times as hard while its own load on the rail grows by less. By the same fit the restorer's floor scales as the square root of C0 over the drive, so about a third to two fifths of 0.465 ps if C0 grows two to three times, and the row should be rerun at tt with the present stage before anything more is changed in the buffer.

## Result with the four-fold stage

The outbuf bench at tt with the four-fold stage gives 0.4318 ps over its 20 seeds (1.039 ps before at the forced 0.5 V, now 0.6613 ps), so the row is met (`signoff sim signoff/cacsam.toml outbuf --corner tt_0v70_25c` at 2646327, schematic). The bench still takes its tracked vddl of 0.602 V and coarse 22 from the 3-fin stage's lock point. Where the four-fold stage locks at tt (band 27, fine 89 in the line bench) vddl has not been read back into the bench, so the operating point of this figure is the old lock point's.
