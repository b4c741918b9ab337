# Fine steps read through an unsettled vddl

The fine sweep at ss_0v665_105c reported 3.24 ps from fine 126 to 127, twice what the steps below it suggested. Code 126 had been entered from 120, and at the top of the range the header passes about 2.5 mS at ss (64 units of 38.7 uS) into 1.1 pF of decoupling, a time constant near 0.44 ns, so one period after the jump vddl had not yet fallen to its final value and code 126 read short. The same happened to the first code of every sweep, which was entered from code 0 (29.3 ps from coarse 31 to 32 in the 1 GHz sweep).

Fix: each measured pair is entered from the code just below it (for example 125, 126, 127), a code entered by a larger jump only settles the pair above it and starts no step of its own, the (coarse, 127) codes after a coarse jump are held for two windows, and the first code of a sweep is applied from the start of the transient.
