# Element control nodes pulled off their level at the start of a line run

With the tracking element and its DAC in the line bench, the first run at tt (coarse 18, DAC 0, fast path closed, started from .ic at the DAC's levels) showed vtrkn 137 mV below its level 1 ns into the run (0.562 V against 0.699 V), and at DAC 512 vtrkn fell from 0.349 to 0.263 V and vtrkp from 0.350 to 0.319 V. Both came back with a time constant of about 18 ns through the DAC's fast path, far longer than a bench window of a few nanoseconds, so every delay in the run was measured with the element somewhere between its start and its level. The start from .ic puts every mid node at a rail, and the first edges move the element's channel charge onto the control nodes, where only the DAC's 1 pF and its output resistance take it back.

Fix: the line deck holds vtrkp and vtrkn at the code's level through 1 Ω until the first code change of the run (trk_release), and lets the DAC alone drive them from there, the way the fast path leaves them in the IP before the outputs open. With the hold, vtrkp and vtrkn stay within about 2 mV of their levels after the release, and the line at tt, coarse 18, fine 64 reads 493.0 ps at DAC 0, the same as with ideal sources on the element bench (run by hand on the line deck at d8cb3d5, schematic). The DAC steps keep the hold until the start ends too, so they start settled and judge only what the step itself does.
