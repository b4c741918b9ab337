# Ladder power read at the carries only

The first bench took the DAC's power from the codes it ran for the carry steps, and read 48.7 uW at tt for 10 kOhm units. An R-2R ladder driven from the rails draws most where its legs alternate, and a pair of them draws most at codes 341 and 682: 114 uW at 10 kOhm in the ideal ladder, over the 100 uW allowed.

Fix: 13 kOhm units (89.3 uW at tt), with the filter resistor cut to 72 kOhm to keep the slow path's 85 kOhm, and the bench now takes the power at 341 and 682 as well.
