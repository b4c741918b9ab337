| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Adjacent-tap spacing error, worst of eight over the mismatch run, before skew trim (transistors, schematic) | at most 4 | 7.379 | ps | tt_0v70_25c | 7.379 | 7.379 | missed on the schematic |
| Lock from reset at 2.0 GHz (model around the RTL) | at most 3 |  | us |  |  |  | not measured |
| Preset codes from which the loop ends in a harmonic lock (model) | at most 0 |  |  |  |  |  | not measured |
| Relock after 1 us of lost reference, from the reference's return (model around the RTL) | at most 300 |  | ns |  |  |  | not measured |
| Fine code dither in lock, peak to peak (model) | at most 2 |  |  |  |  |  | not measured (stretch) |
| Wrong snapshot bits with the taps at T, 2T and 3T (transistors, schematic) | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met on the schematic |
| Sampler offset for a rising tap against ref, worst of eight with its sign, held to a third of the fast corner's coarse step so the band search picks the right band (transistors, schematic) | at least -3, at most 3 | -3.21 | ps | ss_0v665_105c | -3.21 | -1.47 | missed on the schematic |
| Largest static phase error over the mismatch seeds, ph8 against the next out0 at each seed's detector flip (transistors, schematic) | at most 3 | 3.099 | ps | tt_0v70_25c | 3.099 | 3.099 | missed on the schematic |
| Delay sigma of one line stage between the crossings of its true rails at vddl/2, which the restorers follow, over the mismatch seeds in the whole IP (transistors, schematic) | at most 0.7 | 2.773 | ps | tt_0v70_25c | 2.773 | 2.773 | missed on the schematic |
| Sigma of the detector's flip point at the tap nets over the mismatch seeds, with its ref and fb paths (transistors, schematic) | at most 0.35 | 1.018 | ps | tt_0v70_25c | 1.018 | 1.018 | missed on the schematic |
| Logic cycles with an output gated while, after lock, the supply ramps 5% down and back over 20 us each and the temperature moves 40 C (model around the RTL) | at most 0 |  |  |  |  |  | not measured |
| Largest tap 8 excursion across a carry, from the mean phase error before it (model around the RTL) | at most 3 |  | ps |  |  |  | not measured |
| Lock from reset at 1.8 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| Lock from reset at 2.2 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| An input 30% slower than the longest line sets STATUS.too_slow, 1 when set (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| Logic cycles with an output open for an input 30% slower than the longest line (model around the RTL) | at most 0 |  |  |  |  |  | not measured |
