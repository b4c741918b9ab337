# Narrow last pulse when the reference stops high at ss

The whole glitch bench at ss on the merged IP with the tracking element (`python3 benches/glitch.py --corner ss_0v665_105c --jobs 2` at 55a8286, transistors, schematic) reads a narrowest pulse of 39.26% in stop_high, against 40% for min_output_pulse. The run at 3 ps (same command at 9a4a3e5) read 39.27%. Every other event stays above 40.79%, with no runt.

## Cause

At ss the boot sits at coarse 0, fine 110 and DAC 511, and there the outputs are high for 57 to 59% of the period, so their low pulses are 41.3 to 43% of T before anything happens. When the input stops high, its last rising edge passes the line faster than the ones before it: tap 8 follows tap 0's last rise by 510 ps against 524 ps a period earlier, while the falling edge ahead of it passes as before. The last low pulse on each output therefore narrows a little more at every tap, from 43.0% on ph1 to 39.26% on ph8.

The boot's codes are not a true lock at ss. Coarse 0 is the shortest band, and at DAC 511 the line there is already 24 ps longer than T at fine 110, so tap 8 starts every event 24.3 ps late and the fine code falls by a code every 8 ns or so. The same stop with the input at 529.4 ps (`--events stop_high --cases none --period-ps 529.4` at 8b61861), where the same codes leave tap 8 9.2 ps early, reads 40.11%, so the lock point moves the figure but does not account for the shortfall.

## Fix

No fix is made in the bench, and min_output_pulse stays unmet at ss at 39.26%. The outputs' duty at the lock codes with the element raised belongs to the line and the element (design review R44), and why the last edge passes faster at a stop was not looked into. The boot at ss also needs a lock point that holds T, either at a period near 521 ps, where the two runs put coarse 0, fine 110 and DAC 511 at T, or at a lower DAC code, which would move the DAC step event off the 511 to 512 carry.
