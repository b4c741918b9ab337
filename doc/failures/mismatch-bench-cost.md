# Mismatch bench over its CPU budget

The mismatch bench simulates the whole analog IP (line, nine buffers with 10 fF on each output, detector, sampler, divider and reset, about 830 devices) once for each of 30 seeds, with a threshold offset on every device. A seed's run takes eleven reference cycles. The first two let the line fill from its start-up state, and the rest serve a search for the detector's flip point, which a servo in the bench makes by moving the input period after each decision (4 ps steps, halved at every change of sign, down to 0.125 ps). The stage and buffer delays are read from the same cycles.

At 2 ps time steps a reference cycle costs about 8 CPU seconds on this machine, so a seed costs about 100 s. The whole bench took 55.4 CPU minutes and 19.9 minutes of wall time at tt (run of the landed design, three seeds at a time while other jobs shared the machine), against the 15 CPU minutes planned for it. Its sign-off limit is 60 minutes.

What was tried to bring it down:

| Change | Effect |
|---|---|
| 2 ps largest step instead of 1 ps | 35% faster, stage delays within 0.04 ps of the 1 ps run |
| 3 ps largest step | another 20%, but stage delays moved by up to 0.15 ps, so not kept |
| KLU | no change |
| vddl started at the nominal run's settled value | the seeds need no settling cycles |
| measuring from the second edge and searching from the first decision | 12 cycles down to 11, with four more for a seed whose flip is not bracketed to 1 ps |

The sampler is 148 of the 827 devices and only loads the taps here. Replacing it with the gates on its inputs would save about a sixth, but the bench would then no longer run the product's netlist, so it was kept.
