| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Narrowest output pulse during code steps, mode and enable changes and reference loss, in percent of the period (transistors, schematic) | at least 40 | 0 | % | ff_0v735_m40c | 0 | 46.21 | missed on the schematic |
| Added random jitter at tap 8 from 10 kHz to 1 GHz, an estimate from .noise and simulated sensitivities | at most 0.6 | 0.5951 | ps | ss_0v665_105c | 0.5951 | 0.5951 | met on the schematic |
| Added random jitter at tap 8 from 10 kHz to 1 GHz, stretch goal (estimate) | at most 0.45 | 0.5951 | ps | ss_0v665_105c | 0.5951 | 0.5951 | missed on the schematic (stretch) |
| Runt pulses on ph1 to ph8 of the whole IP across carries, hold, bypass, gated coarse changes, a chip reset and a stopped reference (transistors, schematic) | at most 0 | 2 |  | ff_0v735_m40c | 0 | 2 | missed on the schematic |
| Largest tap 8 excursion across a carry up or down at four phases of the input, whole IP with the logic in d_cosim, design review R14 (transistors, schematic) | at most 3 | 10.07 | ps | ss_0v665_105c | 2.137 | 10.07 | missed on the schematic |
| Time from the last output edge after a chip reset in lock to the first code line change, positive when the outputs close first, design review R8 (transistors, schematic) | at least 0 | -1.943 | ns | ff_0v735_m40c | -1.943 | 9.257 | missed on the schematic |
