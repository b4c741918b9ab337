# Bench time step

To bring the bench under five CPU minutes a corner, the maximum time step was raised from 5 to 10 ps (50 points a 2 GHz cycle). At ff_0v735_m40c the coarse transient then stopped at 5.04 ns with "Timestep too small" on the input driver node, at a code change. The step went back to 5 ps, and the bench takes 7.8 to 10.5 CPU minutes a corner instead (ff and ss).
