# Logic pipeline too long for the lock limit

The first RTL put the accumulator and the applied-code register in series, so a decision reached the m/u lines two edges after the retimer's flag, and the shortest loop latency was three logic cycles before any vddl settling. With the first thresholds (192, 160, 136, 116 and 96 in units of 1/256) the model loop locked in none of twelve cases at latencies 3 to 6.

The latency matters because the bang-bang cycle around a code boundary has runs of about twice the latency. With KI held at 1/16, the peak of abs(a2) in that cycle was 16, 35, 58, 85 and 110 (units of 1/256) at latencies 2 to 6 in the model, against the lock limit of 96. The applied code is now computed from the accumulator's next value in the same edge, and the KI index is registered from a2's next value to keep the comparators out of that path. A flag now changes the m/u lines one edge after it arrives.
