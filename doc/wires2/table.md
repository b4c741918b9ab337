| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Line delay, tap 0 to tap 8, at minimum code (transistors, schematic) | at most 410 | 371.3 | ps | ss_0v665_105c | 188.7 | 371.3 | met on the schematic |
| Line delay, tap 0 to tap 8, at maximum code (transistors, schematic) | at least 610 | 716.2 | ps | ff_0v735_m40c | 716.2 | 1665 | met on the schematic |
| Adjacent-tap spacing error, worst of eight over the mismatch run, before skew trim (transistors, schematic) | at most 4 |  | ps |  |  |  | not measured |
| Closed loop reaches and holds lock from preset codes with a phase error, 1 when locked (transistors, schematic) | at least 1 | 1 |  | tt_0v70_25c | 1 | 1 | met on the schematic |
| Closed loop reaches and holds lock from preset codes with a phase error, 1 when locked (transistors, schematic) | at least 1 | 1 |  | tt_0v70_25c | 1 | 1 | met on the schematic |
| Static phase error from tap 8 to the next input edge after lock at 2.0 GHz, no trim (transistors, schematic) | at most 3 | 0.1524 | ps | tt_0v70_25c | 0.007148 | 0.1524 | met on the schematic |
| Power in lock at 2.0 GHz with each output loaded by 10 fF (transistors, schematic) | at most 3 | 0.7138 | mW | tt_0v70_25c | 0.7138 | 0.7138 | met on the schematic |
| Model against transistors on the loop's response to a 30 ps phase step | at most 20 | 6.686 | % | ss_0v665_105c | 2.19 | 6.686 | met on the schematic |
| Narrowest output pulse during code steps, mode and enable changes and reference loss, in percent of the period (transistors, schematic) | at least 40 |  | % |  |  |  | not measured |
| Added random jitter at tap 8 from 10 kHz to 1 GHz, an estimate from .noise and simulated sensitivities | at most 0.6 |  | ps |  |  |  | not measured |
| Added random jitter at tap 8 from 10 kHz to 1 GHz, stretch goal (estimate) | at most 0.45 |  | ps |  |  |  | not measured (stretch) |
| Lock from reset at 2.0 GHz (model around the RTL) | at most 3 |  | us |  |  |  | not measured |
| Preset codes from which the loop ends in a harmonic lock (model) | at most 0 |  |  |  |  |  | not measured |
| Relock after 1 us of lost reference, from the reference's return (model around the RTL) | at most 300 |  | ns |  |  |  | not measured |
| Fine code dither in lock, peak to peak (model) | at most 2 |  |  |  |  |  | not measured (stretch) |
| Failed checks in the self-checking logic bench around the model, which includes a case where calibration can't succeed | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met |
| Outputs still unknown after reset (Icarus) | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the routed logic at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-routing violations of the logic's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Reference cycles with no decision, both decisions or the wrong sign, from 0.1 ps to T/2 of phase error (transistors, schematic) | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met on the schematic |
| Largest coarse step of the line at fine code 0 (transistors, schematic) | at most 25 | 39.22 | ps | ss_0v665_105c | 39.22 | 39.22 | missed on the schematic |
| Narrowest output pulse of one buffer with oe toggled across the period and at the tap edges, at the lowest vddl of the tracked range (transistors, schematic) | at least 40 |  | % |  |  |  | not measured |
| Runt output pulses of one buffer over the same oe timings (transistors, schematic) | at most 0 |  |  |  |  |  | not measured |
| Output duty cycle of one buffer at 2.0 GHz into 10 fF, driven by a line stage at the lowest vddl of the tracked range (transistors, schematic) | at least 45, at most 55 |  | % |  |  |  | not measured |
| Delay sigma of one buffer over fixed delvtrand seeds, driven by a line stage at the lock band with fine code 127, the lowest vddl of the tracked range (transistors, schematic) | at most 0.45 |  | ps |  |  |  | not measured |
| The divider divides a 1.5 GHz input by four, 1 when every output edge is right (transistors, schematic) | at least 1 | 1 |  | tt_0v70_25c | 1 | 1 | met on the schematic |
| The divider divides a 2.6 GHz input by four (transistors, schematic) | at least 1 | 1 |  | tt_0v70_25c | 1 | 1 | met on the schematic |
| Extra or short clk_logic edges over a 1 us stop of the input high, then low, and its return (transistors, schematic) | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met on the schematic |
| por_n stays low while the supply ramps, 1 when it does (transistors, schematic) | at least 1 | 1 |  | tt_0v70_25c | 1 | 1 | met on the schematic |
| Power-on reset release after the supply reaches 90% (transistors and ideal RC, schematic) | at least 20, at most 200 | 47.44 | ns | ff_0v735_m40c | 47.44 | 96.07 | met on the schematic |
| por_n falls after the chip reset falls (transistors, schematic) | at most 1 | 0.09112 | ns | ss_0v665_105c | 0.04278 | 0.09112 | met on the schematic |
| Wrong snapshot bits with the taps at T, 2T and 3T (transistors, schematic) | at most 0 |  |  |  |  |  | not measured |
| Sampler offset for a rising tap against ref, worst of eight with its sign, held to a third of the fast corner's coarse step so the band search picks the right band (transistors, schematic) | at least -3, at most 3 |  | ps |  |  |  | not measured |
| Largest static phase error over the mismatch seeds, ph8 against the next out0 at each seed's detector flip (transistors, schematic) | at most 3 |  | ps |  |  |  | not measured |
| Delay sigma of one line stage between the crossings of its true rails at vddl/2, which the restorers follow, over the mismatch seeds in the whole IP (transistors, schematic) | at most 0.7 |  | ps |  |  |  | not measured |
| Sigma of the detector's flip point at the tap nets over the mismatch seeds, with its ref and fb paths (transistors, schematic) | at most 0.35 |  | ps |  |  |  | not measured |
| Failed cases of the logic bench that close the loop: presets at harmonics, lock range, inputs out of range, reference losses and drift | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met |
| Logic cycles with an output gated while, after lock, the supply ramps 5% down and back over 20 us each and the temperature moves 40 C (model around the RTL) | at most 0 |  |  |  |  |  | not measured |
| Largest tap 8 excursion across a carry, from the mean phase error before it (model around the RTL) | at most 3 |  | ps |  |  |  | not measured |
| Lock from reset at 1.8 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| Lock from reset at 2.2 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| An input 30% slower than the longest line sets STATUS.too_slow, 1 when set (model around the RTL) | at least 1 |  |  |  |  |  | not measured |
| Logic cycles with an output open for an input 30% slower than the longest line (model around the RTL) | at most 0 |  |  |  |  |  | not measured |
