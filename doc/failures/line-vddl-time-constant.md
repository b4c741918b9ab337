# vddl's time constant read on a slow tail

## Failure

The first runs of the line bench's time-constant measurement (benches/line.py, vddl_time_constants) at tt_0v70_25c, coarse 22, stepped the fine code by eight codes up and back down at fine 0, 60 and 119, from the bottom of the range up, each code held for three periods of 500 ps. The fit of a first-order lag to the period average of vddl gave a time constant that changed with the fit's window wherever a step followed a jump between pairs. At the top the step from 119 to 127 read 211, 258 and 292 ps over windows of 1.0, 1.25 and 1.5 ns, against 351 to 361 ps for the step back down. The middle read 140 to 160 ps up and 183 to 189 ps down.

## Cause

A jump of 50 codes or more moves vddl by 45 to 55 mV, and after the fast lag it keeps a slow tail of about a nanosecond. Three periods after the jump from 68 to 119, vddl still lay 1.7 mV above the level it came back to later, while the step of eight codes that followed moves it by 12 mV. The fit takes the level before a step as steady, so the tail entered the step's own response.

## Fix

The run starts at the top pair, where the steps are largest, and from there only goes down in code, so every jump is one that raises vddl. Each pair is entered at its high code, stepped down and back up. The middle and low pairs are a whole unit of sixteen apart (64 and 80, 0 and 16), which toggles a single header line there and moves vddl by 8 and 4 mV instead of 3.7 and 1.8 mV. The same run at tt then read 337 to 369 ps up and 362 to 380 ps down at the top, 183 to 199 ps up and 141 to 162 ps down in the middle, and 115 to 128 ps both ways at the low end, over the same three windows. The middle's step down still follows the jump, and it reads about 20% shorter than the step up. A hold of three periods stays, because the tail would need about 3.5 ns to fall below a few percent and the run would cost half as much again.
