# Band probe misses 1.8 GHz at tt with the four-fold stage

The model bench failed at tt in the clean-clone CI run at 5dbd2d2 with "no measured coarse code reaches 556 ps". The band characterisation first probes coarse codes 0, 10, 20, 30, 45 and 60 at fine 0 with a 2 GHz input. It then predicts the first code past each period by interpolating between them. With the four-fold stage, code 30 gives about 500 ps at tt and code 45 no longer passes a 2 GHz edge. That leaves no probe code past 556 ps, although the 1.8 GHz band lies near code 35. The line, jitter and loop benches passed because they look for 2 GHz only.

Fix: the probe takes codes 35 and 40 as well, which costs four reference cycles of the line.

With the fix the model bench at tt met every row but carry_excursion (`signoff sim signoff/cacsam.toml model --corner tt_0v70_25c`, lock 0.43 µs, relock 192 ns, no harmonic lock, carry excursion 15.4 ps).
