# Middle carry stepping back with no mismatch

With 8 equal PMOS and NMOS fins on every driver (80 at 10 kOhm units) the 511 to 512 carry stepped back by 0.30, 0.64 and 0.11 LSB at tt, ss and ff. Two things add up there. The PMOS drivers of the bits that are high at 511 were about 35% weaker than the NMOS at tt and 50% at ss, and every 2R leg carries its driver's resistance while the series units carry none, so the upper bits weigh a little less than twice the lower ones. Both errors grow with the bit's weight and peak at the middle carry.

Fix: PMOS and NMOS of equal resistance at tt (92 and 68 fins at 13 kOhm), and series units 0.25% above R, a little short of what tt needs, so the corners' spread leaves every major carry between 0.58 and 1.0 LSB. Threshold offsets over the 30 keyed seeds move a carry by under 0.02 LSB, so no thermometer-coded upper bits were needed.
