# Tracking span: ff placed hot at 1.8 GHz

`make tracking-span JOBS=3` at 8364c0f (transistors, schematic, cards) covers 76 of the 78 drifts from a placement to another end of its process. The two it misses are the 1.8 GHz placements at ff_0v665_105c and ff_0v735_105c, each followed by a drift to ff_0v735_m40c. At the hot ends the line is slow, so the placement climbs to DAC 896 and ends at coarse 0, and tracking starts from coarse 0. At ff_0v735_m40c coarse 0 reaches 205.9 to 536.0 ps between DAC 0 at fine 0 and DAC 1022 at fine 127, which leaves the 555.6 ps period 19.5 ps above the top.

Cause: the placement ends on a DAC code, not on the line. At a hot end it runs the coarse code down to 0, and at the fast cold end the element and the fine range together cannot lengthen coarse 0 by enough. Near coarse 0 at ff_0v735_m40c the top of the reach rises by about 7.5 ps a coarse code at 1.8 GHz (641.5 ps at coarse 14), so tracking would need to start from coarse 3 or higher.

Fix: not made, because it is a change to the sequencer and its mirror. A rise that also stops once the coarse code reaches STEP_BACK + 3 would leave tracking at coarse 3 at these ends, and it would not lower PLACE_TARGET, which ff's span below needs (failure note: Placement target: span above T at tt against span below T at ff). Until then such a drift ends in EVENTS.end_stop and a new search at the cold end, where every drift is covered.
