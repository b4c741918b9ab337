# Fine range at ff with the element placed

At ff the placement climbs to DAC 512, and there the band's fine curve (coarse 30, out0 to out8) spans 487.9 to 515.2 ps, with only 3.5 ps between fine 0 and 64. With the element's DC currents the lock lands at fine 120, in the top eighth, so tracking takes the DAC to 518, where the element's DC currents put the lock at fine 107 with 11.5 ps of fine range below it and 13.4 ps above. The bench's 30 ps step of the input period is then more than the fine range can take either way, and only the DAC's tracking, at a code every eight logic cycles behind its 137 ns, can remove it. The model's window grew to 454 reference cycles, about 30 CPU minutes of whole-IP transient, and the logic on this commit does not track, so the run was stopped and the loop bench has no ff figure with the element.

The element at about 0.37 V takes most of the header's effect away at low fine codes at ff (and at tt the curve at 512 falls from fine 0 to 32 before it rises). The fine range at the placement is a line and placement question: PLACE_TARGET or the element's strength at ff set it.
