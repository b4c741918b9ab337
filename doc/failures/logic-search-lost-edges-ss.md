# Band search at ss: the first probe passes no edge to tap 8

At ss_0v665_105c the line at fine 0 with the DAC at 0 passes no whole edge to tap 8 from coarse 24 at 2.0 and 2.2 GHz and from coarse 32 at 1.8 GHz, and tap 0 itself stops from coarse 56 at 2.0 GHz and from 48 at 2.2 GHz (model bench's code readings on transistors at ss, branch run before the fix, schematic). The taps behind the slowest stage stand at vdd, so the sampler reads 01111111 at coarse 32 and 11111111 at 48. Neither holds a 1 followed by a 0, which the search's rule takes for a line shorter than one period.

The binary search's first probe after band 0 was coarse 32. On the search bench, with the logic's mirror deciding on readings of the line on transistors (`python3 benches/search.py --corner ss_0v665_105c` at 8469cba, binary search), it went on from 32 to 48 and 56 at 2.0 GHz and to 48 at 2.2 GHz, where tap 0 and clk_logic stopped, so the loop never locked. At 1.8 GHz coarse 32 happened to read as a long line and the search recovered. The model bench with the lost codes marked gave no lock from reset at 1.8, 2.0 or 2.2 GHz at ss, and at tt the same search locks (branch runs of `python3 benches/model.py` before the fix, model). The model bench had missed it because its band characterisation left lost codes out and filled them from the measured bands, and the loop bench starts in lock.

Cause: the search probed far above the band at a corner where codes well above the band lose their edges, and a line that has lost its edges reads like a short one.

Fix: the search climbs from band 0 in steps of CLIMB_STEP (4) and then halves the last step twice, so no probe lies more than four bands above one that showed no edge. At ss the bands lie at coarse 3 to 10 and the first lost code at 24. On the search bench every search then ends in the placement with no lost probe and no stopped tap 0 at ss, tt and ff at 1.8, 2.0 and 2.2 GHz (bands 10, 7, 5 at ss, 25, 20, 16 at tt and 54, 45, 38 at ff, at 905386e). The model's line table now carries the codes that lose their edge or stop tap 0, with what the taps read there, so a search that reaches them fails in the model too.
