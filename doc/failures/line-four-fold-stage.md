# Four-fold stage loses the top of the range at ff

To cut the stage's random jitter and its delay mismatch, every device of the stage (inverters, keepers and bank switches), every bank capacitor, every header fin and the vddl decoupling went to four times the 3-fin stage's. If every capacitance scaled with the drive, the delay per code would stay where it was. The wire loads and the restorers' inputs do not scale, so the line got faster at both ends. At ff_0v735_m40c the line bench gave 106.7 ps at code 0 (159.7 ps before) and 591.7 ps at the top code, below the specification's 610 ps (`python3 benches/line.py --corner ff_0v735_m40c`, schematic).

The range comes from the bank alone, so the bank went to 4.4 times with the same inverters. At ss_0v665_105c that gave 194.4 to 1536 ps and a largest coarse step of 24.96 ps, just inside the project's 25 ps. The steps showed why. The smaller wire share let the LSB keep more of its weight, so the low bits came out about 20% heavy against the upper ones (bit weights of 1, 1.83, 3.47, 6.64, 13.2 and 26.2 LSB), with 24 ps steps wherever bit 0 switched on and only 2.3 ps from code 31 to 32.

Fix: the bank was trimmed from those bit-boundary steps to binary weights with the same total, leaving the steps at bits 3 to 5 about 2 ps under the LSB step, since doubled wires add to them. The trimmed bank gives 194.3 to 1535 ps at ss with coarse steps from 13.3 to 21.47 ps (`python3 benches/line.py --corner ss_0v665_105c`, schematic). The steps fall toward the top codes, which are measured at 1 GHz with slower edges.
