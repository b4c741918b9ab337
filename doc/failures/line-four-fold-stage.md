# Four-fold stage loses the top of the range at ff

To cut the stage's random jitter and its delay mismatch, every device of the stage (inverters, keepers and bank switches), every bank capacitor, every header fin and the vddl decoupling went to four times the 3-fin stage's. If every capacitance scaled with the drive, the delay per code would stay where it was. The wire loads and the restorers' inputs do not scale, so the line got faster at both ends. At ff_0v735_m40c the line bench gave 106.7 ps at code 0 (159.7 ps before) and 591.7 ps at the top code, below the specification's 610 ps (`python3 benches/line.py --corner ff_0v735_m40c`, schematic).

The range comes from the bank alone, so the bank went to 4.4 times with the same inverters. At ss_0v665_105c that gave 194.4 to 1536 ps and a largest coarse step of 24.96 ps, just inside the project's 25 ps. The steps showed why. The smaller wire share let the LSB keep more of its weight, so the low bits came out about 20% heavy against the upper ones (bit weights of 1, 1.83, 3.47, 6.64, 13.2 and 26.2 LSB), with 24 ps steps wherever bit 0 switched on and only 2.3 ps from code 31 to 32.

Fix: the bank was trimmed from those bit-boundary steps to binary weights with the same total, leaving the steps at bits 3 to 5 about 2 ps under the LSB step, since doubled wires add to them. The trimmed bank gives 194.3 to 1535 ps at ss with coarse steps from 13.3 to 21.47 ps (`python3 benches/line.py --corner ss_0v665_105c`, schematic). The steps fall toward the top codes, which are measured at 1 GHz with slower edges.

| Run | tt_0v70_25c | ss_0v665_105c | ff_0v735_m40c |
|---|---|---|---|
| line bench, code 0 | 143.5 ps | 194.3 ps | 109.8 ps |
| line bench, top code | 1001 ps (at 1 GHz) | 1535 ps (at 0.5 GHz) | 643.1 ps |
| line bench, largest coarse step | 13.55 ps | 21.47 ps | 8.757 ps |
| line bench, 2 GHz lock band and fine code | 27, 89 | 14, 90 | 49, 82 |
| line bench, fine range at the band | 4.17 coarse steps | 3.17 coarse steps | 4.22 coarse steps |
| line bench, line and header power at the lock codes | 1.271 mW | 0.738 mW | 2.127 mW |

The loop bench at tt (`python3 benches/loop.py --corner tt_0v70_25c`) locks with 0.206 ps of static phase error, 1.642 mW for the analog IP, and a step_error_pct of 3.565%, in 23.9 CPU minutes. The top code at ff sits 33 ps over the specification's 610 ps but below the 660 ps that the architecture aims at. These line figures are from the schematic with single wire loads.
