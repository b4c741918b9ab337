# Glitch events from the boot's end

The glitch bench boots the whole IP once a corner and starts every event from that boot's end (see the bench's own description). The boot run keeps every node from 7.5 ns on, and the bench takes the node voltages of its last time point, with the logic's state that the wrapper dumps at the same moment, as the start of each event run. Three things went wrong on the way, and the method was then checked against runs made from zero volts.

## Device-internal nodes

The BSIM-CMG devices add two internal nodes each through OSDI (NAME#di and NAME#t), 1894 of the 2538 node voltages of the whole deck, and ngspice takes no `.ic` on them ("IC on non-existent node ... ignored"). A short check at tt took the state of a run from zero volts at 300 ps and went on from it in two ways, against the same run carried on to 600 ps:

| Start | tap 0 at the start | vddl at the start | vddl 3 ps later | vddl 100 ps later |
|---|---|---|---|---|
| the run itself | 0.7003 V | 0.5488 V | 0.5513 V | 0.6059 V |
| `.ic` on the 644 other nodes, no `uic` | 0.7003 V | 0.5488 V | 0.5514 V | 0.6069 V |
| `.ic` on every node, `uic` | 0.6116 V | 0.5379 V | 0.5383 V | 0.5973 V |

With `uic` the internal nodes start at zero and kick the circuit. Without it ngspice holds every given node in its operating point and solves only the internal ones, which converges at once, so the event runs start that way. The whole IP has no operating point of its own (see No operating point for the whole IP), but with every other node held it needs none.

## Logic outputs at zero in the operating point

The first event run (carry_down_125 at tt, with the bench's boot and event functions called on their own) failed with "too few tap 8 edges on one side of the carry". The d_cosim outputs are 0 in the operating point, so every code line, enable and the chip reset pin started at 0 V and rose over the bridge's 20 ps ramp (c4 read 0.106 V at 5 ps and 0.631 V at 20 ps), and the first coarse change was read 10 ps into the run. Each line from the logic now goes through a source that holds the line's value of the boot's end until 30 ps and then follows the bridge over 20 ps. In the boot the sources follow the bridge from the start.

## A boot at the end of the fine range

The first boot locked at the coarse code of the carry down with the fine code ramped to 3, so that the carries down would start from settled analog. On the divider's clock the fine code went on to 1 with the filter's a2 at −233, because the delay at coarse 21 and fine 3 was still about 3 ps long at tt. The lock detector counts only while |a2| is at most 96, so the relock after a stop never came (the stop event in Icarus alone, with an ideal clk_logic and the boot's dumped state, stayed unlocked to 60 ns). The boot now locks at fine 64, at the coarse code whose delay there is nearest T, and every carry loads its codes.

Codes loaded far from the boot's leave vddl and the bank settling. In the carry up at code delay 0 at tt (tree of 2c77181), loaded at coarse 16 and fine 124 from the boot at coarse 21 and fine 1, tap 8 sat 13.78, 6.28, 2.38, 1.12 and 0.64 ps from its final phase on the edges 0.5 to 2.5 ns after the load, and the carry two divider edges after the load read +3.18 ps. A carry now waits four divider edges (about 6.7 ns) after its codes are loaded.

## Pulses of the load itself

The whole bench at ss (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 3` at b92f51d) read a narrowest pulse of 43.07%, in both carries up. The narrowest pulses of carry_up_0 (42.67 to 43.40% on ph3 to ph8) all came in the first 0.33 ns, while the codes of the load settled 60 fine codes and three coarse codes away from the boot's, a jump that the logic never makes. Around the carry the narrowest pulse was 45.23%. A carry from codes far from the boot's now counts its pulses from five periods before its coarse change, and every output must still toggle from the start. The same waveforms read again with the bench's analysis at 2529407 give 44.66% at ss (stop_high) and leave tt as it was (45.89%, stop_high).

## Check against runs from zero volts

The same carries were made from zero volts with the bench as it stood before (`python3 benches/glitch.py --corner tt_0v70_25c --runs reset --carry-only --jobs 1` for the carry up at code delay 0, `--runs modes` for the carry down at T/4, at 5caea64), whose boot ramps the fine code to the carry's codes on the wrapper's clock and makes the carry about 3.4 ns after the hand-over. Both are set against the same events of the whole bench (`python3 benches/glitch.py --corner tt_0v70_25c --jobs 3` at 62926d1, boot at coarse 19 and fine 64). Transistors, schematic, 3 ps largest step. The edges were compared from the runs' waveforms with the bench's own measurement functions in a short script that is not kept.

| | Carry up, T·0 | | Carry down, T/4 | |
|---|---|---|---|---|
| | from zero | from the boot | from zero | from the boot |
| codes before and after | 16/124 to 17/108 | 16/124 to 17/108 | 21/3 to 20/67 | 21/3 to 20/67 |
| tap 8 error on the 4 edges after the carry (ps) | −1.39, 2.58, 4.49, 4.89 | −1.67, 2.44, 4.36, 4.77 | −3.78, −7.89, −8.86, −9.13 | −3.91, −8.02, −8.98, −9.23 |
| tap 8 error on the edge before (ps) | −0.94 | −1.22 | −3.63 | −3.79 |
| narrowest pulse | 46.89% | 46.87% | 47.51% | 47.50% |
| excursion as each bench reads it (ps) | +5.44 | +5.96 | −5.68 | −5.47 |

Aligned on the coarse change, the ph1 to ph8 edges from 2 ns before to 2.5 ns after it differ by 0.86 ps at most (carry up) and 0.41 ps (carry down), and the pulse widths by 0.081% and 0.061% of T. Tap 8 follows the carry in both starts to 0.15 ps. The excursions differ by more because the two benches take the phase before the carry differently: the run from zero averages every tap 8 edge from the hand-over, over which tap 8 was still drifting (from +0.21 to −0.94 ps in the carry up), while the bench now averages the four edges before the carry, over which the run from the boot is flat (−1.13 to −1.22 ps).

A run whose loaded state is wrong fails: the codes on the lines 100 ps into an event must be the loaded ones, every output must toggle after the start and after each reopening, an event at the boot's codes must start with tap 8 within 2 ps of its phase at the boot's end, the wrapper reports a loaded state out of lock or with a gated output, and the boot must stop within 60 ps of its state dump.
