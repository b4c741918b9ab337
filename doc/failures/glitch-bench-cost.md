# Glitch bench over its CPU budget

The glitch bench simulates the whole analog IP with the logic in d_cosim. It first ran in four runs that each started from zero volts, booted the logic into lock and made a carry before their own events, and it now boots once a corner and starts ten events from that boot's end (attempt 4 and the bench's own description). The architecture first planned 5 CPU minutes a corner for it and the bench was asked to stay under 8, because CI runs it at every corner and again under the output-gate fault. The architecture's budget table (Verification) now gives it 28 CPU minutes for all three corners, or about 9 a corner with its line characterisation, for the whole cases of design review R27 and later the carries at the bank's bit boundaries.

The first whole run at tt (`python3 benches/glitch.py --corner tt_0v70_25c --jobs 1 --step 3`, one run at a time on a machine shared with other jobs) took 32.4 CPU minutes and 46 minutes of wall time. The runs cover 111 ns of transient: 24 ns for the reset run, 46 ns for the modes run and 20.5 ns for each stop. At ss the whole bench took 31.4 CPU minutes (6.7 for the reset run, 13.5 for the modes run, 5.0 and 4.7 for the stops). The reset run at tt alone took 6.9 CPU minutes, about 8 CPU seconds a reference cycle, and the line characterisation 1.7. At that rate the 8 minutes would buy about 25 ns of transient in all, less than the four start-ups and carries take before any other event.

What was done to bring it down (the times in the table come from the wrapper in Icarus alone, with an ideal 500 MHz clk_logic):

| Change | Effect |
|---|---|
| clk_hk held by the wrapper, with an edge as soon as the clk_logic side of both handshakes has answered | a register write crosses in about three logic cycles instead of the 60 ns of a 50 MHz clock |
| hold written during the boot, to go out with the first clk_hk edge after the hand-over | the modes run 5 ns shorter |
| clk_hk sped up once clk_logic has been still for 3 ns | the loss is found about 4 ns into a stop, so a stop of 6 ns serves instead of 20 ns |
| the run ends on the wrapper's done line (`stop when` in the deck) | no transient past the last event |
| the coarse change of the modes run sent one step before the slew ends | 3 ns |
| 3 ps largest step instead of 1 ps | 6.9 CPU minutes for the reset run at tt against 21.9 at 0.8 ps |

The step was compared on the reset run at tt (`python3 benches/glitch.py --corner tt_0v70_25c --runs reset --step 1`). The 1 ps run stalled with a time step too small at 3.1 ns and was made again at 0.8 ps, as the bench does. Over the 280 output pulses between the hand-over and the reset, the widths of the 3 ps run differ from those of the 0.8 ps run by 0.048% of T at most, against the 0.3% allowed. The narrowest pulse reads 47.33% at 3 ps and 47.36% at 0.8 ps, the carry excursion −2.845 and −2.829 ps, and the reset lead 9.304 and 9.302 ns.

The events that now start from the boot's end use the same deck at the same 3 ps step, and only their operating point at the start is new, so the step was not compared again for them. The failure note Glitch events from the boot's end sets a carry from the boot against the same carry from zero volts at that step.

The runs go to worker processes (three at a time by default), which brings the wall time near that of the modes run but leaves the CPU time as it is. The modes run is long because each register write needs three logic cycles to cross and the gated coarse change waits four more for every gate to close, and these are the logic's own timings.


## Attempts

1. The largest time step went from 0.8 ps to 3 ps (`python3 benches/glitch.py --corner tt_0v70_25c --runs reset --step 3`). The reset run at tt fell from 21.9 to 6.9 CPU minutes with the pulse widths within 0.048% of T of the 0.8 ps run. The whole bench still took 32.4 CPU minutes at tt.
2. clk_hk was held by the wrapper and sped up once clk_logic had been still for 3 ns, so a register write crosses in three logic cycles and a stop of 6 ns finds the loss. Each stop run fell from 20.5 ns to about 10 ns of transient, and the whole bench to 31.4 CPU minutes at ss.
3. The runs end on the wrapper's done line, and the modes run sends its coarse change one step before the slew ends, which saved 3 ns of the 46 ns modes run. The clean-clone CI run at c676ab9 then read 30.1, 30.6 and 37.7 CPU minutes at tt, ss and ff.

4. One boot a corner, and every event a short run from its end (design review R31, failure note Glitch events from the boot's end). The same change added the whole cases of design review R27: the relock and the outputs' reopening after each stop, and OUTPUT_ENABLE written through the register interface at four delays for one output and for all of them. The whole bench at tt (`python3 benches/glitch.py --corner tt_0v70_25c --jobs 3` at 62926d1, transistors, schematic) took 59.4 CPU minutes, the boot and the four carries 13.6 of them. The same bench at ss (`--corner ss_0v665_105c` at b92f51d) took 52.3 CPU minutes and at ff (`--corner ff_0v735_m40c` at b5e9cb8) 51.6, so about 163 for the three corners against the share of 28.
5. With the tracking element, its DAC's runs and the gated coarse steps in the bench, the whole bench at ss took 56.2 CPU minutes, 23.6 of them on the DAC's own deck. Each DAC run now goes once and in a pool job of its own, the whole IP runs at 4 ps and the DAC's deck at 2 ps from a shorter start, which brought the bench to 31.2 CPU minutes at ss with every figure as before (see The bench with the tracking element).

## Analysis

A nanosecond of whole-IP transient costs about 16 CPU seconds at tt with 3 ps steps (15.7 in the modes event, 17 in a carry event), because every one of the 830 devices is simulated at every step. The 9 CPU minutes a corner therefore buy about 34 ns of transient in all, less than the modes event alone. The events of the run at 62926d1 at tt:

| Run | Transient | CPU minutes | What sets its length |
|---|---|---|---|
| line characterisation | | 2.13 | the band and its fine codes |
| boot | 9.72 ns | 2.68 | lock on the wrapper's clock, hand-over at 3 ns, three divider edges |
| carry_up_0, carry_up_250 | 9.42 ns each | 2.66, 2.92 | four divider edges for vddl and the bank to settle at the loaded codes, then four tap 8 edges |
| carry_down_125, carry_down_375 | 9.43 ns each | 2.75, 2.63 | as the carries up |
| reset | 12.17 ns | 3.12 | four logic cycles for the gates to close before the codes move |
| modes | 42.21 ns | 11.04 | three register writes, four slew steps and the gated coarse change |
| stop_high, stop_low | 28.17 ns each | 6.55, 6.88 | the 6 ns stop, 11 ns until the monitor lets go after the return, the relock |
| enable_a, enable_b | 32.67, 32.42 ns | 7.02, 9.05 | four register writes 8 ns apart |
| whole bench | | 59.43 | |

The two enable events run the same transient, so their CPU times show how much the shared machine moves a figure (29%). The boot saved what it was meant to save: the four runs from zero spent about 7 ns each on their start-ups, and one boot now serves ten events. What the events cost is set by the logic's own handshakes. A register write crosses in about 8 ns even with the wrapper's clk_hk, because the monitor takes a loss after three unanswered clk_hk edges, so clk_hk can't run ahead of the two-flop synchroniser on clk_logic. After a return the monitor waits for two answered handshakes before it lets go of the loss, which takes 11 ns. A carry spends 6.7 of its 9.4 ns on settling, since the loaded codes are far from the boot's and the first tap 8 edges after a load are up to 14 ps off (see Glitch events from the boot's end).

Without the whole cases of R27 (stops that end at the return, no enable events) the bench would still cost about 35 CPU minutes at tt. The cases that remain could be shortened only by losing what they show: loading OUTPUT_ENABLE into the clk_logic side instead of writing it would halve the enable events but leave the register interface unsimulated, a boot at each carry's own codes would save the carries' settling but needs one boot for each code set, and loading the monitor's return would skip the part of the relock that the logic times. The bench is therefore out of reach of its share of 28 CPU minutes for all corners, at about 60 a corner, and the remaining choices are to run the long cases (modes, stops, enable writes) at fewer corners in CI or to move the share from other benches. Neither was made here, and the bench runs every case at every corner.

## The bench with the tracking element

The whole bench at ss on the merged IP (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` at 9a4a3e5, transistors, schematic) took 56.21 CPU minutes and 26 minutes of wall time. The DAC's part of the tracking steps took 23.55 of them. Every DAC step ran with a held run of its own inside track_dac's step_waveforms, and the bench ran each first code held once more, again with its own held run, so the four steps made 14 runs of 45 ns at 1 ps, about 1.5 CPU minutes each. A step read less its held run from the same start is the same figure either way (the moves of the 511 to 512 step over its 20 ns agree to 5e-13 ps), so the bench now makes the four steps and three held runs once each, every one in a pool job of its own, which also keeps the bench at its --jobs.

The DAC's deck then went from a 20 ns start at 1 ps to a 5 ns start at 2 ps, because the held run carries the same release and the same drift of the element. On the 511 to 512 step with its held run, the step's share of the effective vtrkp, period by period over the 20 ns, moved by 1.6 µV at most at ss (0.0017 ps of tap 8 through the line's 1102 ps/V at the lock codes) and by 5.8 µV at ff, where the element drifts most. A run took 0.49 CPU minutes at ss against 1.43.

The whole IP went from 3 to 4 ps. Every event at ss read again at 4 ps against the run at 3 ps (at 55a8286, the boot made again at 4 ps as well):

| Figure | 3 ps | 4 ps |
|---|---|---|
| min_pulse_pct (stop_high) | 39.27 | 39.26 |
| pulse widths, largest change over every event | | 0.045% of T |
| reset_lead_ns | 9.259 | 9.260 |
| clk_logic's shortest cycle, search_step and reset_step | 1815.6 and 1803.8 ps | 1815.6 and 1803.8 ps |
| carry_excursion_ps | 0.6863 | 0.6863 |
| dac_step_tap8_drift_ps (limit 0.3) | 0.091 | 0.071 |
| largest change of the other events' tap 8 drift (limits 20 ps) | | 0.052 ps |
| tap 8's phase error at the boot's end | −24.28 ps | −24.45 ps |

Output edges moved by 1.3 ps at most in absolute time, most of it from the boot's own end, which came 0.8 ps earlier. At tt the DAC step and reset events, made again at 3 ps from the 4 ps boot of the whole bench there (`python3 benches/glitch.py --corner tt_0v70_25c --jobs 2` at f169a14), moved their pulse widths by 0.058% of T at most, the DAC step's tap 8 drift from 0.218 to 0.210 ps and the reset lead by 1 ps.

A 5 ps run of the DAC step event at ss moved its pulse widths by 0.088% of T and tap 8's move by 0.13 ps, twice the changes at 4 ps for another 21% of its CPU time, so the bench stays at 4 ps. The sparse solver is no lever here. With `.options klu` an event run stops at once, because KLU will not take an `.ic` on a node that has no matrix element, and the search_step run, which starts from a few `.ic` lines, took 398 CPU seconds with it against 136 for the bench's whole run of that case without it.

| Run | CPU minutes at 3 ps, 9a4a3e5 | CPU minutes at 4 ps, 55a8286 |
|---|---|---|
| characterisation | 1.95 | 1.87 |
| boot | 1.71 | 1.59 |
| vtrkp sweep | 0.41 | 0.40 |
| DAC's deck | 23.55 | 3.78 |
| dac_step | 2.46 | 1.68 |
| reset | 2.71 | 1.69 |
| modes | 5.95 | 4.72 |
| stop_high, stop_low | 3.41, 3.27 | 2.84, 3.50 |
| enables | 5.91 | 4.85 |
| search_step, reset_step | 2.51, 2.37 | 2.27, 2.05 |
| whole bench | 56.21 | 31.23 |

The wall time fell from 26 to 18 minutes. The two stops run the same transient, and stop_low read more at 4 ps than at 3 ps, because the machine ran other simulations beside the bench. The whole-IP runs now take 25.2 of the 31.2 CPU minutes, and what sets their length is still the logic's own handshakes.

The same bench at the other corners (`python3 benches/glitch.py --corner CORNER --jobs 2`, transistors, schematic) took 33.64 CPU minutes at tt (at f169a14) and 43.00 at ff (at d5d0e2e), the run at ff on a machine whose eight cores were all busy, which put its enables event at 7.49 CPU minutes against 4.27 at tt. The three corners come to about 108 CPU minutes against the share of 28, and the bench stays over its budget.

At ss the boot now sits where the logic's tracking stops at coarse 0, which takes two line-deck sweeps over the DAC code and up to two more boots, and the DAC step event keeps a boot of its own at DAC 511. The whole bench at ss (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` at 3eddcd3) took 25.28 CPU minutes, 14.4 minutes of wall time, with 3.0 CPU minutes in its three boots and 2.31 in its characterisation.
