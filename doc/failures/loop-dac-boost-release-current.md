# DAC's boost release inside the power window

The loop wrapper now passes the logic's own trk_fast to the DAC, and the logic lets it fall on entering SETTLE, at 1.77 ns in the boot. The first power run on that wrapper (`python3 benches/power.py --corner tt_0v70_25c` at c12353b, transistors, schematic) gave the tracking DAC 1.891 mW of a 3.907 mW sum, where its static power with fast low is under 0.1 mW.

The DAC's boost ladder lets go about 1.5 ns after fast falls, when hen follows its 20 kOhm and 100 fF delay. In that run the DAC drew 603 µA with the boost ladder on (2.2 to 3.0 ns), then up to 48.6 mA around 3.5 ns, above half of that for 0.2 ns, and 54 µA from 5 ns on. The pulse carried 10.8 pC (7.5 pJ) above the settled current. Charging the boost drivers' gates takes about 1.5 pC (20 drivers of 110 fF), so most of the pulse flows through both devices of the 1088- and 804-fin boost drivers while their inputs ramp. The benches' start-up ended at 3.0 ns, so the pulse fell inside the eight cycles that the power was averaged over.

The loop and power benches now run a 5 ns start-up, save hen, and fail when it falls less than 1 ns before the measured window or rises inside it. The pulse comes once for each release, while the outputs are gated, so its energy does not count in lock. A 48 mA peak on the IP's shared supply is a question for the DAC's drivers and the supply grid, and the DAC bench, which runs the DAC alone with fast low for its static power, does not show it.
