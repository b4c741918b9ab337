# Coarse runs stalling at ff

At 9a4a3e5 the line bench stopped at ff_0v735_m40c in its second DAC-0 coarse run (codes 40 to 43, fine 0, the transistor DAC at code 0 with its fast path closed). At 2.73 ns, 0.7 ns after the hold on vtrkp and vtrkn was released, ngspice reported singular matrices at the internal drain nodes of the element's devices and stopped with "Timestep too small" on the input driver's node dp. The deck failed the same way when it was run again by hand, with gear integration and with a 0.5 ps smallest step. It ran to the end with a largest step of 4.9, 4.8, 4.5, 4 or 3 ps, and also with no hold at the start. This is the same stop on dp at ff that the notes on the bench time step and on the stage's mismatch record, and its cause was not traced there either.

The first fix ran a stalled run once more at 4 ps. The line then read 0.24 to 0.36 ps shorter than at 5 ps (codes 41 to 44 of the run before, which had passed), and code 43 lies within 0.3 ps of the period at ff (500.30 ps at 5 ps, 499.97 ps at 4 ps). The first code past the period therefore moved between 43 and 44 on every attempt of the coarse search, and the bench gave up.

Fix: the deck takes its largest step from the parameter max_step (5 ps), and the bench makes a run that stalls again at 4.9 ps, then at 4 ps, printing a line each time. A run that stalls at 4 ps too still fails. At 4.9 ps code 43 read 500.27 ps, and codes 41 and 42 came within 0.2 ps of the run before.
