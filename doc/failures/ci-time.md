# CI time over its aim

CI builds everything, runs the tests and then the whole sign-off, which runs every bench at every corner and then every planted fault. We aim at 45 minutes on the eight cores of a CI machine. The clean-clone run at c676ab9 took about 93 minutes: the sign-off's spec check 3887 s and its three faults 1543 s.

## Where the time goes

The CPU minutes of that run's benches, from the table that `.ci/run` prints:

| Bench | Runs | CPU minutes in all |
|---|---|---|
| glitch | tt, ss, ff | 98.4 |
| loop | tt, ss, ff | 96.0 |
| mismatch | tt, 30 seeds | 74.9 |
| line | tt, ss, ff | 35.5 |
| outbuf | tt, ss, ff | 28.9 |
| sampler | tt, ss, ff | 26.0 |
| detector | tt, ss, ff | 23.9 |
| model | tt, ss, ff | 22.9 |
| div4, jitter, logic, bias | | 18.7 |
| in all | | 425 |

The flow bench adds about 32 CPU minutes (its ORFS run at e19d98f's configuration). The faults rerun their rows' benches: the glitch bench at three corners (about 98 CPU minutes), the model bench at three corners, the logic bench and the flow bench.

## Attempts

1. The benches with the most CPU time were made cheaper in their own right. The glitch bench went to 3 ps steps and shorter stops (32.4 CPU minutes at tt alone, 30.1 to 37.7 a corner in CI, see "Glitch bench over its CPU budget"), and the mismatch bench to 2 ps steps (35% faster) and eleven reference cycles a seed, 55.4 CPU minutes at tt alone (see "Mismatch bench over its CPU budget").
2. The glitch and mismatch benches run their cases in worker processes, so their wall time nears that of their longest case. Under CI this moved the spec check's end from the mismatch bench to the loop bench.
3. The sign-off starts the benches with the largest `minutes` first, so the loop bench (50 minutes of wall time in CI) starts at once and sets the length of the spec check.

## Analysis

With perfect packing, 457 CPU minutes of benches on eight cores take 57 minutes, and the faults then need at least the length of one glitch run under load, about 25 minutes. CI can't come under about 80 minutes with the runs that the specification asks for. The aim of 45 minutes would need the glitch, loop and mismatch benches at about a third of their present cost, which 3 ps steps, shorter runs and fewer cycles have already taken as far as the accuracy of their rows allows.

## Run with the twelve-stage line and the larger detector

The clean-clone CI run at a07d909 (`CI=true bash .ci/run`, eight cores, shared documents beside the clone) took 61 minutes: a signoff run of 3591 s, of which 2411 s for the spec check and 1180 s for the faults. The spec check's bench runs sum to 289.8 CPU minutes, with the mismatch bench at 48.9, each loop run at 20.1 to 22.4 and each glitch run at 19.3 to 23.4. The glitch runs take less than the 30.1 to 37.7 CPU minutes of the run at c676ab9, although the line has two more stages, and the cause was not looked into. The faults' CPU time is not printed by `.ci/run`, so the whole sign-off's sum against the 360 CPU minutes is not known yet.

## Run with the long-gate stage

The clean-clone CI run at 07b49d5 (`CI=true bash .ci/run`, eight cores, shared documents beside the clone) took 41.5 minutes: a signoff run of 2453 s, of which 1647 s for the spec check and 806 s for the faults. During the last few minutes of the faults one line bench of a branch ran beside it. The spec check's bench runs sum to 193.0 CPU minutes, the first sum that holds every bench, with the mismatch bench at 30.95, each loop run at 13.1 to 14.3 and each glitch run at 12.9 to 15.9 CPU minutes. The long-gate stage's line is cheaper to simulate than the four-fold stage's: the loop's transistor run costs 7.9 to 8.5 CPU seconds a reference cycle against 10.1 to 11.2 with the four-fold stage (clean-clone CI run at 6c8a756). The faults' reruns still print no CPU time, so ci_time stays open until they do and the whole sum can be held against the 360 CPU minutes.

The report at the end of `.ci/run` (benches/ci_times.py) now reads the faults' reruns as well: they do print their cpu_minutes, in build/signoff/cacsam/faults/NAME/run/spec/, where the earlier loop did not look. It prints each run's wall minutes against its bench's limit and the sum against the 360 CPU minutes. The clean-clone CI run at 3e2724d (`CI=true bash .ci/run`, eight cores, nothing else running) took 42.5 minutes, with a signoff run of 2513 s (spec check 1708 s, faults 804 s), and printed 199.34 CPU minutes for the spec check and 62.62 for the faults, 261.96 for the whole sign-off against 360. The largest wall time against its limit was the line bench at tt, 23%. Both aims of the sign-off's budget are met there, and ci_time has left the open items.


## Budget of 200 CPU minutes

A submission must pass CI within 120 minutes on a machine that may have two cores, so the whole sign-off now has a budget of 200 CPU minutes and aims at 160 (the architecture, Verification). The run at 3e2724d was over it by 62 CPU minutes, of which the output-gate fault's three glitch reruns took about 42.

The output-gate fault now reruns the buffer bench. Its patch (the gate takes oe straight from the logic instead of the resynchronised en) was applied to a copy of the tree at 5caea64 and `python3 benches/outbuf.py --corner CORNER` was run there at each corner, one run at a time on a shared machine. The buffer bench steps oe across the period and at the tap edges, and its narrowest pulse falls far below the 40% of outbuf_min_pulse at every corner, so the fault's entry names that row.

| Corner | min_pulse_pct | runt_count | gate_errors | cpu_minutes |
|---|---|---|---|---|
| tt_0v70_25c | 10.56 | 0 | 0 | 15.33 |
| ss_0v665_105c | 12.03 | 0 | 0 | 5.11 |
| ff_0v735_m40c | 0 (two runts) | 2 | 0 | 5.59 |

The three reruns take 26.03 CPU minutes against about 42 for the glitch bench's. At tt the bench also makes its 20 mismatch seeds at two vddl, about 10 of the 15.33 CPU minutes, because a fault reruns the whole bench of its row. outbuf_runts is missed only at ff, and outbuf_gate_errors at no corner, because the bypassed gate opens and closes at once and never late.

benches/ci_times.py now holds the sum against the budget of 200 and the aim of 160 and prints the two-core wall estimate beside it: half the CPU sum, plus the wall time of CI's set-up, build and tests before the sign-off starts. .ci/run must measure that time from its own start and pass it in seconds as `--setup-seconds`. Without it the script prints its table and fails. .ci/run passes the seconds from its own start to the sign-off's.

The flow bench took 22.00 CPU minutes at 5caea64's configuration and 20.72 with the floorplan and placement sized for its 396 registers, every row still met (see "Logic flow's CPU time"). About 12 of those minutes are the detailed router's passes over the block, which none of the floorplan settings tried made cheaper.

With these two changes the run at 3e2724d would have come to about 243 CPU minutes (261.96 less about 16 for the output-gate fault and 2.6 for the flow bench's two runs, in the spec check and under its fault), so the whole sign-off is still over its budget of 200, and the remaining savings must come from the glitch, loop and mismatch benches. No CI run has been made with them yet.

## Run with the step window, the model's vddl lag and the glitch bench's whole cases

The clean-clone CI run at 3cb0b12 (`CI=true bash .ci/run`, eight cores, shared documents beside the clone, nothing else running) passed in 99 minutes: a signoff run of 5909 s, with the spec check 4664 s and the faults 1244 s, and SIGNOFF OPEN with only the two carry rows failing. benches/ci_times.py printed 602.24 CPU minutes for the spec check and 74.81 for the faults, 677.05 in all against the budget of 200, and a two-core estimate of 339.5 minutes. So on a two-core machine CI would not land, and ci_time stays in the open items.

| Bench | Runs | CPU minutes in all | Wall minutes, longest run |
|---|---|---|---|
| glitch | tt, ss, ff | 209.9 | 43.5 |
| loop | tt, ss, ff | 85.4 | 50.3 |
| mismatch | tt | 77.8 | 43.0 |
| line | tt, ss, ff | 67.1 | 34.5 |
| model | tt, ss, ff | 36.5 | 18.8 |
| outbuf | tt, ss, ff | 32.2 | 25.0 |
| sampler, detector | tt, ss, ff | 50.5 | 11.9 |
| flow | | 23.8 | 31.1 |
| jitter, div4, bias, logic, reset | | 19.0 | 13.7 |
| faults | four | 74.8 | 17.9 |

Two things drove the sum up. The glitch bench now runs eleven events at every corner (the relock after each stop, two enable events and the model's carries), 67 to 75 CPU minutes a corner against 13 to 16 before, and the loop bench's window runs through the recovery, 104 to 123 reference cycles against 64. And the run was loaded far harder than the one at 3e2724d, because the glitch and mismatch benches each start three or more simulations inside one of the sign-off's eight slots. The block benches, whose decks did not change, show the load: the mismatch bench read 77.83 CPU minutes against 30.95 at 07b49d5, for the same figures to the last digit. CPU time on this machine therefore grows with the load, and the sum in a run is not a fixed cost of the benches.

The wall time is what sets whether CI lands on the machine it runs on. On eight cores it was 99 minutes against the 120 allowed, with the spec check ending on the glitch bench at ff, which the sign-off started 32 minutes in. The line and detector benches used 46% and 48% of their limits, so those went to 90 and 30 minutes to keep 2.5 times their wall time.

The attempts of this round were the output-gate fault on the buffer bench (26 CPU minutes of reruns against about 42 on the glitch bench), the flow sized for its 396 registers (20.72 against 22.00 CPU minutes, a saving inside the load's spread), the loop's transistor run at a 3 ps step (2.17 times less CPU time than at 1 ps, failure note "Step window too short to show the recovery") and one glitch boot a corner (failure note "Glitch bench over its CPU budget"). The levers left are the glitch bench's long cases, which are set by the logic's register and monitor handshakes, a bench of its own for the buffer's gating so that the output-gate fault does not rerun its mismatch seeds, and fewer simulations at once than cores, which would bring the CPU time of each run back toward its figure on an idle machine.

## Run at 80076a1

The clean-clone CI run at 80076a1 (`CI=true bash .ci/run`, eight cores, nothing else running) took about 51 minutes, with a signoff run of 2974 s. benches/ci_times.py printed 306.02 CPU minutes for the spec check and 38.09 for the faults, 344.11 in all against 200, and a two-core estimate of 172.7 minutes against CI's 120. The benches printed the same figures as the run at 3cb0b12, whose 677.05 CPU minutes were taken while other simulations ran beside CI, so about half of that sum was load. The line bench's new bank steps cost 3.2 to 3.6 CPU minutes a corner (bank_step_cpu_s 191.3 to 218.3). The mismatch bench (40.04), the three glitch runs (105.28) and the three loop runs (44.25) still lead.

The next clean-clone run, at fc7d788 with the bank steps at 90 ps, took about 49 minutes with a signoff run of 2775 s, and printed 282.88 CPU minutes for the spec check and 35.78 for the faults, 318.66 in all, with a two-core estimate of 160.1 minutes. The spread between the two runs, 26 CPU minutes on the same benches, is the machine's own.

## Run at dc3e546

The clean-clone CI run at dc3e546 (`CI=true bash .ci/run`, eight cores, nothing else running) ended in SIGNOFF FAIL after a signoff run of 9090 s. The spec check took 5485 s and failed exactly the rows in signoff/pending. The detector-swap fault reruns the model bench at tt, ss and ff one after another, and at 25.7, about 20 and more than 19.5 minutes a run it passed the sign-off's 60-minute time-out, so the faults check errored although tt and ss had printed harmonic_locks 8192. benches/ci_times.py printed 697.85 CPU minutes for the spec check and 94.39 for the faults. Benches whose decks did not change read about twice their CPU of the run at 5856efc (glitch 53.9 to 63.6 a corner against 25 to 34, mismatch 85.4 against 41.5), and a line-deck run of 30 reference cycles at ss took 1.35 CPU minutes on the same day with the machine idle, as before, so the doubling is not the cost of the decks themselves; the load and the machine on that day are the likely causes, and neither was measured apart. The search bench (24.3 CPU minutes over three corners) and the model bench's marks of lost codes (5.1 to 6.0 a run) are new in this run. Fix in the configuration: patience 5, so that the fault's time-out is 100 minutes, 1.5 times its 65 minutes on that day. It has not been through a CI run, and at that day's speed the whole run stays over CI's 120 minutes.

## Side-by-side runs and the order of the benches

The run at dc3e546 showed two causes of its length. The spec check is bound by the benches' CPU time, and the faults check by the benches that a fault reruns at three corners one after another. The glitch bench's reset event took 2.86 CPU minutes on the idle machine the next day against 3.85 in that run, so the machine itself had become slower, and the load adds the rest.

Changes, each printing the same figures as before:

- The model bench runs its independent simulations side by side (`--jobs`, default 3): the marks, detector, sampler and the bands' first run start together, the last on first codes hinted per corner and kept only when the marks give the same codes. vddl's time constants and the element start on the hinted bands, and the RTL cases and the harmonic sweep run in parallel. At ss it took 1241.6 s of wall time serially, 566.5 s side by side and 434.0 s with the hinted bands, and 456.2 s at tt with the hint, each on a machine loaded with other runs (branch runs at b13c6dc, c369aeb and e2fc82e).
- The buffer bench runs its nominal chain and its mismatch batches side by side (`--jobs`, default 3): 351.9 s at tt against 16.4 minutes in the CI run.
- The flow's router takes four threads. It printed the same figures as with one, in 721.7 s of wall time.
- The project's rows come in the order of their benches' length, so the sign-off starts the buffer and search benches before the shorter block benches.
- The line, loop, mismatch and DAC benches get limits of 2.5 times their wall time in the CI run at dc3e546.

Two trials were not kept. The search bench with each period's search in its own runs read delays up to 0.5 ps apart from the shared runs, because vddl carries the codes before it, and took 40% more CPU time. The line bench with its runs side by side is not needed in CI, because it starts at once and ends well before the spec check does, and extra workers there only add load.

The clean-clone CI run at 45ee04b (`CI=true bash .ci/run`, eight cores, nothing else running) passed in about 116 minutes, with a signoff run of 6847 s: the spec check 5179 s and the faults 1667 s, SIGNOFF OPEN on exactly the rows in signoff/pending. benches/ci_times.py printed 683.05 CPU minutes for the spec check and 130.14 for the faults. The detector-swap fault's model reruns took 10.3, 19.4 and 17.3 minutes at ss, tt and ff, one after another, and the flow fault 11.9. The margin to CI's 120 minutes is about 4 minutes, so a slower day would still miss it. The levers left are CPU cuts in the glitch, line, loop and mismatch benches themselves. Two are known: the line bench simulates the same deck twice at every corner (line_placed_nominal_0 and line_dac_settled_0), and its coarse sweeps are one chain that a side-by-side line bench would leave as its length.

## Run store and the buffer's mismatch bench

The submission at 9cd02ed missed CI's 120 minutes on the machine that ran it: its spec check took 5691 s against 5179 s in the run at 45ee04b, and the faults check, about 28 minutes in that run, did not end in time. The faults check's length was the detector-swap fault's model reruns, one corner after another, about 9 minutes each; the output-gate fault's buffer reruns took 15.6 minutes and the flow fault's 11.9. The earlier report gave 19.4 and 17.3 minutes for two of the model reruns because the sign-off writes every corner's command.log.cmd when a fault starts; benches/ci_times.py now starts each of a fault's reruns at the end of the one before it.

Fixes:

- Every ngspice run goes through a store of finished runs (benches/sim_cache.py), keyed by the deck with its included files' text in place, cut to the subcircuits that its instances reach, and by the simulator, its start-up file and the compiled models. The detector swap changes only cacsam_bbpd, so the model bench's line, element, vddl and drift decks are read back from the spec check's runs, and only the detector's runs and the RTL are simulated. At tt the faulted model bench took 170 s of wall time against about 9 minutes and printed every figure of the faulted run in the CI run at 45ee04b, harmonic_locks 8192 among them (`CACSAM_SIM_CACHE=/tmp/store_verify python3 benches/model.py --corner tt_0v70_25c`, first on the clean tree, then on a copy with the fault's patch applied). The clean run with the store printed every figure of that CI run too. In the spec check the store also serves the jitter bench's placement runs, which are the loop bench's at ss, and the line bench's deck that it runs twice at every corner.
- The buffer bench's 20 mismatch seeds are a bench of their own at tt (outbuf_mismatch, `outbuf.py --mismatch-only`, holding outbuf_delay_sigma), so the output-gate fault reruns only the gating runs. At tt the gating runs took 288 s and the seeds 294 s with three side by side, each printing the figures of the CI run (min_pulse_pct 47.95, delay_sigma_ps 0.4212).

Neither change lowers the spec check's CPU time by much: it stays bound by the glitch, line, loop and mismatch benches' transistor runs, over 80% of whose time is in the kit's compiled transistor model (perf on a line-bench deck: 59% in bsimcmg.osdi and 25% in libm). Eight copies of that deck side by side took 1.3 times its CPU time alone, and sixteen no more than eight, so the CPU sum of a CI run is about 1.3 times that of the same runs one at a time.

The clean-clone CI run at 99fd2ca (`CI=true bash .ci/run`, eight cores, nothing else running) passed in about 110 minutes, with a signoff run of 6403 s: the spec check 5638 s and the faults 764 s, SIGNOFF OPEN on exactly the rows in signoff/pending. The faults check took 12.7 minutes against 27.8 at 45ee04b. The detector-swap fault's model reruns took 2.9, 3.5 and 3.9 minutes at ss, tt and ff, the flow fault 10.2 and the output-gate fault's gating reruns 3.7, 4.5 and 4.3. The jitter bench read 6.79 CPU minutes against 13.05, its placement runs coming from the loop bench's. benches/ci_times.py printed 745.98 CPU minutes for the spec check and 69.84 for the faults. The block benches whose decks did not change read about 20% more CPU time than the day before (glitch at tt 59.79 against 48.86, mismatch 89.84 against 74.95), so the spec check took 94 minutes against 86. Its start order follows the specification's rows, so the line, loop and mismatch benches and the glitch bench at tt start first, and the glitch bench at ss and ff as slots free. The line, loop, mismatch and logic benches' limits went to 180, 145, 130 and 15 minutes, 2.5 times their wall time in this run.
