# Stage delay mismatch four times its budget

The architecture budgets 0.7 ps of delay sigma for one stage at typical. The first run of the mismatch bench on the first-pass line (seeds 7001, 7002, 7004 and 7005 at tt_0v70_25c, coarse 23, fine 64, schematic) gave 2.33 ps between differential rail crossings. The 30-seed run after this pass gives 2.80 ps between true-rail crossings, which is what the restorers see (2.43 ps between differential crossings on the same seeds).

A linear sensitivity run (10 mV of delvtrand on one device at a time, one stage driven by a replica of a real rail at vddl 0.649 V and coarse 23) found the same 2.21 ps and put it in four devices:

| Device | Role | Share of the delay sigma |
|---|---|---|
| Nan, Nbp | first inverter, pulling the mid node and its bank | 0.94 and 1.14 ps |
| Ncp, Ndn | second inverter, switching on the slow mid-node edge | 0.97 and 1.22 ps |
| Ncn, Ndp, keepers | | 0.1 to 0.34 ps each |
| bank switches | | under 0.01 ps each |

Both terms scale as the inverse square root of gate area. The first inverter's share is its current error times the time it takes to charge the bank, and at a fixed stage delay a wider inverter needs a proportionally larger bank. Its share therefore falls only with the square root of the line's switched capacitance, that is of its power. The second inverter's share falls with its own size alone, because the bank dominates the mid node.

## Attempts

1. The second inverters went from 3 to 6 fins, which cuts their share by 1.4 and sharpens the rail that the restorers see. Together with the lighter rails it brought the longest delay at ff_0v735_m40c down to 596 ps (line bench), below the specification's 610 ps, and at ss_0v665_105c the top coarse codes lost their full mid-node swing within half a 1 GHz period, so the line bench failed there. The second inverters went back to 3 fins.
2. Every stage device, bank capacitor and header fin at four times, the decoupling too. This scales both inverters' shares together by a half at the same delay per code. The line bench gave 591.7 ps at the top code at ff_0v735_m40c (`python3 benches/line.py --corner ff_0v735_m40c`), below the specification's 610 ps, because the wire loads did not scale (failure note: Four-fold stage loses the top of the range at ff). No mismatch run was made on it.
3. The same stage with a 4.4-fold bank trimmed to binary weights. The line bench passes at every corner (143.5 to 1001 ps at tt, 194.3 to 1535 ps at ss, 109.8 to 643.1 ps at ff). The jitter bench gives 0.392 ps at ss and the loop bench locks at tt with 1.642 mW. No mismatch run has been made on this stage yet. By area alone the stage sigma should fall by half, to about 1.4 ps.

## Analysis

Getting to 0.7 ps from 2.2 ps by area alone needs ten times the gate area in the first inverters, and with it ten times the bank and the line's power. The four-fold stage already draws 1.271 mW in the line and header at tt (line bench), against 0.29 mW for the 3-fin stage. Halving the sigma once more from about 1.4 ps needs four times that area again, about 5 mW for the line alone, which is over the specification's 3 mW for the whole IP. Splitting each stage into four inverters of half the delay would save a factor of 1.4 at the same switched capacitance, which still leaves the line near 2.5 mW. The stage target is therefore out of reach inside the power specification with this topology, and the spacing row has to be met, if at all, with the stage's share near 1.4 ps.
