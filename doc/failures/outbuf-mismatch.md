# Buffer delay mismatch set by the tap edge

The output buffer misses its delay-sigma target of 0.45 ps at tt_0v70_25c by more than ten times. The bench drives the buffer from a copy of the line stage at coarse code 32 on a 0.5 V vddl, and that tap edge takes 162 ps from 10% to 90%. The restorer's input NMOS switches part way up this edge, so its threshold offset turns straight into delay. A linear sensitivity run (10 mV on one device at a time, six buffers a deck) put 80% to 90% of the variance in that one device.

| Input pair | Cross-coupled load | Delay sigma, estimate | Output duty |
|---|---|---|---|
| 4 fins slvt | 1 fin rvt | 7.5 ps | 51.8% |
| 16 fins slvt | 1 fin rvt | 5.6 ps | 60.7% |
| 8 fins slvt | 2 fins lvt | 6.6 ps | 52.9% |

We kept the last row. The 16-fin pair switches earlier on the edge and leaves the falling tap edge slow, so the output duty cycle moves far enough to threaten the 40% pulse limit. The 20-seed Monte Carlo of the kept design in benches/outbuf.py gives 6.2 ps. Reaching 0.45 ps from the buffer side would need an input pair of roughly a hundred times the gate area, which is not a lean buffer. A tap edge several times faster, for example with bank bit 5 off the stage outputs, is the lever that works, and it also helps the stage's own mismatch.
