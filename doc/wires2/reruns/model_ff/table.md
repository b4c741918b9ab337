| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lock from reset at 2.0 GHz (model around the RTL) | at most 3 | 0.42 | us | ff_0v735_m40c | 0.42 | 0.42 | met on the schematic |
| Preset codes from which the loop ends in a harmonic lock (model) | at most 0 | 0 |  | ff_0v735_m40c | 0 | 0 | met on the schematic |
| Relock after 1 us of lost reference, from the reference's return (model around the RTL) | at most 300 | 182 | ns | ff_0v735_m40c | 182 | 182 | met on the schematic |
| Fine code dither in lock, peak to peak (model) | at most 2 | 1 |  | ff_0v735_m40c | 1 | 1 | met on the schematic (stretch) |
| Logic cycles with an output gated while, after lock, the supply ramps 5% down and back over 20 us each and the temperature moves 40 C (model around the RTL) | at most 0 | 0 |  | ff_0v735_m40c | 0 | 0 | met on the schematic |
| Largest tap 8 excursion across a carry, from the mean phase error before it (model around the RTL) | at most 3 | 8.42 | ps | ff_0v735_m40c | 8.42 | 8.42 | missed on the schematic |
| Lock from reset at 1.8 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 | 1 |  | ff_0v735_m40c | 1 | 1 | met on the schematic |
| Lock from reset at 2.2 GHz, held for 1 us, 1 when held (model around the RTL) | at least 1 | 1 |  | ff_0v735_m40c | 1 | 1 | met on the schematic |
| An input 30% slower than the longest line sets STATUS.too_slow, 1 when set (model around the RTL) | at least 1 | 1 |  | ff_0v735_m40c | 1 | 1 | met on the schematic |
| Logic cycles with an output open for an input 30% slower than the longest line (model around the RTL) | at most 0 | 0 |  | ff_0v735_m40c | 0 | 0 | met on the schematic |
