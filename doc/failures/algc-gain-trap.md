# ALGC gain trap in the noiseless loop

With the gain taken from abs(a2) alone, the noiseless model loop at a latency of 3 to 5 logic cycles never raised the lock flag. It settled into a cycle of long runs of one sign at KI = 1/16 and short runs of the other sign at KI = 1/4 or more. The short runs got the high gain because a2 still carried the sign of the long run, so abs(a2) stayed above 3/8 and the 32-cycle lock window never filled. No threshold set on the grid in `model/choose_thresholds.py` locked every case at latencies 3, 4 and 5.

The fix is that a decision against the sign of a2 always takes the lowest gain (1/16 code). The gain still rises while decisions keep one sign and falls once they alternate. With it, the thresholds 244, 232, 208, 160 and 96 (in units of 1/256) lock every case at latencies 2 to 5 (`python3 -m model.choose_thresholds`, model). At a latency of 6 some cases still do not lock.
