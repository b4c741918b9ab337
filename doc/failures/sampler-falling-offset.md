# Sampler reads a falling tap late

The sampler flips within 1 ps of ref for a rising tap, but a tap that falls up to 14 ps (tt), 18 ps (ss) or 10 ps (ff) after ref is still read high. Its first stage is clocked only in the pull-down, so a tap falling just after the edge can still raise the stage-1 node and abort the evaluation of the second stage. A PMOS gated by the second-stage node in the stage-1 pull-up, which blocks the pull-up once the evaluation has started, took about 3 ps off in a coarse scan at tt.

This was left as is. The band search looks for a 1 followed by a 0 toward tap 8, which is a rising edge crossing ref, and the lock pattern on taps 2, 3, 5 and 6 has at least T/8 of margin. A fully clocked first stage needs a second clock phase that closes with ckb, which costs a buffer on ref or a larger ref load.
