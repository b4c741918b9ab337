# Coarse step at ss with doubled wire loads

With every wire load doubled the largest coarse step at ss_0v665_105c is 39.22 ps against 25 ps, while the smallest is 12.45 ps (line bench in the doubled-wire report at feda011). With single wires the same bench gives 20.8 ps.

Each bank capacitor reaches the mid node through its bottom plate, which carries the switch drain and a local wire load. The switched change of a bit is roughly C²/(C + Cp), and the capacitors were trimmed on the steps at the bit boundaries with single wires. Doubling the wire adds 0.15 fF to every Cp whatever the bit's weight, so the low bits lose a larger share of their weight than the high ones. The steps at the major boundaries (31 to 32 above all) then carry the lost weight of every lower bit at once.

A layout would give each bit a bottom-plate wire in proportion to its switch, which this uniform wire class does not model. The loss per bit is about 0.15 fF times (C/(C + Cp))², 0.56 of it for the 0.55 fF LSB and about 0.9 for the upper bits, so the step from code 31 to 32 loses the weight of about four wires. At ss one fF on the mid node is worth about 40 ps of line delay, so that is roughly 0.46 fF, or 19 ps.

## Attempts

1. Four-fold stage (every stage device, bank capacitor and header fin at four times, the bank at 4.4 times), with the bank trimmed at ss on single wires to binary weights and the steps at bits 3 to 5 left about 2 ps below the LSB step (failure note: Four-fold stage loses the top of the range at ff). The wire is then about a quarter of its former share of the LSB, so the same deficit of about four wires costs about a quarter as many LSBs. With single wires the line bench gives 21.47 ps at ss (`python3 benches/line.py --corner ss_0v665_105c`, steps from 13.3 to 21.47 ps). The doubled-wire line bench has not been run on it yet.

## Analysis

With the four-fold bank, the same sum gives a deficit of about 0.52 fF at code 31 to 32 against an LSB of about 1.84 fF, 0.28 LSB or about 5.5 ps at ss. On top of the 17.5 ps that the trimmed bank gives there with single wires, and about 6% more for the slower line, that is near 24 ps, so the doubled-wire step should sit just inside 25 ps. This is an estimate and must be measured with `python3 benches/line.py --corner ss_0v665_105c --wires 2`. If it misses, the next step is to split bits 4 and 5 into two and four sections with their own switches and bottom plates, which balances the wire count at the major boundaries.

