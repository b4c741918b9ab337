# Element's DC current through the DAC's filter resistor

In the whole-IP runs the tracking element drew a DC current of 68 to 160 nA from vtrkp and vtrkn, and the current changed steeply with the codes and the levels (failure note: Element's DC current through the DAC's resistance). The DAC held both nodes through its slow path, the ladder's 13 kOhm and a 72 kOhm filter resistor into 1 pF, so the current gave an offset of 6 to 14 mV that settled with 120 to 137 ns. Every whole-IP bench that starts in lock saw tap 8 drift by about 1.4 ps over its window against 0.3 ps. Every release of the fast path (the boost ladder, about 2.9 kOhm) also moved vtrkp by the current times the difference of the two resistances, about 10 mV, and that step settled over 137 ns with the outputs open.

## Fix

The filter resistor and its switch are gone. The ladders drive vtrkp and vtrkn directly into 2.8 pF each, so the element's current sees only the ladder's 13 kOhm, and the offset and its change with the codes shrink by 13/85. The larger capacitor keeps the slow time constant in the carry study's 30 to 100 ns range (35 ns at ff, 52 ns at ss). The boost ladder stays as the fast path while fast is high, now with 1.1 kOhm units and 200-fin switches, so a full-scale step settles within 33 ns at ss into the larger capacitor.

A release still moves the nodes, because the two paths turn the element's current into different offsets. The logic lets fast go as its gated settling wait begins and opens no output until SETTLE_CYCLES cycles of clk_logic later. The row dac_release_step therefore takes the part of the step still to come at the end of that wait, counted at the fastest input (four periods of 2.2 GHz a cycle). The bench prints the settled step (release_settled_step_mv), what is left after the wait (release_step_mv) and the slow time constant (slow_tau_ns) that the model and the logic use.

## Figures

Schematic (transistor) runs of `python3 benches/track_dac.py --corner C` at f5ccd8a, with SETTLE_CYCLES 16 in the RTL at that commit (a wait of 29.1 ns). Commit 720d229 changes only the netlist's comments.

| Figure | tt | ss | ff |
|---|---|---|---|
| Slow time constant, vtrkp and vtrkn (ns) | 42.90, 41.76 | 52.06, 50.81 | 35.32, 34.21 |
| Fast time constant (ns) | 3.687 | 4.480 | 3.073 |
| Full-scale settling with fast high (ns) | 26.50 | 32.37 | 21.87 |
| Output resistance, slow and fast (kOhm) | 13.04, 1.236 | 15.00, 1.391 | 11.08, 1.099 |
| Element's capacitance, vtrkp and vtrkn (pF) | 0.469, 0.382 | 0.369, 0.287 | 0.647, 0.547 |
| Element's DC current into vtrkp and vtrkn (nA) | −6.13, +0.88 | −9.16, +1.13 | −2.76, −0.36 |
| Settled release step (mV) | 0.022 | 0.133 | 0.187 |
| Release step left after the wait (mV) | 0.095 | 0.115 | 0.134 |
| Largest backward carry step over the seeds (LSB) | 0 | 0 | 0 |
| Static power with fast low (µW) | 90.99 | 124.99 | 113.89 |
| CPU minutes of the bench | 2.27 | 2.48 | 2.32 |

The left-over step is larger than the settled one because fast falls during a mid-node edge. We read the jump in the first period after the fall as the element's charge from that edge, part of which the fast path has carried when it opens, so the node starts up to 0.31 mV from its new level and settles from there with the slow time constant. With 16 cycles the row misses at ss and ff. About 22 cycles bring it under 0.1 mV at every corner, and at 80 cycles the bench's figure would be about 12 µV at ss.

## Caveats

The bench's element, with ideal mid-node waves and a 0.5 ps step, draws only a few nA, far less than the whole-IP runs found. Its current depends on the time step. With `--element-step-ps 3` at tt (same commit) the element alone draws +33.2 nA into vtrkp and −62.5 nA from vtrkn. Part of the whole-IP figure may therefore come from the 3 ps step of those runs. If the element does draw 160 nA in the IP, the settled release step is about 2.2 mV at ss, which needs 88 cycles of wait to come under 0.1 mV and 108 to come under 0.05 mV.

The release run itself takes 1 ps steps to stay within the CPU budget. With `--element-step-ps 1` at ff (same commit) the element alone reads +9.55 nA into vtrkp and −12.41 nA from vtrkn, about 12 nA away from its 0.5 ps figures in either direction. Across the 10 kOhm between the two paths that is about 0.12 mV, close to the settled steps that the release run reads at ff (+0.187 and −0.093 mV), so most of those come from the time step. After a wait of two time constants or more the error is under 0.015 mV.
