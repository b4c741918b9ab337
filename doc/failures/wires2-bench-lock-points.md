# Benches that assumed the single-wire lock point

The first report with every wire load doubled (`signoff run signoff/cacsam.toml -D wires=2` at feda011) gave no figure for the model, mismatch, sampler and tt output-buffer rows. The line itself was sound (259.9 to 1092 ps at tt), but three benches had numbers written in for single wires.

- The model bench's band search at 455 ps found coarse 16 at 456.3 ps on one run and just under 455 ps on the next, because vddl keeps some history of the code before. Each retry moved the first code past the period between 16 and 17 until the retries ran out. A code within 1.5 ps of the period now counts on either side, since the coarse step is 6 ps or more at every corner.
- The mismatch bench ran every seed at coarse 22, fine 85, the typical lock point with single wires. With doubled wires the line is about 60 ps longer there, the servo could not bring tap 8 to the detector's flip, and the flip was bracketed only to 1.76 ps. The bench now finds its lock point from a band characterisation at its own corner and wire load.
- The sampler's rising-offset grid placed the taps 2 ps early to allow for the ref pin's heavier load. With doubled wires the flip moved below the earliest lag at every corner, and every tap read 0. The grid now moves once by 4 ps toward the flip when every tap reads alike.

The tt output-buffer run and the three sampler runs of that report ran past their limits (45 and 20 minutes) while the machine carried about 14 jobs on 8 cores. The limits went to 75 and 45 minutes.
