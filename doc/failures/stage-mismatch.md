# Stage delay mismatch four times its budget

The architecture budgets 0.7 ps of delay sigma for one stage at typical. The first run of the mismatch bench on the first-pass line (seeds 7001, 7002, 7004 and 7005 at tt_0v70_25c, coarse 23, fine 64, schematic) gave 2.33 ps between differential rail crossings. The 30-seed run after this pass gives 2.80 ps between true-rail crossings, which is what the restorers see (2.43 ps between differential crossings on the same seeds).

A linear sensitivity run (10 mV of delvtrand on one device at a time, one stage driven by a replica of a real rail at vddl 0.649 V and coarse 23) found the same 2.21 ps and put it in four devices:

| Device | Role | Share of the delay sigma |
|---|---|---|
| Nan, Nbp | first inverter, pulling the mid node and its bank | 0.94 and 1.14 ps |
| Ncp, Ndn | second inverter, switching on the slow mid-node edge | 0.97 and 1.22 ps |
| Ncn, Ndp, keepers | | 0.1 to 0.34 ps each |
| bank switches | | under 0.01 ps each |

Both terms scale as the inverse square root of gate area. The first inverter's share is its current error times the time it takes to charge the bank, and at a fixed stage delay a wider inverter needs a proportionally larger bank. Its share therefore falls only with the square root of the line's switched capacitance, that is of its power. The second inverter's share falls with its own size alone, because the bank dominates the mid node.

## Attempts

1. The second inverters went from 3 to 6 fins, which cuts their share by 1.4 and sharpens the rail that the restorers see. Together with the lighter rails it brought the longest delay at ff_0v735_m40c down to 596 ps (line bench), below the specification's 610 ps, and at ss_0v665_105c the top coarse codes lost their full mid-node swing within half a 1 GHz period, so the line bench failed there. The second inverters went back to 3 fins.
2. Every stage device, bank capacitor and header fin at four times, the decoupling too. This scales both inverters' shares together by a half at the same delay per code. The line bench gave 591.7 ps at the top code at ff_0v735_m40c (`python3 benches/line.py --corner ff_0v735_m40c`), below the specification's 610 ps, because the wire loads did not scale (failure note: Four-fold stage loses the top of the range at ff). No mismatch run was made on it.
3. The same stage with a 4.4-fold bank trimmed to binary weights. The line bench passes at every corner (143.5 to 1001 ps at tt, 194.3 to 1535 ps at ss, 109.8 to 643.1 ps at ff). The jitter bench gives 0.392 ps at ss and the loop bench locks at tt with 1.642 mW. A mismatch run on seeds 7001 and 7002 at tt (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 2 --workers 1`) gives a stage sigma of 1.396 ps, the half that area alone predicts, against 0.7 ps.

## Analysis

Getting to 0.7 ps from 2.2 ps by area alone needs ten times the gate area in the first inverters, and with it ten times the bank and the line's power. The four-fold stage already draws 1.271 mW in the line and header at tt (line bench), against 0.29 mW for the 3-fin stage. Halving the sigma once more from about 1.4 ps needs four times that area again, about 5 mW for the line alone, which is over the specification's 3 mW for the whole IP. Splitting each stage into four inverters of half the delay would save a factor of 1.4 at the same switched capacitance, which still leaves the line near 2.5 mW. That reckoning held every gate at 20 nm, so area could only come with current, and it was wrong about the first inverter, as the next section shows.

## Gate area at constant current

At a fixed stage delay the first inverter's share is its relative current error, gm/ID times its threshold offset, times the mid-node edge, and the second inverter's share is its offset over the mid-node slope. Neither depends on the current. A longer gate therefore buys area for both, and the first inverter can even lose current, which shrinks the bank and the line's power with it. What limits this is the minimum delay at ss. The second inverter's gates and the first inverter's drains stay on the mid node at code 0, and a weaker first inverter charges them more slowly. The gm/ID table has rows at 60, 80 and 100 nm for this.

We split the sigma with the stage sensitivity bench (`python3 benches/stage_sensitivity.py`, schematic). It holds one stage between a shaping stage and two load stages, with restorers on its rails and vddl fixed at the line's lock point, and moves one device at a time by 10 mV of delvtrand each way. Its linear sum on the 12-fin stage (1.372 ps) is close to the mismatch bench's 1.451 ps over 30 seeds.

| Device | 12-fin stage at 20 nm (coarse 27, vddl 0.63 V) | Long-gate stage D (coarse 20, vddl 0.647 V) | Stage D with the 12-fin first-inverter PMOS, twelve-stage line (coarse 19, vddl 0.636 V) |
|---|---|---|---|
| Nan, first inverter NMOS | 0.914 ps | 0.364 ps | 0.395 ps |
| Ncp, second inverter PMOS | 0.837 ps | 0.245 ps | 0.264 ps |
| Ncn, second inverter NMOS | 0.372 ps | 0.131 ps | 0.116 ps |
| Ndn, second inverter NMOS, complement | 0.290 ps | 0.072 ps | 0.046 ps |
| Nbp, first inverter PMOS, complement | 0.257 ps | 0.152 ps | 0.098 ps |
| Nkpn, keeper | 0.214 ps | 0.042 ps | 0.075 ps |
| Ndp, Nap, other keepers | 0.087 ps and less | 0.021 ps and less | 0.020 ps and less |
| bank switches | 0.005 ps and less | 0.006 ps and less | 0.007 ps and less |
| linear sum | 1.372 ps | 0.491 ps | 0.508 ps |
| stage delay | 62.06 ps | 63.92 ps | 61.56 ps |

The runs were `python3 benches/stage_sensitivity.py --coarse 27 --vddl 0.63` on the 12-fin stage (the lock band of the line bench at tt, where the line deck settles vddl at 0.632 V) and `python3 benches/stage_sensitivity.py --coarse 20 --vddl 0.647` on the long-gate stage (its lock band at tt). The third column is `python3 benches/stage_sensitivity.py --coarse 19 --vddl 0.636` at 15f4a86, at the lock band of the line bench at tt on that stage and about the vddl of its lock code (fine 73).

### Attempts

Each candidate was first checked on the line deck at steady codes (the line bench's own sweep at 2 GHz, codes held three periods, schematic): code 0 at ss for the minimum delay, a few codes near the lock at tt for the power. Every candidate used 60 nm second inverters (40 PMOS fins, 32 NMOS fins) and lvt keepers of 6 fins at 80 nm, with the bank and its switches scaled by about the first inverters' drop in current.

| Candidate | First inverter NMOS, PMOS | Bank | Code 0 at ss | At tt, fine 89 | Linear sum at tt |
|---|---|---|---|---|---|
| A | 12 fins at 80 nm, 15 fins at 80 nm | 0.59 | 396.7 ps | 491.0 ps and 0.938 mW at coarse 15 | not run |
| B | 12 fins at 60 nm, 14 fins at 60 nm | 0.68 | 352.7 ps | 472.2 ps and 0.998 mW at coarse 16 | 0.639 ps (coarse 17, 0.65 V), Nan 0.562 ps |
| C | 16 fins at 100 nm, 14 fins at 60 nm | 0.68 | 376.9 ps | 521.8 ps and 1.079 mW at coarse 18 | stopped early for D |
| D | 16 fins at 100 nm, 14 fins at 40 nm | 0.72 | 336.0 ps | 475.9 ps and 1.058 mW at coarse 18 | 0.503 ps (coarse 20, 0.642 V) |

A missed the 380 ps target at code 0. B met it but left Nan at 0.56 ps. C gave Nan more area at the same current and came within 3 ps of the target, probably because its larger gates slow the output edge that drives them. D moved the first PMOS to 40 nm, where it matches the NMOS current, since its share is small (Nap 0.02 ps, Nbp 0.15 ps), and that bought back 41 ps at code 0. On B the top code at ff gave 695.4 ps at 2 GHz.

### Header

Stage D draws less current at the lock codes (1.110 against 1.271 mW in the line and header at tt), so the header's drop, and with it the fine range, fell too. With the header at 64 nm the line bench at ss gave 2.85 coarse steps of fine range against the 3 that the line needs (delay at code 0 336.4 ps, largest coarse step 24.72 ps, lock codes 7 and 87, 0.657 mW). Every header gate went to 76 nm, which passes 0.88 of the current at 50 mV (own DC run), and keeps every fin count.

### Result on a branch

Stage D and its header were built and measured on a branch of the blocks, which also held the band sweeps' four-period start. The line bench (`python3 benches/line.py --corner CORNER`, schematic, single wires) on stage D and its header:

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| delay at code 0 | 247.2 ps | 338.2 ps | 189.5 ps |
| delay at the top code | 1084 ps (at 1 GHz) | 1741 ps (at 0.5 GHz) | 676.5 ps |
| largest coarse step | 13.77 ps | 24.61 ps | 8.862 ps |
| 2 GHz lock band and fine code | 20, 67 | 7, 73 | 45, 51 |
| fine range at the band | 4.714 coarse steps | 3.260 coarse steps | 6.064 coarse steps |
| largest fine step over the tracked range | 0.611 ps | 1.591 ps | 0.277 ps |
| line and header power at the lock codes | 1.117 mW | 0.657 mW | 1.997 mW |

The fine step at ss misses the 1.0 ps target. Two coarse steps of fine delay reach high into the fine range there, where each header unit moves vddl most, and smaller units near the top code need a header whose segments are not all equal.

The mismatch bench over 10 keyed seeds and the named case (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 10 --workers 2`, schematic):

| Figure | Stage D, header at 64 nm | Stage D, header at 76 nm |
|---|---|---|
| stage_delay_sigma_ps (0.7 ps) | 0.580 ps | 0.580 ps |
| spacing_error_ps (4 ps) | 4.048 ps (seed 7008) | 3.739 ps (seed 7008) |
| outbuf_delay_sigma_ps | 0.383 ps | 0.383 ps |
| nominal spacing error | 2.695 ps | 2.545 ps |
| worst static phase error | 1.695 ps | 1.595 ps |
| named case (seed 7029 as first drawn), worst spacing | 6.199 ps | 6.636 ps, detector flip −4.07 ps |

The stage sigma meets its 0.7 ps over these 10 seeds, about 0.4 of the 12-fin stage's 1.451 ps over 30 (older draws). Ten seeds give 80 spacings against the 240 of the row's 30 seeds, and the named case shows what the detector's tail does to the spacing. The first run with the 76 nm header failed when the named case stalled its step behind two time reversals of the servo. The bench now finds the stall in the run's log and runs such a case again with half the step.

At ss the long gates also made the line settle more slowly from the deck's initial state. The first line bench runs at ss lost coarse 7 at fine 0 in the first window of the band sweep, and then coarse 7, fine 87 in the first window of the drift run. In both, stage 8's mid node swung short of 90 % of vddl in that window and fully from the sixth period on, so every sweep at the band now opens with four periods instead of two.

The jitter bench at ss (`python3 benches/jitter.py --corner ss_0v665_105c`, estimate) gives 0.309 ps of random jitter at coarse 7, fine 73 with the 76 nm header, and 0.307 ps at coarse 7, fine 88 with the 64 nm one, against 0.6 ps (0.392 ps on the 12-fin stage).

The output buffer bench at tt, with the stage at the new tracked point (`python3 benches/outbuf.py --corner tt_0v70_25c --coarse 20 --vddl 0.598`, schematic, 20 seeds), gives a buffer delay sigma of 0.470 ps against the 0.45 ps row, which the 12-fin stage met with 0.432 ps at coarse 22 and 0.602 V. Its other figures hold: duty 52.02 %, shortest pulse 48 %, no runts and no gate errors. In the whole IP at the lock codes the mismatch bench gives 0.383 ps for the buffers. The restorer's share is its offset over the slope of the true rail, so the stage's output edge at the lowest vddl of the tracked range is what has to get faster.

One attempt was made at that, with the same commands on a copy of the tree. With the second inverters' PMOS at 48 fins (40 before) the buffer bench at tt gave 0.462 ps at the same tracked point, still over the row. The line bench at ss stayed inside its targets with it (347.3 ps at code 0, largest coarse step 22.14 ps, 3.22 coarse steps of fine range), but at tt its coarse sweep read one step of −21.4 ps and one of 44.9 ps, which was not looked into. The PMOS stayed at 40 fins, and the buffer row at tt is open with stage D.

### Rail skew at the start of the line

The nominal IP's own spacing error was 1.2 ps on the 3-fin stage (failure note: Tap spacing over mismatch) and is 2.695 ps on stage D, although the differential stage delays in the line deck stay within 61.8 to 63.0 ps (tt, coarse 20, fine 79). The mismatch bench follows the true rails, and on those stage 1 takes 65.6 ps, stage 2 64.2 ps and the rest 62.0 to 63.3 ps, while the complementary rails take 60.9 to 62.3 ps (line deck with every rail written out, tt, coarse 20, fine 79). The true rail rises through the 100 nm NMOS of the first inverter, and the complementary rail falls through the faster 40 nm PMOS. Inside the line the two rails settle to a fixed skew, but stage 0 starts from the input pins' own skew, and the line takes three stages to reach it. Input drivers of three times the fins left the profile as it was (65.5, 64.2, 62.9 ps in the first three stages).

Two variants were tried on the same deck. With the second inverter's NMOS at 26 fins, which brings its trip point to the middle, stage 1 came to 64.8 ps and the spread over the eight stages to 2.0 ps (3.6 ps before). With the first inverter's PMOS at 12 fins the true and complementary rails tracked, and the eight true-rail stage delays fell within 66.2 to 67.3 ps. That line is 6 % slower, and with the bank trimmed to 0.667 to keep the coarse step at ss, the line bench at ss lost the codes 60 to 63 at 1 GHz, because the weaker PMOS no longer brings the mid node to the rail within half a period. Neither variant was kept. A PMOS between 12 and 14 fins, with the bank trimmed on measured steps, is the next thing to try.

### What is left

Stage D meets its own sigma, the line's delay range, coarse step, fine range and power at every corner. Three things stay open with it: the buffer delay sigma at tt (0.470 ps against 0.45 ps), the fine step over the tracked range at ss (1.59 ps against 1.0 ps), and the nominal spacing error of 2.5 ps from the rail skew at the start of the line, which eats most of the spacing row's margin. The loop, glitch, model and crossings benches were not run on stage D.

### Stage D with the twelve-stage line and the resized detector

Stage D was merged on a branch with the twelve-stage line (failure note: Nominal tap spacing set by vddl ripple) and the detector's larger timing path (failure note: Detector offset sigma with 4-fin timing devices), with the dummy stage's next-stage loads resized to D's first inverters. The mismatch bench over the 30 keyed seeds (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 3`, schematic) then gave:

| Figure | Limit | Stage D, twelve stages, new detector |
|---|---|---|
| spacing_error_ps | 4 ps | 3.386 ps |
| stage_delay_sigma_ps | 0.7 ps | 0.594 ps |
| detector_offset_sigma_ps | 0.35 ps | 0.247 ps |
| static_phase_error_worst_ps | 3 ps | 1.042 ps |
| outbuf_delay_sigma_ps (in the IP, at lock) | 0.45 ps | 0.404 ps |
| nominal_spacing_error_ps | 0.3 ps | 1.743 ps |
| first_draws_7029, worst spacing and static phase error | | 2.683 ps and −1.611 ps |

Every matching row of the specification is met there, and the entry stages take the rail skew of stage D's line from 2.5 to 1.7 ps, but not to 0.3 ps. Two benches failed on the same branch:
- The line bench at ss (`python3 benches/line.py --corner ss_0v665_105c`) failed in its drift run at the lock band (coarse 6, fine 92): stage 8's mid node had not reached its full swing in the first window, four periods after the start, and the two later windows read 523.6 and 481.5 ps. The line settles more slowly with twelve long-gate stages, so the band sweeps need a later first window.
- The buffer bench at tt gave a delay sigma of 0.470 ps against 0.45 ps at D's tracked point (coarse 20, vddl 0.598 V). The larger first-inverter gates of the next stage slow the rail at the restorer's input. A 48-fin second-inverter PMOS gave 0.462 ps. In the whole IP at lock the buffers read 0.404 ps.

The line bench at ff passed there (189.2 to 702.3 ps, largest coarse step 8.629 ps, line and header 2.306 mW at the lock codes). The loop, glitch, model, jitter and crossings benches were not run on that branch. The blocks therefore keep the four-fold stage, and stage D goes in once the band sweeps' start and the buffer's input are mended and those benches have run on it. The twelve-stage line and the larger detector are not in the blocks either (their failure notes say why), so stage D must also be run without them. The restorer's input device is the lever for the buffer, because the rail now carries about 6 fF of next-stage gate and the restorer's own gate is a small part of its load. On the same branch, with the restorer's input devices at 48 fins and its lvt loads at 12 (a quarter of the inputs, as before), the buffer bench at tt (`python3 benches/outbuf.py --corner tt_0v70_25c`, D's tracked point, schematic, 20 seeds) gave a delay sigma of 0.410 ps against 0.45 ps, a duty cycle of 51.72%, a shortest pulse of 48.29%, no runt and no gate error, at 49.26 µW a buffer against 39.97 µW (about 0.084 mW more for nine buffers). The untapped rails' restorer dummies in the line must follow the input's fins, and the buffer bench at ss and ff, the line bench at every corner and the whole-IP benches have not been run with it.

With the restorer's input at 48 fins (and the untapped rails' restorer dummies with it) and the band sweeps opening after six periods instead of four, the line bench at ss on the same branch (`python3 benches/line.py --corner ss_0v665_105c`, schematic) got through its drift run and gave 342.4 ps at code 0 and 1847 ps at the top code (0.5 GHz input), but a largest coarse step of 27.39 ps against 25 ps, with 3.87 coarse steps of fine range and 0.776 mW in the line and header. The heavier rails slow the stage at ss, so the bank must be trimmed down again, which in turn costs range at ff (702.3 ps there before this change).

### Stage D on the ten-stage line with the 48-fin restorer

On a second branch, stage D, its 76 nm header, the restorer's 48-fin inputs with 12-fin loads and the six-period start of the band sweeps went into the ten-stage line together. None of it is in the blocks yet (see the end of this section). The ten-stage line has no rail without a restorer except the dummy's outputs, so no dummy loads had to follow the restorer. Each line bench run below is `python3 benches/line.py --corner CORNER --out build/line_CORNER` (schematic, single wires), in the trials through a copy of the bench that also prints each sweep's codes and the mean vddl of each window.

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| delay at code 0 | 255.5 ps | 349.9 ps | 195.9 ps |
| delay at the top code | 1104 ps (at 1 GHz) | 1770 ps (at 0.5 GHz) | 691.1 ps |
| largest coarse step | 14.17 ps | 25.12 ps | 8.93 ps |
| 2 GHz lock band and fine code | 19, 68 | 6, 87 | 43, 66 |
| fine range at the band | 4.743 coarse steps | 3.116 coarse steps | 5.99 coarse steps |
| largest fine step over the tracked range | 0.5585 ps | 1.553 ps | 0.3214 ps |
| line and header power at the lock codes | 1.112 mW | 0.641 mW | 1.95 mW |

The coarse step at ss missed its 25 ps. Away from the carries the steps there are 13 to 22 ps, and the largest ones follow a carry into bit 4 or bit 5 at 1 GHz: 11.15 ps from code 47 to 48 and then 25.12 ps to code 49, 16.20 ps from 31 to 32 and then 25.02 ps to 33. The pair around each carry adds up to about two ordinary steps, so the bit weights are about right and the code just after the carry reads short in its window. Why it reads short was not looked into.

The whole bank (capacitors, and switch fins rounded to follow them) came down by 0.95, to 0.684 of the 12-fin stage's bank:

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| delay at code 0 | 253.4 ps | 346.3 ps | 194.3 ps |
| delay at the top code | 1056 ps (at 1 GHz) | 1686 ps (at 0.5 GHz) | 665.6 ps |
| largest coarse step | 13.22 ps | 23.8 ps | 8.787 ps |
| 2 GHz lock band and fine code | 20, 72 | 6, 102 | 46, 47 |
| vddl at the band, fine 127 | 0.600 V | 0.561 V | 0.642 V |
| fine range at the band | 4.797 coarse steps | 3.16 coarse steps | 6.431 coarse steps |
| largest fine step over the tracked range | 0.5396 ps | 1.464 ps | 0.2601 ps |
| line and header power at the lock codes | 1.105 mW | 0.615 mW | 1.994 mW |

Every line target is met, the fine step at ss aside (1.0 ps, open as before). The buffer bench takes its tracked points from the third and fifth rows (`python3 benches/outbuf.py --corner CORNER --out build/outbuf_CORNER`, schematic, 20 seeds at tt):

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| tracked point | coarse 20, 0.600 V | coarse 6, 0.561 V | coarse 46, 0.642 V |
| delay_sigma_ps (0.45 ps at tt) | 0.4053 ps | | |
| delay_sigma_forced_0v5_ps | 0.6131 ps | | |
| out_duty_pct | 51.72 % | 52.32 % | 51.32 % |
| min_pulse_pct | 48.29 % | 47.66 % | 48.71 % |
| runts and gate errors | 0 and 0 | 0 and 0 | 0 and 0 |
| power a buffer | 49.16 µW | 42.9 µW | 57.61 µW |

The buffer row is met with stage D.

#### Rail skew with the first inverter's PMOS at 13 and 12 fins

The rail skew was measured with the mismatch bench's nominal run alone at tt (its `lock_point`, then `simulate` with no offsets at the lock codes and 8 codes above, and `seed_figures`, from a small driver, schematic). The bank is the 0.684 one above in every row, and the stage delays are those of the true rails.

| First inverter PMOS | Lock point | Stage delays, stages 1 to 8 (ps) | nominal_spacing_error_ps | Fine step |
|---|---|---|---|---|
| 14 fins (stage D) | coarse 20, fine 74 | 65.645, 64.257, 63.064, 62.987, 63.363, 62.591, 61.954, 62.126 | 2.479 (codes 59 and 60) | 0.4125 ps |
| 13 fins | coarse 19, fine 62 | 64.234, 63.431, 62.539, 62.597, 63.155, 62.611, 61.990, 62.175 | 1.578 (codes 53 and 54) | 0.3158 ps |
| 12 fins | coarse 17, fine 86 | 62.880, 62.725, 62.020, 62.115, 62.862, 62.624, 61.954, 62.064 | 0.7901 (codes 87 and 88) | 0.4859 ps |

At 12 fins the entry stages no longer stand out, and what is left is the vddl ripple of ten stages on one supply (stages 1, 2, 5 and 6 slower than 3, 4, 7 and 8, failure note: Nominal tap spacing set by vddl ripple). Every stage is slower, so the lock band moves down.

The 13-fin stage failed the line bench at two corners with this bank. At ss it passed (355.5 to 1751 ps, largest coarse step 22.65 ps, 3.143 coarse steps of fine range, fine step 1.465 ps, 0.6426 mW). At tt the 2 GHz sweep of the upper codes read coarse 32 at 664.0 ps between 631.8 ps at 31 and 655.5 ps at 33, a step of 32.26 ps and one of −8.594 ps, the same kind of pair that the second inverters' 48-fin PMOS gave at tt before. The line is longer than the period there, and the cause was not traced. At ff the run of unit fine steps stopped with "Timestep too small" on the dummy stage's output dp at 20.38 ns, after the coarse sweeps, the band and the top code (691.0 ps) had passed. The same deck with a largest step of 2 ps instead of 5 ps stopped the same way at 15.85 ns, on the branch of the bench's source for the header line m3.

The 12-fin stage with the same bank lost coarse 58 to 63 at 1 GHz in the line bench at ss (`line_slow: no edge passes the line`), as the 12-fin trial before did with the 0.667 bank, where the weaker PMOS did not bring the mid node to the rail within half a period at the top codes. At tt its 2 GHz sweep of the upper codes read coarse 32 at 630.6 ps between 654.2 ps at 31 and 678.3 ps at 33 (steps of −23.61 and 47.75 ps), a pair of the same kind as at 13 fins with code 32 short instead of long. The PMOS therefore stays at 14 fins.

One more trial took the 12-fin stage with the bank down by 0.9 again (0.616 of the 12-fin stage's bank), so that the weaker PMOS swings the top codes' mid nodes in time. At ss the line bench passed (357.7 to 1643 ps, largest coarse step 20.73 ps, 3.159 coarse steps of fine range, fine step 1.429 ps, every code at 1 GHz, 0.6185 mW), and at tt as well, with no odd pair at coarse 32 (261.5 to 1043 ps, largest coarse step 12.88 ps, band 20 at fine 63, 4.545 coarse steps of fine range, fine step 0.5639 ps, 1.071 mW). At ff the top code came to 661.5 ps, but the run of unit fine steps stopped again with "Timestep too small" on dp, at 9.68 ns. The same deck, written out up to the stop, shows nothing unusual: a rising edge had just reached stage 9's input, and dp, its mid nodes and vddl were at their rails. Both trials with a weaker PMOS stop this way at ff and stage D did not, and the cause was not traced.

The dummy's rails dp and dn are the only rails of the line that carry neither a restorer nor a next stage. The same trial with gate-only copies of a restorer input (48 fins slvt) and of the next stage's first inverters on each of them, and local wire, passed the line bench at ff (199.4 to 662.4 ps, largest coarse step 7.441 ps, band 45 at fine 66, 5.158 coarse steps of fine range, fine step 0.283 ps, 1.822 mW). Those loads are in the line block, not in the stage, and are not in the blocks. At tt it passed too (261.6 to 1043 ps, largest coarse step 12.66 ps, band 20 at fine 62, 4.606 coarse steps of fine range, fine step 0.5493 ps, 1.081 mW). At ss it passed as well (358.0 to 1644 ps, largest coarse step 20.72 ps, band 6 at fine 88, 3.22 coarse steps of fine range, fine step 1.491 ps, 0.6266 mW). This variant was not run in the buffer, mismatch or loop benches, and it is the next thing to qualify. The 12-fin stage gave a nominal spacing error of 0.79 ps at tt and 10.87 % of model agreement at ss above, with the 0.684 bank and without these loads.

#### Mismatch over 10 seeds

The mismatch bench over the first 10 keyed seeds and the named case on the same blocks (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 10 --workers 2 --out build/mismatch10`, schematic, lock at coarse 20, fine 74):

| Figure | Limit | Result |
|---|---|---|
| spacing_error_ps | 4 ps | 3.539 ps (seed 7008) |
| stage_delay_sigma_ps | 0.7 ps | 0.5779 ps |
| outbuf_delay_sigma_ps (in the IP, at lock) | 0.45 ps | 0.3327 ps |
| detector_offset_sigma_ps | 0.35 ps | 0.7484 ps |
| static_phase_error_worst_ps | 3 ps | 1.686 ps |
| nominal_spacing_error_ps | 0.3 ps | 2.479 ps |
| first_draws_7029, worst spacing and static phase error | | 6.076 ps and −4.277 ps |

The stage and the buffers meet their budgets on these seeds. The detector is still the 4-fin one of the blocks, and the nominal spacing error is the rail skew and the vddl ripple above. The 30-seed run that holds the rows was not made.

#### Loop bench at ss

The loop bench at ss on stage D with the 0.684 bank (`SIGNOFF_DIR=build/runs/loop_ss python3 benches/loop.py --corner ss_0v665_105c`, line table and transistor run on the schematic) locks, but misses model_agreement:

| Figure | Limit | Result |
|---|---|---|
| locked | 1 | 1 |
| phase_error_ps | 3 ps | 0.04519 ps |
| power_mw | 3 mW | 1.076 mW |
| step_error_pct (model_agreement) | 20 % | 21.86 % |
| tran_error_before_ps | | −6.67 ps |
| step_removed_pct, transistors and model | | −1.638 % and 1.594 % |

The line table put the lock at coarse 7, fine 66, and the transistor run starts at fine 70, four codes long of lock, which the table's fine step there (0.48 ps a code) puts about 1.9 ps long. The whole IP read tap 8 6.67 ps late before the step, so at ss its line is about 4.8 ps longer than the line bench's deck at the same codes, and that offset is most of the 21.86 % (6.6 ps of the 30 ps step). The four-fold stage gave 14.22 % there in the clean-clone CI run at 5dbd2d2. The line bench's input drivers and the IP's input see different entry transients, and stage D's rail skew makes its first stages depend on them (see the rail skew above), which may account for it. The same bench on the 12-fin PMOS with the same bank, whose rails track, gives 10.87 % (tran_error_before_ps −0.5873 ps, locked, phase error 0.1295 ps, 1.096 mW, lock from the line table at coarse 5, fine 91), so the rail skew is the likely cause, although that stage is not in the blocks for the reason above.

#### Still open with stage D

That branch holds stage D with the 14-fin PMOS, the 0.684 bank, the 76 nm header and the 48-fin restorer. The blocks keep the four-fold stage, because the loop bench at ss misses its model agreement with stage D, and because the twelve-stage line and the larger detector went into the blocks while these runs were made, so stage D must be run again with them. The line bench meets every line target at every corner but the fine step at ss (1.464 ps against 1.0 ps), and the buffer bench meets every row at every corner. Three things are still open with it: model_agreement at ss (21.86 % against 20 %), the nominal spacing error (2.479 ps against 0.3 ps), which both come from the rail skew at the start of the line, and the 30-seed mismatch run. A weaker first-inverter PMOS cures most of the skew, but every such trial in the blocks' line failed the line bench at one corner or more, as described above. The 12-fin stage with the 0.616 bank and loads on the dummy's rails passed the line bench at every corner. The glitch, model, jitter, detector, sampler and crossings benches were not run on that branch, and the loop bench only at ss. The twelve-stage line already carries gate-only loads on the dummy's rails, so the 12-fin stage with the 0.616 bank on the twelve-stage line is the next candidate to qualify.

### Stage D with the 12-fin PMOS on the twelve-stage line

Stage D with a 12-fin first-inverter PMOS at 40 nm and the bank at 0.616 of the 12-fin stage's went onto the twelve-stage line with the larger detector, together with the 76 nm header, the 48-fin restorer inputs and 48-fin copies of them on the untapped rails, copies of the new first inverters on the dummy's outputs, and band sweeps that open after six periods. Every run below is on the schematic. The line, buffer and stage sensitivity runs and the loop run at ss are on the blocks of 15f4a86. The other loop runs and the model, glitch, jitter and mismatch runs are on the blocks of 77aa8cb, which adds the tap dummies of the failure note Nominal tap spacing set by vddl ripple and changes nothing in the line or the buffers.

Line bench, `python3 benches/line.py --corner CORNER --out build/line_CORNER` (ss at 506296d, after the failure note Line bench loses coarse 63 at 1 GHz with the 12-fin first-inverter PMOS):

| Figure | Target | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|---|
| delay at code 0 | ≤ 380 ps at ss | 262.9 ps | 361.7 ps | 199.5 ps |
| delay at the top code | ≥ 660 ps at ff | 1077 ps (1 GHz) | 1668 ps (0.5 GHz) | 686.6 ps |
| largest coarse step | ≤ 25 ps at ss | 12.36 ps | 23.58 ps | 7.277 ps |
| 2 GHz lock band and fine code | | 19, 73 | 6, 68 | 44, 70 |
| fine range at the band | ≥ 3 coarse steps | 5.422 | 3.939 | 6.501 |
| largest fine step over the tracked range | ≤ 1.0 ps | 0.5889 ps | 1.976 ps | 0.2884 ps |
| line and header power at the lock codes | ≤ 1.2 mW at tt | 1.228 mW | 0.7491 mW | 2.113 mW |

Every line target is met but two. The fine step at ss stays open as before (1.737 ps with the four-fold stage). The line and header draw 1.228 mW at tt against the architecture's 1.2 mW, against 1.534 mW for the four-fold stage on the same line. The ten-stage line drew 1.081 mW with this stage, and the two entry stages add their fifth.

Buffer bench, `python3 benches/outbuf.py --corner CORNER --coarse B --vddl V --out build/outbuf_CORNER`, at each corner's lock band and the mean vddl of (band, 127) in the line bench's band run:

| Figure | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| tracked point | coarse 19, 0.588 V | coarse 6, 0.544 V | coarse 44, 0.633 V |
| delay_sigma_ps (≤ 0.45 ps at tt, 20 seeds) | 0.4188 ps | | |
| out_duty_pct | 52.02 % | 53.02 % | 51.32 % |
| min_pulse_pct | 47.97 % | 47.07 % | 48.67 % |
| runts and gate errors | 0 and 0 | 0 and 0 | 0 and 0 |
| power a buffer | 52.55 µW | 47.19 µW | 57.53 µW |

Mismatch bench, `python3 benches/mismatch.py --corner tt_0v70_25c --workers 2 --out build/mismatch30b` (30 keyed seeds and the named case, lock at coarse 19, fine 75):

| Figure | Limit | Result |
|---|---|---|
| spacing_error_ps | 4 ps | 2.185 ps |
| stage_delay_sigma_ps | 0.7 ps | 0.6098 ps |
| outbuf_delay_sigma_ps (in the IP, at lock) | 0.45 ps | 0.382 ps |
| detector_offset_sigma_ps | 0.35 ps | 0.2173 ps |
| static_phase_error_worst_ps | 3 ps | 1.191 ps |
| nominal_spacing_error_ps | 0.3 ps | 0.2175 ps |
| first_draws_7029, worst spacing and static phase error | | 1.476 ps and −1.570 ps |

The same run on 15f4a86, before the tap dummies were matched, gave 2.39 ps, 0.61 ps, 0.3856 ps, 0.2355 ps, 1.191 ps and 0.5004 ps.

Loop bench, `SIGNOFF_DIR=build/runs/loop_C python3 benches/loop.py --corner CORNER` (ss on 15f4a86):

| Figure | Limit | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| phase_error_ps | 3 ps | 0.1869 | 0.2453 | 0.09732 |
| power_mw | 3 mW | 1.791 | 1.281 | 2.677 |
| step_error_pct (model_agreement) | 20 % | 5.499 | 9.922 | 4.523 |
| tran_error_before_ps | | −1.165 | −0.8963 | −2 |

The rail skew of stage D is gone from the loop bench at ss (−0.90 ps before the step against −6.67 ps), and model agreement there is 9.92 %.

Model bench at ss (`python3 benches/model.py --corner ss_0v665_105c`): lock in 0.314 µs, relock in 188 ns, no harmonic lock, no gated cycle in drift, and a carry excursion of 36.95 ps (34.06 ps with the four-fold stage, pending). Glitch bench at ss (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2`): shortest pulse 44.87 %, no runt, reset lead 9.326 ns, and a carry excursion of −12.56 ps on transistors (9.519 ps with the four-fold stage, pending). Jitter bench at ss (`python3 benches/jitter.py --corner ss_0v665_105c`): rj_ps = 0.3236 ps, 0.2995 ps of it from the stages (0.3832 ps with the four-fold stage).

This stage is in the blocks. It meets stage_delay_sigma and tap_spacing_error with the same 30 keyed seeds, and draws less than the four-fold stage.

### Line power

In the clean-clone CI run at 07b49d5 this stage's line and header drew 1.228 mW at the 2 GHz lock codes at tt (line bench, band 19, fine 73) against the architecture's 1.2 mW. At a fixed stage delay the bank that the lock needs follows the first inverters' current, and so does the line's power, while the second inverters' gates and the restorers' inputs stay. Both first-inverter gates grew by about 6%, the NMOS from 100 to 106 nm and the PMOS from 40 to 43 nm, which the gm/ID table puts at about 4% less current (17.9 to 20.3 µA a fin at 100 nm against 20.5 to 23.3 at 80 nm for the NMOS at tt and 0.6 V, and 15.5 to 18.4 at 60 nm against 20.0 to 24.3 at 40 nm for the PMOS), and the bank came down by 0.96 with them (0.591 of the 12-fin stage's, LSB 1.24 fF). The copies of the first inverters on the dummy's outputs follow. This was tried on a branch, and each run below is on the schematic, on the branch's blocks (commit 1541930, with the buffer bench's tracked points of aaf2c17).

| Figure | Target | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|---|
| delay at code 0 | ≤ 380 ps at ss | 270.7 ps | 373.1 ps | 205.5 ps |
| delay at the top code | ≥ 660 ps at ff | 1081 ps (1 GHz) | 1677 ps (0.5 GHz) | 687.3 ps |
| largest coarse step | ≤ 25 ps at ss | 12.42 ps | 22.95 ps | 7.214 ps |
| 2 GHz lock band and fine code | | 18, 82 | 5, 86 | 44, 54 |
| fine range at the band | ≥ 3 coarse steps | 5.164 | 3.602 | 6.386 |
| largest fine step over the tracked range | ≤ 1.0 ps | 0.6041 ps | 1.916 ps | 0.3081 ps |
| line and header power at the lock codes | ≤ 1.2 mW at tt | 1.183 mW | 0.7038 mW | 2.107 mW |

The line benches were `python3 benches/line.py --corner CORNER --out build/line_CORNER`. The buffer bench at each corner's new lock band and fine 127 (0.592, 0.548 and 0.635 V) gave a delay sigma of 0.4175 ps at tt, duty cycles of 52.02, 53.02 and 51.32%, shortest pulses of 47.92, 47.03 and 48.67%, no runt and no gate error, and 53.06 µW a buffer at tt. The mismatch bench over the 30 keyed seeds (`python3 benches/mismatch.py --corner tt_0v70_25c --workers 3`) gave a worst spacing of 2.094 ps, a stage sigma of 0.580 ps, a buffer sigma in the IP of 0.3798 ps, a detector flip sigma of 0.2522 ps, a worst static phase error of 1.144 ps, 1.331 ps and −1.406 ps for seed 7029's first draws, and a nominal spacing error of 0.2049 ps. The loop bench locked at every corner with a static phase error of 0.1492, 0.2664 and 0.08457 ps, a model agreement of 4.251, 10.98 and 4.718%, and 1.812 mW for the IP at tt. Its line table put the lock at coarse 19, fine 56, one band above the line bench's, where vddl is higher. The jitter bench at ss gave rj_ps = 0.332 ps. The stage sensitivity bench at the new lock band (`python3 benches/stage_sensitivity.py --coarse 18 --vddl 0.633`) gave a linear sum of 0.502 ps, with Nan at 0.390 ps and Ncp at 0.265 ps.

The model bench locked at every corner (`python3 benches/model.py --corner CORNER`: lock in 0.4, 0.426 and 0.4 µs, relock in 182, 176 and 182 ns, no harmonic lock, no gated cycle in the drift case), and its carry excursion read 49.66, 23.76 and 12.81 ps at tt, ss and ff (16.97, 36.95 and 18.09 ps on the blocks in the CI run at 07b49d5). The glitch bench (`python3 benches/glitch.py --corner CORNER --jobs 2`) gave no runt and a reset lead of 9.31 to 9.32 ns at every corner, but at tt its stop_high run read a shortest pulse of 41.26% and a carry excursion of 11.33 ps on transistors (45.36% and 5.281 ps on the blocks in the CI run at 07b49d5), and 44.54 and 46.88% with −12.53 and 5.495 ps at ss and ff. At tt the bench's carry up now starts from coarse 15, so it crosses into bit 4 with every lower bit switching off, where on the blocks it started from coarse 16. Whether the same carry on the blocks moves tap 8 as far was not run. The trial meets the line's 1.2 mW and every row that the blocks meet, but it narrows min_output_pulse at tt from 45.36 to 41.26% against 40% and more than doubles both carry excursions at tt, so it is not in the blocks. The line's power stays open as block_power with this as its second attempt.
