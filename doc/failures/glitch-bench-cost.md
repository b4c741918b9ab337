# Glitch bench over its CPU budget

The glitch bench simulates the whole analog IP with the logic in d_cosim, in four runs that each start from zero volts, boot the logic into lock and make a carry before their own events (see the bench's own description). The architecture planned 5 CPU minutes a corner for it and the bench was asked to stay under 8, because CI runs it at every corner and again under the output-gate fault.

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

The runs go to worker processes (three at a time by default), which brings the wall time near that of the modes run but leaves the CPU time as it is. The modes run is long because each register write needs three logic cycles to cross and the gated coarse change waits four more for every gate to close, and these are the logic's own timings.

This is the first recorded attempt. The remaining choices are to drop cases from the CI run and keep them in a make target, or to take the CPU time as it is. Neither was made here, and the bench runs every case in CI.

## Attempts

1. The largest time step went from 0.8 ps to 3 ps (`python3 benches/glitch.py --corner tt_0v70_25c --runs reset --step 3`). The reset run at tt fell from 21.9 to 6.9 CPU minutes with the pulse widths within 0.048% of T of the 0.8 ps run. The whole bench still took 32.4 CPU minutes at tt.
2. clk_hk was held by the wrapper and sped up once clk_logic had been still for 3 ns, so a register write crosses in three logic cycles and a stop of 6 ns finds the loss. Each stop run fell from 20.5 ns to about 10 ns of transient, and the whole bench to 31.4 CPU minutes at ss.
3. The runs end on the wrapper's done line, and the modes run sends its coarse change one step before the slew ends, which saved 3 ns of the 46 ns modes run. The clean-clone CI run at c676ab9 then read 30.1, 30.6 and 37.7 CPU minutes at tt, ss and ff.

## Analysis

A reference cycle of the whole IP costs about 8 CPU seconds at tt with 3 ps steps, because every one of the 830 devices is simulated at every step. The four runs must each boot the logic into lock and make a carry before their own events, which takes about 20 ns, so the four start-ups alone cost about 80 ns, or 160 reference cycles and 21 CPU minutes. The 8 CPU minutes asked for would buy 60 reference cycles in all. The bench is therefore out of reach of its CPU budget with the cases it must run, and the remaining choices are to run fewer cases in CI or to accept its cost.
