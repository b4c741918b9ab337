# Coarse step at ss with doubled wire loads

With every wire load doubled the largest coarse step at ss_0v665_105c is 39.22 ps against 25 ps, while the smallest is 12.45 ps (line bench in the doubled-wire report at feda011). With single wires the same bench gives 20.8 ps.

Each bank capacitor reaches the mid node through its bottom plate, which carries the switch drain and a local wire load. The switched change of a bit is roughly C²/(C + Cp), and the capacitors were trimmed on the steps at the bit boundaries with single wires. Doubling the wire adds 0.15 fF to every Cp whatever the bit's weight, so the low bits lose a larger share of their weight than the high ones. The steps at the major boundaries (31 to 32 above all) then carry the lost weight of every lower bit at once.

No fix has been tried yet. A layout would give each bit a bottom-plate wire in proportion to its switch, which this uniform wire class does not model. The candidates are a bottom-plate wire class that scales with the bit, a trim of the low bits for a wire load between the two reports, and unary upper bits. The miss stands in the open items under its own key.
