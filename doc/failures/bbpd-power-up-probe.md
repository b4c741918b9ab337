# Detector probe lands on the power-up reset at ss

With the 32-fin timing path in the blocks, the model bench at ss_0v665_105c in the clean-clone sign-off run at 48ac120 stopped at its sign probe with "the detector gives no clean decision at 20 ps". The probe is one short run of the detector deck (`detector.decide_run` at +20 ps, three reference cycles, the first pair not judged), started from zero volts like every detector run.

## What the probe saw

We ran the probe alone from a small script in a run folder of its own, which calls `decide_run(setup, 20.0, CLOCK_DELAY_PS[ss], ...)` on this tree's blocks (schematic, single wires). The netlist holds the divider, so clk_logic comes from cacsam_div4 and the stand-in delay is not used. The answer was 0. The grants at the pins, against the first edge of each pair (314.2, 814.5 and 1314.5 ps):

| Signal | Rises (ps) | Falls (ps) |
|---|---|---|
| early_g | 175.0, 379.8 | 315.6, 963.9 |
| late_g | 1344.5 | 1481.3 |

So the second pair, the first one judged, had no grant at all. A copy of the same deck that also wrote the detector's inner nodes showed why. Both edge flops powered up set: up_y and dn_y fell together at 142.9 ps with ref and fb still low. The detector's own reset then rose at 247.0 ps and fell at 314.5 ps, 0.3 ps after the first ref edge, so that edge met a discharged up_x and was lost while the fb edge at 334.3 ps was taken. The fb flop stayed set into the second cycle and swallowed its fb edge, and the reset after the second ref edge (889.5 to 962.4 ps) cleared both flops without a new grant. The third pair was clean.

The run was long enough and the clock was not involved, because the grants never depend on clk_logic. Nothing in the steady state was wrong, because the detector bench's sweep at ss leads with six unjudged cycles and decided every cycle.

| Blocks and corner | Power-up state | Probe answer |
|---|---|---|
| 4-fin detector (main's benches), ss | armed, reset only after the first edges | +1 |
| 32-fin detector, ss | both flops set, reset 247.0 to 314.5 ps | 0 |
| 32-fin detector, tt | armed (up_q low at 19.1 ps) | +1 |
| 32-fin detector, ss with doubled wires | no grant before the first edge | +1 |

The one-run offset grid (`detector.offset_grid`) starts at the same 300 ps and passed at ss (0.0003 ps, bracket 0.244 ps), but only because the grant from power-up fell at 321.8 ps, inside its unjudged lead cycle. The loop bench uses the same grid.

## Fix

The detector's power-up state is not a property of the chip that any row asks for, since the logic is held in reset long after the detector has cleared itself. So the bench was fixed, not the circuit. The probe and the grid now start their edges at 600 ps, and both fail with a message of their own when a grant is still high at their first edge, so a power-up that has not cleared is reported as such and never taken for an arbiter fault. They still judge every pair after the first, and a missing or doubled grant still gives no decision. Tests on a synthetic deck cover the sign, the missing, doubled and mixed grants, the unjudged first pair, a lost edge and the power-up check.

After the fix, the same script at ±20 ps answered +1 and −1 at tt, ss and ff and at ss with doubled wires, and the grid at ss gave the same offset and bracket as before. The whole model bench then passed its probe at every corner (`python3 benches/model.py --corner CORNER --out build/model_CORNER`), with a detector sign of 1 and offsets of 0.00025, 0.00032 and 0.00023 ps at tt, ss and ff, and it met its rows except carry_excursion, which it misses as before.

Note that the retimer in these short runs still catches the grant from power-up, because the deck releases rst_n at 100 ps. Its flags are not read by the probe.
