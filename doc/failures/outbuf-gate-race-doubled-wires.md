# Output gate races through both latches with doubled wire loads at ff

In the doubled-wire report (outbuf bench at ff_0v735_m40c, feda011) two of the twenty oe timings gave a runt: with oe raised 0 and 50 ps after the start of a low tap phase, out0 rose to 0.15 V and out1 to 0.28 V at the next rising tap edge, 20 to 25 ps after it, and fell back. The bench reads min_pulse_pct = 0 and runt_count = 2 there. With single wires the same bench gives 48.5% and no runt at ff, and the other corners with doubled wires give 46.6% (ss) and no runt.

The master latch is open while tap is high and the slave while tap is low, and the slave's NMOS pass device is driven by ckb, one 1-fin inverter after tap. At a rising tap edge the master's NMOS opens at once while the slave's NMOS stays on until ckb has fallen. For that overlap a new oe value runs through both latches, en moves while tap is high, and the NAND passes part of a pulse. At ff the data path through the master is fastest, and doubling the local wire on ckb lengthens the overlap, so the race wins there first.

No fix has been tried yet. The candidates are a master clocked from tap delayed by two inverters (so the slave has closed before the master opens on a rising edge, while the overlap on the falling edge stays harmless because the output is low then), a stronger ckb inverter, and a slower master inverter. Each moves every bench that carries the buffer, so it will go in with a whole sign-off run and the outbuf bench at ff with doubled wires. The miss stands in the open items under its own key.
