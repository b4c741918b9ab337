# Coarse runs stalling at ff

At 9a4a3e5 the line bench stopped at ff_0v735_m40c in its second DAC-0 coarse run (codes 42 to 45, fine 0, the transistor DAC at code 0 with its fast path closed). At 2.73 ns, 0.7 ns after the hold on vtrkp and vtrkn was released, ngspice reported singular matrices at the internal drain nodes of the element's devices and stopped with "Timestep too small" on the input driver's node dp. The deck failed the same way when it was run again by hand, and also with gear integration. It ran to the end with a largest step of 4 ps or 3 ps, and also with no hold at the start. This is the same stop on dp at ff that the notes on the bench time step and on the stage's mismatch record, and its cause was not traced there either.

Fix: the deck takes its largest step from the parameter max_step (5 ps), and the bench makes a run that stalls once more at 4 ps. It prints a line when it does so, and a run that stalls again still fails. The run before it (codes 41 to 44), which passed at 5 ps, read 0.24 to 0.36 ps shorter at 4 ps, so a figure that mixes the two steps can be off by that much.
