# Detector offset sigma with 4-fin timing devices

With the timing path and the mutex at 4 fins, the detector's flip sigma was 1.144 ps over the mismatch bench's 30 seeds at tt against the project's 0.35 ps, in the clean-clone CI run at 5dbd2d2. Seed 7029 flipped at −3.851 ps, about 4 sigma of the other seeds, and set the worst static phase error of 4.407 ps against 3 ps. Those were the draws in netlist order, which the mismatch bench has since replaced by draws keyed by instance path. Seed 7029's old draws stay in the bench as the named case first_draws_7029.

## Where seed 7029's flip comes from

We ran the whole IP as the mismatch bench does (tt_0v70_25c, single wires, coarse 27, fine 90, vddl 0.6297 V from the nominal run, the bench's servo) with seed 7029's draws in netlist order, but with every threshold offset set to zero except those of one group of devices. The script was a copy of the bench's netlist writer in a run folder of its own, on the blocks of commit 0ab3006. The nominal IP flips at +0.017 ps in the same folder. Each figure below is the midpoint of the servo's last bracket, whose width is given, so two devices whose flips fall in the same bracket read alike.

| Offsets kept | Draws (sigma) | Flip (ps) | Bracket (ps) |
|---|---|---|---|
| every device | | −3.851 | 0.583 |
| the detector's devices | | −3.817 | 0.083 |
| every device outside the detector | | +0.062 | 0.227 |
| ref flop (nup_*) | | −0.667 | 0.067 |
| fb flop (ndn_*) | | −1.337 | 0.310 |
| mutex, eight devices | | −1.773 | 0.132 |
| reset, filter, catchers and retimer | | +0.050 | 0.238 |
| ndn_pq alone | −2.87 | −1.338 | 0.310 |
| nup_nc alone | +1.98 | −0.666 | 0.067 |
| nmu_nq alone | +2.32 | −0.546 | 0.166 |
| nmd_nq alone | −1.93 | −0.546 | 0.166 |
| nmu_pg, nmd_pg, nmu_ng, nmd_ng, each alone | −1.08, +1.76, +0.89, −0.76 | −0.174 each | 0.208 |
| nmu_pq, nmd_pq, each alone | +0.39, 0.00 | +0.053 each | 0.245 |

No device outside the timing path sets the flip. The line, the buffers, the sampler, the divider and the tap dummies move it by +0.06 ps together, and the detector's own reset, filter, catchers and retimer by +0.05 ps. The groups add up to within 0.1 ps of the whole, so the flip is the sum of the timing path's draws, and four of them lie between 1.9 and 2.9 sigma and all push the same way. They are the fb flop's pq (1.34 ps), the ref input device nc (0.67 ps) and the mutex's two input devices (0.55 ps each), with the mutex's cross-coupled pair adding about 0.7 ps. Seed 7029 is a tail of the same spread as the other seeds, not a fault of its own.

The single runs give the shares at 4 fins in the whole IP. The fb flop's pq moves the flip by 0.47 ps a sigma, nc by 0.34 ps (the detector bench gave 0.35 ps for both), each mutex input device by 0.24 to 0.28 ps, and each cross-coupled mutex device by roughly 0.1 to 0.2 ps, which is below what the servo resolves. So the mutex alone gives about 0.45 ps of sigma, the top of the 0.2 to 0.5 ps range that was inferred before, and the two paths give about 0.85 ps.

## Fix on a branch

The fix below was built and measured on a branch and is not in the blocks (see the last section). Every device from the tap to the mutex's decision was sized from those shares, with the instance names kept so that every resized device keeps its deviate in the mismatch bench.

| Devices | Fins, old to new | Reason |
|---|---|---|
| nc, input | 4 to 32 | 5.7 mV of sigma. Its offset turns into time over the tap slope, which the larger gate lowers, so more fins give less and less |
| nx, stack | 4 to 16 | keeps the stack stronger than before while up_x stays light |
| pq | 4 to 32 | the largest share. The stronger stack drives up_y faster than before, so its offset over that slope falls by more than the square root of the area |
| nq | 4 to 8 | only resets up_q, and keeps up_y light |
| mutex, all eight | 4 to 32 | its input pair and cross-coupled pair |
| py | 2 to 8 | restores up_y, which now carries 40 fins of gate |
| pr, pc | 1 to 4 | precharge up_x (24 fins of gate). At ss and 2.2 GHz it reaches 95% of vdd 175 ps before the next edge |
| nr | 1 to 2 | pulls the heavier up_x low inside the reset pulse |
| tap dummies on taps 1 to 7 | p lvt 4 to 7, n lvt 11 to 39 | follow the input's larger gates, so every tap carries 20 p lvt, 58 n lvt and 4 p rvt fins of gate, the buffer's own gates included |

The keepers stay at 1 fin of rvt at 40 nm, so their share falls with the stronger pull-down. On the branch, a test counted the gate fins on every tap net through the blocks and failed when one tap differed. It left the tree with the sizes. Tap 8 needs no change of its dummies, because the fb input grows with the ref input. Every tap net carries about 1.6 fF more than before (31 fins at 50 to 55 aF, gmid.csv), which slows the tap edges alike. In the nominal runs of the two mismatch runs below, the slope of tap 0 and tap 8 at vdd/2 fell from 83 to 70 mV/ps, and their 20 to 80% rise grew from 5.6 to 6.7 ps.

One device at +3 sigma in the detector bench's deck (tt, the bench's bisection to 0.05 ps) shows the new shares. The ref flop's pq moves the flip by 0.094 ps a sigma against 0.35 ps at 4 fins.

## Checks

Detector bench (`python3 benches/detector.py --corner CORNER`), old blocks against the new ones, schematic:

| Corner | Wrong decisions | Offset (ps) | Retimer margin (ps) | Power (mW) |
|---|---|---|---|---|
| tt_0v70_25c | 0, 0 | 0.009, 0.007 | 106.46, 117.67 | 0.01671, 0.05218 |
| ss_0v665_105c | 0, 0 | 0.008, 0.008 | 74.27, 64.28 | 0.01501, 0.04601 |
| ff_0v735_m40c | 0, 0 | 0.009, 0.007 | 80.68, 88.70 | 0.01942, 0.06179 |

The retimer margin at ss fell by 10 ps, and ss remains the corner with the smallest margin. At ss and 2.2 GHz (`--period 454.5`) the bench again gave no wrong decision, and a margin of 42.28 ps against 52.68 ps before. The nearest grant there is the one of a cycle whose fb edge leads ref by T/2, and the larger timing path gives it 30.5 ps after that edge against 39.8 ps before, so it comes that much closer to the sample of the cycle before. In the power bench (`python3 benches/power.py --corner tt_0v70_25c`, whole IP in lock at 2.0 GHz, schematic) the detector and retimer draw 0.0536 mW against 0.0169 mW before, within the 0.1 mW that the architecture gives them. The output buffers with the tap dummies draw 0.3551 mW against 0.3442 mW, and the whole IP 1.697 mW against 1.649 mW.

Mismatch bench (`python3 benches/mismatch.py --corner tt_0v70_25c --seeds 30 --workers 2`, keyed draws, schematic) on the new blocks, against a run of the same bench on the blocks of commit a27f58f. A run over seeds 7001 to 7010 alone (`--seeds 10`) gave the same seed lines as the first ten of the 30-seed run. The old run's buffer and stage sigmas on seeds 7001 to 7010 come from its waveforms through the bench's own analysis.

| Figure | Before, seeds 7001 to 7010 | New, seeds 7001 to 7010 | Before, 30 seeds | New, 30 seeds |
|---|---|---|---|---|
| detector_offset_sigma_ps | 0.719 | 0.199 | 0.799 | 0.224 |
| static_phase_error_worst_ps | 1.668 | 0.954 | 1.842 | 0.999 |
| first_draws_7029 flip (ps) | | | −3.851 | −1.039 |
| first_draws_7029 static phase error (ps) | | | −4.407 | −1.647 |
| spacing_error_ps | 4.246 | 4.984 | 4.819 | 4.984 |
| outbuf_delay_sigma_ps | 0.390 | 0.409 | 0.397 | 0.416 |
| stage_delay_sigma_ps | 1.581 | 1.582 | 1.588 | 1.588 |

The flip sigma fell by a factor of 3.6 over the 30 seeds, and the named case's flip by 3.7. That is more than the factor of 2.8 that eight times the area gives by itself, because the stronger stack also steepens up_y. The named case's static phase error of −1.65 ps now lies within the 3 ps row, and the largest flip of the 30 keyed seeds is −0.51 ps (seed 7028). The servo's brackets were up to 0.51 ps wide, so part of the 0.224 ps is the bench's own resolution.

The heavier tap nets slow every buffer alike, from 25.17 to 26.42 ps from rail to output on average over seeds 7001 to 7010, and the buffers' delay spread grows by 5% with it. Seed 7008 now sets the worst spacing of the 30 seeds. Its error grew from 4.25 to 4.98 ps, partly because its smaller flip moves the pair of fine codes that span T by one code (0.54 ps). The spacing row was missed before this change, and it is set by the stages' spread (1.59 ps against 0.7 ps). The outbuf bench loads its tap with a fixed 3 fF. That is still more than the gates outside the buffer now put on each tap (52 fins, about 2.6 fF, against 21 fins before), so its outbuf_delay_sigma row (0.432 ps against 0.45 ps) already covers the heavier tap.

The sampler, line, outbuf and jitter benches load their taps with fixed capacitors and hold neither the detector nor the tap dummies, so they can't see this change. The sampler bench at tt gave 0 pattern errors and a rising offset of −0.53 ps on the new blocks, as before. The loop, glitch and power benches do hold the whole IP, and of those only the power bench was run.

## The alternative not taken

The offset could also be cancelled by swapping ref and fb at the detector's inputs on alternate logic cycles and inverting those decisions in the logic. The loop then settles on the mean of the two flips, and the arbiter's offset drops out to first order, leaving the swap switches' own mismatch. It changes the logic and the loop's decision timing, so it was not tried here.

## Not in the blocks yet

The larger timing path was merged once, together with the twelve-stage line, and a whole sign-off run on a clean clone of that commit (48ac120, `.ci/run`) met the detector's own rows at every corner (no wrong decision, offsets of 0.007 to 0.008 ps, retimer margins of 117.67, 64.28 and 88.70 ps) and gave 0.255 ps of flip sigma over the 30 keyed seeds. The model bench at ss failed in the same run: its sign probe (`detector.decide_run` at 20 ps of phase error, with the bench's clock delay for ss) saw no clean decision. The detector bench's own grid at ss decided every cycle. The blocks went back to the 4-fin detector until the model bench passed with the larger one.

## Back in the blocks

The probe's failure came from the detector's power-up state, not from its grant timing. At ss the larger detector powers up with both edge flops set, and its own reset, which clears them, ended 0.3 ps after the probe's first ref edge. The note "Detector probe lands on the power-up reset at ss" has the waveforms and the bench fix. With the larger detector back in the blocks and the fixed bench, the model bench at ss passed (`python3 benches/model.py --corner ss_0v665_105c --out build/model_ss`, detector sign 1, offset 0.0003 ps, lock in 0.428 us, relock in 174 ns, no harmonic lock, carry excursion 26.63 ps as with the 4-fin detector). The detector bench (`python3 benches/detector.py --corner CORNER --out build/detector_CORNER`) gave the same figures as on the branch at every corner. The other benches that hold the detector gave these figures on this tree, in the order tt, ss, ff (schematic):

| Bench and figure | Figures |
|---|---|
| loop: locked, static phase error, model agreement | 1, 1, 1; 0.207, 0.157, 0.040 ps; 3.57, 14.16, 1.51% |
| loop: power | 1.698 mW at tt (1.186 at ss, 2.59 at ff) |
| model: lock time, relock, harmonic locks | 0.43, 0.428, 0.42 us; 192, 174, 182 ns; 0, 0, 0 |
| model: carry excursion (missed) | 15.4, 26.63, 9.33 ps |
| glitch: narrowest pulse over its runs, runts | 46.29, 44.96, 47.08%; 0, 0, 0 |
| glitch: carry excursion on transistors | 2.03, 10.7 (missed), 2.07 ps |
| glitch: reset order | 9.305, 9.296, 9.308 ns |

The loop runs were `SIGNOFF_DIR=build/runs/loop_CORNER python3 benches/loop.py --corner CORNER`, and the model runs `python3 benches/model.py --corner CORNER --out build/model_CORNER`. The glitch bench ran its stop runs and its reset and modes runs as two calls at each corner (`python3 benches/glitch.py --corner CORNER --runs stop_high,stop_low --jobs 1`, at ss one call for each stop run), and the figures above are the worst over the four runs. Every figure lies within 0.1 ps, 0.1 percentage points or 0.01 ns of the project's results with the 4-fin detector, except the power, which rose from 1.65, 1.14 and 2.53 mW by about 0.05 mW at each corner, as the power bench on the branch had shown at tt. The mismatch and power benches were not run again on this tree.
