# Shim time reversals and a stalled step in the glitch bench's boot

The glitch bench boots the logic on a clock of its own during the first 3 ns of each run, while the IP settles from zero volts. With a 10 ps boot clock the first run at tt stopped the log with `Error: time reversal (7.08e-10->7.065979132e-10) in Icarus Shim VPI!`, and the project's run check failed it although the transient went on to its end. Icarus can't step back when ngspice rejects a step just after one of the wrapper's own timer events, and the boot makes one every 5 ps.

The boot clock is now 20 ps, as in the loop bench's wrapper, and the bench lets a reversal through when it falls before the hand-over at 3 ns, because nothing is measured there and the analog is still settling. After the hand-over the wrapper's own events are the delayed code lines and the clk_hk edges, and the modes run at tt with 3 ps steps showed reversals of 1.15, 1.23 and 1.32 ps on them. Such a reversal moves a stimulus edge that is placed to tens of picoseconds, and every figure is read from the waveforms, so a reversal after the hand-over passes when it is no longer than the run's largest step. The first version held it to 1 ps as the mismatch bench does, and failed that run.

The same run with a 1 ps largest step stopped at 3.1 ns with `Timestep too small ... trouble with node "abridge_out#branch_1_0"`, on an input edge of the PWL source. A run that stalls this way is now made once more with a step a fifth smaller, and it fails if that stalls too.
