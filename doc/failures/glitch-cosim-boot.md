# Shim time reversals and a stalled step in the glitch bench's boot

The glitch bench boots the logic on a clock of its own during the first 3 ns of each run, while the IP settles from zero volts. With a 10 ps boot clock the first run at tt stopped the log with `Error: time reversal (7.08e-10->7.065979132e-10) in Icarus Shim VPI!`, and the project's run check failed it although the transient went on to its end. Icarus can't step back when ngspice rejects a step just after one of the wrapper's own timer events, and the boot makes one every 5 ps.

The boot clock is now 20 ps, as in the loop bench's wrapper, and the bench lets a reversal through when it falls before the hand-over at 3 ns, because nothing is measured there and the analog is still settling. After the hand-over a reversal passes only when it is under a picosecond, as in the mismatch bench. At 3 ps steps the runs at tt still show two or three reversals of about 1.5 ps, all in the boot.

The same run with a 1 ps largest step stopped at 3.1 ns with `Timestep too small ... trouble with node "abridge_out#branch_1_0"`, on an input edge of the PWL source. A run that stalls this way is now made once more with a step a fifth smaller, and it fails if that stalls too.
