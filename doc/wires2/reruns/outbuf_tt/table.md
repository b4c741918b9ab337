| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Narrowest output pulse of one buffer with oe toggled across the period and at the tap edges, at the lowest vddl of the tracked range (transistors, schematic) | at least 40 | 47.72 | % | tt_0v70_25c | 47.72 | 47.72 | met on the schematic |
| Runt output pulses of one buffer over the same oe timings (transistors, schematic) | at most 0 | 0 |  | tt_0v70_25c | 0 | 0 | met on the schematic |
| Output duty cycle of one buffer at 2.0 GHz into 10 fF, driven by a line stage at the lowest vddl of the tracked range (transistors, schematic) | at least 45, at most 55 | 52.22 | % | tt_0v70_25c | 52.22 | 52.22 | met on the schematic |
| Delay sigma of one buffer over fixed delvtrand seeds, driven by a line stage at the lock band with fine code 127, the lowest vddl of the tracked range (transistors, schematic) | at most 0.45 | 0.6673 | ps | tt_0v70_25c | 0.6673 | 0.6673 | missed on the schematic |
