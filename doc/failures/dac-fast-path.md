# Fast path limited by the ladder's own resistance

The first cut settled fast by shorting the 90 kOhm filter resistor, so while fast was high vtrkp still charged through the ladder's 10 kOhm output resistance and the switch, about 11 to 12 kOhm into 1 pF and the element's 0.4 pF, a time constant near 16 ns. A full-scale step needs ln(1023), about 7 time constants, to come within one LSB, so 40 ns asks for 5.7 ns or less, about 3.8 kOhm at ss. The ladder's resistance and its power are tied: a pair of R-2R ladders from the rails at a 5 kOhm unit draws about 230 uW at its worst codes, far over 100 uW. Cutting the filter capacitor instead would have raised the ripple that the element study sized it for.

Fix: a boost ladder of 2.5 kOhm units, on only while fast is high, drives lp and ln through its own switches while the filter switch is closed, for 2.9 kOhm and 4.4 ns at tt. Its drivers have the ladder's share of driver resistance, so both ladders settle to the same level (10 uV apart over the seeds), and with fast low all its legs sit low and it draws nothing.
