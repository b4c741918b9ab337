# No operating point for the whole IP

The first closed-loop deck stopped before its first time point: gmin stepping, source stepping and the transient operating point all failed, with every node at NaN. Taking blocks out one at a time showed that the line and the nine output buffers converged together, while adding the detector of that day (or a first divider stand-in) did not. The detector, sampler and buffer benches met the same kind of failure with their latches.

The deck now starts from zero volts with `uic`, so no operating point is needed, and sets the power-on RC node to vdd with `.ic` because a discharged RC would hold the IP in reset for about 100 ns. The first 3 ns of the run, while vddl charges and the preset codes arrive, are left out of every measurement.
