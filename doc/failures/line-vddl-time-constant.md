# vddl's time constant read on a slow tail

## Failure

The first runs of the line bench's time-constant measurement (benches/line.py, vddl_time_constants) at tt_0v70_25c, coarse 22, stepped the fine code by eight codes up and back down at fine 0, 60 and 119, from the bottom of the range up, each code held for three periods of 500 ps. The fit of a first-order lag to the period average of vddl gave a time constant that changed with the fit's window wherever a step followed a jump between pairs. At the top the step from 119 to 127 read 211, 258 and 292 ps over windows of 1.0, 1.25 and 1.5 ns, against 351 to 361 ps for the step back down. The middle read 140 to 160 ps up and 183 to 189 ps down.

## Cause

A jump of 50 codes or more moves vddl by 45 to 55 mV, and after the fast lag it keeps a slow tail of about a nanosecond. Three periods after the jump from 68 to 119, vddl still lay 1.7 mV above the level it came back to later, while the step of eight codes that followed moves it by 12 mV. The fit takes the level before a step as steady, so the tail entered the step's own response.

## Fix

The run starts at the top pair, where the steps are largest, and from there only goes down in code, so every jump is one that raises vddl. The middle and low pairs are a whole unit of sixteen apart (64 and 80, 0 and 16), which toggles a single header line there and moves vddl by 8 and 4 mV instead of 3.7 and 1.8 mV. At tt that run read 337 to 369 ps up and 362 to 380 ps down at the top over the same three windows, and 115 to 128 ps both ways at the low end, but the middle's step down, which followed the jump, still read 141 to 162 ps against 183 to 199 ps up.

At ss_0v665_105c (coarse 6) the same run failed in the model bench with "the vddl step fits no time constant inside the search range" on the first step, from 127 to 119. vddl had started at the supply and was still falling 3 ns into the run, so the step down only raised it by 3 mV before it fell again. The middle's step down read 179 to 237 ps against 356 to 360 ps up.

Each pair is now entered at its high code and stepped down once before the two measured steps (up, then down). With a hold of three periods everywhere, a trial of that run at ss gave 592 to 619 ps up at the top but only 708 ps down, and only from the longest window, because the shorter ones are under twice the time constant there and fail. So each pair has a hold of its own, about three time constants at ss: four periods at the top, three in the middle and two at the low end, 38 reference cycles of the line against 30 before. The model bench at ss (`python3 benches/model.py --corner ss_0v665_105c`, at 3c624b0) then read 643 and 631 ps up and down at the top, 359 and 331 ps in the middle and 257 and 249 ps at the low end, and the line bench at ss gave the same figures.
