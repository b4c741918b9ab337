# Sampler offset with doubled wire loads

With every wire load doubled the sampler's rising offset reads −2.54, −3.21 and −1.47 ps at tt, ss and ff against ±3 ps, while single wires give −0.53, −0.73 and −0.24 ps (sampler bench in the doubled-wire report). A rising tap must then lead ref by 3.2 ps at ss to be read as 1.

Each tap flop samples when ckb falls, and before that its tap must discharge the stage-1 node (f_x) through two 1-fin devices. The offset is the race between that node and the clock edge. Doubling the wires adds 1 fF to ckb, which delays the sampling edge, but it also adds 0.15 fF to f_x, a large share of that node's small load, and the data side loses the race by 2 to 2.5 ps more than the clock gains.

## Fix

A delay load of 0.8 fF (scaled by c_spread, like the detector's own delay loads) on ckb delays the sampling edge by about 1.9 ps at ss, which centres the offset between the two wire loads. It leaves the ref and tap inputs as they are, so no tap net's load changes.

| Cd_ckb | Rising offset, ss, doubled wires | Run |
|---|---|---|
| none | −3.21 ps | doubled-wire report |
| 0.5 fF | −2.27 ps | `signoff sim signoff/cacsam.toml sampler -D wires=2 --corner ss_0v665_105c` |
| 0.8 fF | −1.33 ps | the same command |

With 0.8 fF the same run gave 0 pattern errors, 224.8 ps of handover margin and a falling offset of 24.5 ps (21.4 ps before), which still leaves the lock pattern's T/8 margin on taps 5 and 6. A short grid run (sampler.rising_offset) moved by +3.2 ps for 1 fF at the same corner, so the shift is not linear in the load, and the bench's own bisection is what the table gives.

With single wires and the 0.8 fF load the sampler bench (`signoff sim signoff/cacsam.toml sampler --corner C`) gave these figures.

| Corner | Rising offset | Pattern errors | Handover margin |
|---|---|---|---|
| tt_0v70_25c | +0.71 ps (−0.53 without the load) | 0 | 227.1 ps |
| ss_0v665_105c | +1.30 ps (−0.73) | 0 | 228.4 ps |
| ff_0v735_m40c | +0.68 ps (−0.24) | 0 | 223.0 ps |

These runs used the blocks of commit bc28bda with the delay load added, before the output gate's later change, which the sampler bench uses as its drivers.

The delay load went into the block at 82c2fc9. The sampler bench on that commit, with single wires, gave the same rising offsets as the trial: +0.71, +1.30 and +0.68 ps at tt, ss and ff, 0 pattern errors at every corner, and handover margins of 227.1, 228.5 and 223.0 ps (`python3 benches/sampler.py --corner C`). The doubled-wire report has not been run again with it, so the doubled-wire miss stays in the open items until it is.
