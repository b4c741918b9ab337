# Bank-step measurement: settling, pulse attribution and a stop at ff

The line bench's bank steps hold each code for five periods and take the settled delay on either side of a step from each tap's edges there. Three things went wrong while we built it.

At ss the falling output edges still crept by 3 ps a period six periods after the start, so the first step read a displacement that was only the line settling from its initial state. The first step now comes ten periods after the start.

After a step across 31 to 32 the delay keeps creeping by 0.1 to 0.5 ps a period for nanoseconds, while the off bits' floating plates settle. Taking the mean of the last edges as the settled value charged that creep to the step. The settled value is now each tap's last edge, and the last two edges must agree to within 3 ps or the step fails as not settled. At tt the steps 47 to 48 and 48 to 49 and back still fail that test in make bank-steps (out8 4.0 to 4.5 ps apart, run at cd00a8c), so they have no figure.

The first form charged a pulse to the step whose hold it began in, so a step just ahead of a large kick showed that kick's narrow pulse (30 to 31 up read 34.87% with 0.32 ps of displacement at tt). A pulse now counts for the step in whose hold it ends. The ss sweep of the step's moment was made before both fixes and has not been run again.

The sweep of the moment at ff stopped in one of its two runs with "Timestep too small" at 50.6 ns on the input driver's node dp, during the moments from 0 to 120 ps. The same stop on dp at ff is recorded in the failure note on stage delay mismatch, and its cause was not traced there either. Not fixed. The line bench's own bank steps at ff run to the end, and the ff sweep table is not in the project.
