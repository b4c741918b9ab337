# Code steps with the outputs open

Since the tracking element went into the line, the only code that moves while the outputs are open is the tracking DAC's, one code at a time. The coarse bank moves only with every output gated (architecture, Delay line), so its kick at a bit boundary no longer reaches the ADC. The row bank_step_displacement keeps its meaning, the largest move of an output edge across a code step with the outputs open beyond the step's own settled shift, and the line bench now takes it from the DAC's steps. The binary bank's boundary steps are still printed beside it, as bank_step_gated_displacement_ps and bank_step_gated_min_pulse_pct, and gate nothing.

## DAC steps

The line bench runs the transistor DAC with its fast path open, as the logic leaves it in tracking, at the 2 GHz placement's tracking coarse code and fine 64. It steps the DAC one code up from the placement and back, and across its largest carry, 512 to 511 and back to 512, each code held for 4 ns. Where the placement is at 512 both pairs run in one transient, otherwise the carry runs at the coarse code that brings the line nearest T at DAC 512. The code lines ramp in 20 ps, BANK_STEP_MOMENT_PS after an input rising edge. The first step comes 24 periods after the start. vtrkp and vtrkn are held at the first code's level through 1 Ω for the first six, and the DAC alone drives them after that (failure note: Element control nodes pulled off their level at the start of a line run).

The DAC's slow path has a time constant of the order of 100 ns, so in 4 ns the element moves only a small part of the way to the new code, and the last edge of a hold is not a settled delay. Each output edge is therefore judged against the interval from its delay before the step to that delay moved by the step's settled shift. The settled shift is the difference between two runs of the same length and start, held at the old and the new code with the fast path closed, so the line's own settling from the bench's start drops out of it. The delay before the step is a straight line through the last six edges ahead of it, carried on through the hold, because at ss the falling output edges still crept by 1.5 ps between the 10th and the 30th period after the start while vtrkp and vtrkn stood within 0.1 mV. An edge outside the interval is displaced by its distance from it, and a cycle that loses or gains an edge counts a whole period, as for the bank.

| Figure | Meaning |
|---|---|
| bank_step_displacement_ps | largest displacement over the DAC steps and every output, held to 3 ps by the row bank_step_displacement |
| bank_step_min_pulse_pct | narrowest output pulse over the DAC steps |
| dac_code_step_ps | tap 8's move for one code up from the placement, from the two settled runs |
| dac_step_cpu_s | CPU time of the DAC-step runs and their settled runs |

DAC_STEP_RESULTS

## Binary bank steps, with the outputs gated

The line bench steps the coarse code across each bit boundary (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32), up and then down, at fine code 0, in one transient. Each code is held for five input periods, and a boundary that is entered from another code is reached by a jump that is held the same way but not measured. The code lines ramp in 20 ps, and the middle of the ramp falls BANK_STEP_MOMENT_PS after the input's rising edge. A boundary whose codes lose their edge at 2 GHz (31 to 32 at ss) is run again at 1 GHz, as the coarse sweeps are.

Every edge is read at the buffer outputs out0 to out8, rising and falling, at vdd/2. For tap k and a step, the delay of each edge is taken from the input edge of its own cycle. The settled delay before the step is that of the last edge before the code lines start to move, and the settled delay after it is that of the last edge of the hold. An edge in the hold whose delay lies outside the interval between the two is displaced by its distance from the interval, and an edge inside it counts zero. A cycle that loses its edge, or gains one, counts as displaced by a whole period. The narrowest pulse is the narrowest high or low pulse of each output that ends within the hold, in percent of the input period.

For example, if tap 8 sits at 411 ps before the step and 426 ps after it, an edge at 420 ps counts zero and an edge at 359 ps counts 52 ps.

After a step across 31 to 32 the delay keeps creeping by 0.1 to 0.5 ps a period for several nanoseconds while the off bits' plates settle, so the last edge of a hold is the closest we get to the settled value. The last two edges of each hold must agree to within 3 ps, or the step fails as not settled. The line settles from its initial state for ten periods before the first step, because at ss the falling edges still crept by 3 ps a period after six.

| Figure | Meaning |
|---|---|
| bank_step_gated_displacement_ps | largest displacement over every step and output |
| bank_step_gated_min_pulse_pct | narrowest pulse over every step and output |
| bank_step_gated_cpu_s | CPU time of the bank-step run, printed for the CI budget |

The bench prints a line for each step with its boundary, direction, displacement, worst output and narrowest pulse. The element sits at DAC 0 for these steps, as it does while the search moves the coarse code.

### Results on the binary bank

All figures are from schematic (transistor) runs.

| Step | tt | ss | ff |
|---|---|---|---|
| 3 to 4 up | 4.21 ps, 46.98% | 4.49 ps, 45.10% | 1.90 ps, 47.97% |
| 7 to 8 up | 10.37 ps, 45.67% | 16.99 ps, 42.69% | 5.51 ps, 47.12% |
| 15 to 16 up | 25.04 ps, 42.72% | 47.36 ps, 32.31% | 11.61 ps, 45.89% |
| 15 to 16 down | 13.88 ps, 44.03% | 30.98 ps, 36.53% | 6.98 ps, 46.58% |
| 31 to 32 up | 56.86 ps, 43.14% | 107.1 ps, 35.54% (1 GHz) | 31.21 ps, 42.20% |
| 31 to 32 down | 37.08 ps, 44.62% | 85.44 ps, 37.47% (1 GHz) | 20.46 ps, 43.84% |
| largest displacement | 56.86 | 107.1 | 31.21 |
| narrowest pulse | 42.72 | 32.31 | 42.20 |

These figures were made before the element went into the line, when they were bank_step_displacement_ps and bank_step_min_pulse_pct and held the row. With the step at 90 ps, the worst moment of the later sweep, the line bench in the clean-clone CI run at fc7d788 gave 57.89, 107.3 and 30.73 ps and 42.25, 31.0 and 42.29% at tt, ss and ff, for 179.6, 162.4 and 186.2 CPU seconds of bank steps.

Every column is from the whole line bench (`benches/line.py --corner ...`) with the step at 80 ps, tt and ss at ffb8f6e and ff at 30255ec, which only moved a pulse that ends after a hold to the next step. The bank-step runs cost 176.4, 136.9 and 144.9 CPU seconds of the bench's 14.33, 11.96 and 9.821 CPU minutes. The bank-step run alone with the step at 150 ps gave 101.9 ps and 33.52% at ss (bench of 9f51839 with ten periods from the start) and 28.88 ps and 42.71% at ff (d1f4d04). The steps up across 7 to 8, 15 to 16 and 31 to 32 miss the 3 ps row at every corner, 3 to 4 up misses it at tt and ss, and each step down kicked less than the same step up.

The kick depends on the codes held before the step, because the off bits' plates keep their history. At tt the step from 31 to 32 at 80 ps read 56.86 ps after a jump from 15 (the bench) and 49.32 ps in the sweep of the moment, which alternates 31 and 32. At 150 ps it read 69.70 ps after 30 (every transition) and 48.83 ps in the sweep.

### make bank-steps

`make bank-steps CORNER=... JOBS=...` runs every single-code step from 0 to 63, up and down, in six transients that walk a block of eleven codes up and back, then sweeps the moment of the step over half a period in 10 ps steps, up and down at every moment, at the bit boundary that moved an edge furthest. `BOUNDARY=31 BOUNDARY_PERIOD=1000` skips the transitions and sweeps the step from 31 to 32 at a 1 GHz input. The tables are written to doc/bank_steps, each with the command and commit that made it in its header.

| Table | Run | Worst displacement | Narrowest pulse |
|---|---|---|---|
| tt_0v70_25c_transitions.csv | every transition at tt, step at 80 ps, at cd00a8c | 70.64 ps, 31 to 32 up | 29.61%, 31 to 32 up |
| tt_0v70_25c_moments.csv | 31 to 32 at tt, 0 to 240 ps, at cd00a8c | 51.92 ps at 90 ps, up | 35.72% at 160 ps, down |
| ss_0v665_105c_moments.csv | 31 to 32 at ss at 1 GHz, 0 to 490 ps, at ffb8f6e | 102.0 ps at 0 ps, up | 35.68% at 490 ps |

The tt run (`make bank-steps CORNER=tt_0v70_25c JOBS=6`) took 32.52 CPU minutes and the ss sweep 23.87. At tt the steps up across 31 to 32 moved an edge by 44.55 to 51.92 ps at every moment of the sweep, as expected of a bank whose lines change under a high rail at any moment, and the bench keeps the worst, 90 ps, as BANK_STEP_MOMENT_PS. The figures in the table of results above were made with the step at 80 ps, the worst moment of an earlier form of the sweep. Four steps of the tt transitions, 47 to 48 and 48 to 49 up and back, failed as not settled (out8 4.0 to 4.5 ps apart over the last two edges), so they have no figure. The steps between codes 51 and 63 lost an edge at 2 GHz at tt and were measured at 1 GHz.

The ss sweep was made before two later changes to the measurement: it started six periods from the start instead of ten, and its pulse column charged a pulse to the step whose hold it began in. It has not been run again. The sweep at ff failed in one of its two runs with a time step too small at 50.6 ns on the input driver's node dp, during the moments from 0 to 120 ps, and its table is not in the project.
