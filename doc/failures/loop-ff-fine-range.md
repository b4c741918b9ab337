# Fine range at ff with the element placed

At ff the placement climbs to DAC 512, and there the band's fine curve (coarse 30, out0 to out8) spans 487.9 to 515.2 ps, with only 3.5 ps between fine 0 and 64. With the element's DC currents the lock lands at fine 120, in the top eighth, so tracking takes the DAC to 518, where the element's DC currents put the lock at fine 107 with 11.5 ps of fine range below it and 13.4 ps above. The bench's 30 ps step of the input period is then more than the fine range can take either way, and only the DAC's tracking, at a code every eight logic cycles behind its 137 ns, can remove it. The model's window grew to 454 reference cycles, about 30 CPU minutes of whole-IP transient, and the logic on this commit does not track, so the run was stopped and the loop bench has no ff figure with the element.

The element at about 0.37 V takes most of the header's effect away at low fine codes at ff (and at tt the curve at 512 falls from fine 0 to 32 before it rises). The fine range at the placement is a line and placement question: PLACE_TARGET or the element's strength at ff set it.

## With the DAC without a filter resistor

The fine range is still too short at ff. In `python3 benches/loop.py --corner ff_0v735_m40c` at c682200 (schematic) the placement climbs to DAC 512 and the band is coarse 36, where out0 to out8 spans 487.2 ps at fine 0 to 525.7 ps at fine 127. The lock falls at fine 86, with 12.8 ps of fine range below it and 25.7 ps above. A 30 ps step of the period asks the fine code for about 31 ps, since the line's delay falls by 0.028 ps for every picosecond of period at ff, so neither side can hold it with the DAC held. Coarse 37, one band higher, starts 5.3 ps higher and would leave about 31 ps above the lock, with nothing to spare for the overshoot.

The bench now finds this before the transistor run. It holds lock for 112 reference cycles with no step, prints the lock figures and then fails, so model_agreement has no figure at ff. That run gave locked 1, phase_error_ps 0.022 and tap8_drift_ps −0.035. A step run with the DAC free would need the model to follow the element as well. With 0.41 ps a code at the lock codes and a code every eight logic cycles, the 5 ps that the fine range can't take need about 13 codes, or some 420 reference cycles past the step, about 40 CPU minutes at the 5.7 s a reference cycle of that run. A lock point with 31 ps of fine range on one side at ff is a question for PLACE_TARGET and the element's strength.

## With PLACE_TARGET 896

With the present placement the element climbs to DAC 896 at ff, and the lock falls at coarse 9, fine 64, with 9.8 ps of fine range below it and 32.0 ps above. A 30 ps step of the period asks for about 33 ps with the DAC held, so the bench holds lock for 112 reference cycles with no step and prints no step_error_pct. The lock figures stand: locked 1, phase_error_ps 0.07451 and tap 8's drift +0.01062 ps (clean-clone CI run at 5856efc, transistors, schematic). model_agreement stays open at ff.
