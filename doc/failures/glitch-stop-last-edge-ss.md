# Narrow last pulse when the reference stops high at ss

The whole glitch bench at ss (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2`, transistors, schematic) read a narrowest pulse of 39.26% in stop_high at 55a8286 and 39.59% at 632f9c4, against 40% for min_output_pulse. Every other event stayed above 40.79%, with no runt. Two things made that pulse narrow. The boot sat off lock, and the last rising edge before the stop passes the line faster than the edges before it.

## Cause

### The boot was not a lock

At ss the bench booted at coarse 0, fine 110 and DAC 511, with the fine and DAC codes that it takes at the other corners. Coarse 0 is the shortest band, but at DAC 511 and fine 110 the line is 24 ps longer than T, so tap 8 started every event 24.3 ps late. The logic never sits there at 500 ps. Its placement at ss climbs the DAC PLACE_STEP codes at a time until coarse 0 passes T, and then tracking takes the DAC down until the fine code leaves its bottom eighth (0 to 15). The lock is therefore at coarse 0 with the fine code just above 15, where the header is strong and vddl is high (0.613 V at the new boot's end against 0.559 V at fine 109 and DAC 511).

### The last edge passes the line faster

All twelve stages of the line (two entry stages, stage 0, the eight counted stages and the dummy) share vddl, and at a 50% input three of them switch at any moment. The header sets vddl against that load. When the input stops high, the falling edge that should follow the last rise never enters the entry stages, so from then on only two stages switch. vddl rises with its own time constant while the last rising edge is still in the line, and that edge speeds up more at every stage it passes.

The bench now reads this in every stop event. last_edge_lead is how much sooner the last edge arrives after tap 0's last edge than the edges of the three cycles before (positive when sooner), and last_edge_vddl_rise is the mean of vddl over that edge's passage from tap 0 to tap 8, less its mean over the same window a period earlier.

| Boot (coarse, fine, DAC) | ph1 | ph2 | ph3 | ph4 | ph5 | ph6 | ph7 | ph8 | tap 8 | vddl rise |
|---|---|---|---|---|---|---|---|---|---|---|
| 0, 110, 511 (tap 8 24.3 ps late) | 0.01 | 0.35 | 1.47 | 2.84 | 4.65 | 7.23 | 10.67 | 14.44 | 14.49 ps | not saved |
| 0, 16, 572 (tap 8 0.17 ps early) | 0.09 | 0.24 | 1.06 | 2.09 | 3.27 | 4.74 | 6.96 | 9.39 | 9.27 ps | 9.19 mV |

The first row is the stop_high waveform of the whole run at 55a8286 read again with last_edge_lead at 3eddcd3, and the second is the stop_high run at 3eddcd3 listed under Attempts. The lead is nil at ph1 and grows at every tap after it.

In the run at 3eddcd3, vddl follows its own earlier cycles until 40 ps after tap 0's last rise, about when the missing edge would have reached the first entry stage. From there it climbs away from them, by 0.5 mV at 79 ps, 6.9 mV at 199 ps, 14.0 mV at 359 ps and 22.2 mV at 479 ps. We read these figures and the element's levels below from the run's waveform with a short script that is not kept. Stage by stage, the lead grows by 0.12 to 0.16 ps for each mV that vddl has risen while the edge passes, so about 1.0 to 1.3 ps per mV over the eight counted stages. The fine codes give the same figure. At DAC 511 the line deck reads 474.46 ps at fine 16 and 529.36 ps at fine 110 (vtrkp sweeps of the runs at 3eddcd3 and 55a8286), and vddl at the two boots' ends differs by 53.7 mV, which is about 1.0 ps per mV. The 9.19 mV mean rise therefore accounts for the whole 9.27 ps within the accuracy of these estimates. The element adds little to it. The effective level of vtrkp and vtrkn falls 0.9 mV on average along the edge's passage, which is worth about 0.7 ps at the line's 798 ps/V there. At fine 110 the header is weaker, so the same missing load raises vddl further and the lead grows to 14.5 ps.

The lead is not particular to ss. The stop_high waveforms of the whole runs at tt (coarse 11, fine 110, DAC 511, at f169a14) and ff (coarse 35, fine 110, DAC 511, at d5d0e2e), read again with last_edge_lead at af194af, give 14.67 ps and 14.08 ps at tap 8, growing along the outputs as at ss. There the outputs start from wider low pulses, and stop_high read 42.5% and 45.36%.

The stops at tt on this bench (`python3 benches/glitch.py --corner tt_0v70_25c --events stop_high,stop_low --cases none --jobs 2` at af194af, boot at coarse 11, fine 110 and DAC 511 with tap 8 8.96 ps early) read a lead of 14.17 ps with vddl 13.24 mV higher along the last rising edge, and 14.21 ps with 14.99 mV along the last falling edge, against 9.27 ps and 9.19 mV at ss and fine 16. stop_high read 42.63% and stop_low 44.27%.

## Attempts

| Run | Commit | Boot (coarse, fine, DAC) | Tap 8 at the boot's end | stop_high | Narrowest over the run |
|---|---|---|---|---|---|
| `python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` | 55a8286 | 0, 110, 511 | −24.3 ps | 39.26% | 39.26% |
| same command | 632f9c4 | 0, 110, 511 | late, not read here | 39.59% | 39.59% |
| `... --events stop_high --cases none --period-ps 529.4` | 8b61861 | 0, 110, 511 | +9.15 ps | 40.11% | 40.11% |
| `python3 benches/glitch.py --corner ss_0v665_105c --events stop_high --cases none --jobs 2` | 3eddcd3 | 0, 16, 572 | +0.17 ps | 42.38% | 42.38% |
| `python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` | 3eddcd3 | 0, 16, 572 | +0.17 ps | 42.38% | 41.45% (dac_step) |

1. The input at 529.4 ps put the old codes 9.2 ps early instead of 24 ps late and gave 40.11%. That moved the figure but did not explain it, because the codes were still not where the logic would lock at that input.
2. The bench now sits where the logic locks at ss. Where coarse 0 is longer than T at BOOT_FINE and BOOT_DAC, it sweeps the line at coarse 0 and fine 16 over the DAC codes (eight codes from 0 to the placement's top, then three codes 8 apart around the crossing) and takes the code where the line crosses T. That sweep drives vtrkp and vtrkn from ideal sources, and on the transistor DAC the line came out about 4 ps shorter than the sweep said, so the boot is made again at the code that its own phase error asks for (at most twice). At 3eddcd3 the sweep gave DAC 564, where the boot's tap 8 was 4.33 ps early, and the second boot at DAC 572 left it 0.17 ps early, within LOCK_TOLERANCE_PS (2 ps). The DAC step event keeps a boot of its own at coarse 0, fine 110 and DAC 511, so that the 511 to 512 carry stays covered, and the tracking steps at the lock point are now 572 to 573 and back.
3. The whole bench at ss then read the figures below, with no runt, 0.516 ps of carry excursion (572 to 573) and 25.28 CPU minutes, of which the three boots took 3.0. The DAC step event starts from its own boot, whose tap 8 is 21.1 ps late as before, and the stop_low event's last falling edge comes 9.23 ps sooner with vddl 10.49 mV higher along it.

| Event | dac_step | reset | modes | stop_high | stop_low | enables |
|---|---|---|---|---|---|---|
| Narrowest pulse | 41.45% | 43.67% | 43.68% | 42.38% | 43.40% | 43.68% |

At a low stop the output gate holds some outputs at the other level, so their edges around the stop are not the line's, and the bench reads the last edge output by output only at a high stop. It reads tap 8 at both.

## Fix

The boot at the logic's own lock is the fix in the bench. min_output_pulse at ss reads 41.45% there, in dac_step, and stop_high reads 42.38%. The last edge's lead is not fixed. It belongs to the shared header, and at fine 16 it costs about 9 ps of the last low pulse on ph8.

Note that the bench checks one lock point. Tracking lets the fine code rise to 111 before it steps the DAC up, so at ss a lock near the top of the fine range is reached whenever the input period lengthens after lock. There the header is weak, the outputs at fine 110 and DAC 511 are high for 57 to 59% of the period (design review R44), and the last edge's lead is about 14.5 ps. The stop at 529.4 ps with those codes (tap 8 9.2 ps early) read 40.11%, so a lock there is expected to sit close to the row. The bench does not run one.
