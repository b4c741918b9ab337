# Logic power over its budget in lock

The architecture gives the logic 0.5 mW at TT, from the flow's power report with clk_logic at 550 MHz (a 2.2 GHz input) and clk_hk at 50 MHz. The flow bench now reports 0.567 mW (layout, OpenSTA at the TT Liberty corner). The figure came from the STA step of flow/run.sh alone, run on the routed design of one earlier run of the stock flow on this RTL: `flow/activity.py` on that run's 6_final.v, then `openroad flow/sta.tcl` at typical with the environment that flow/run.sh sets, then `python3 benches/flow.py --reports` on the result. It gave registers_without_activity = 0 of 394 registers. The whole bench, with a fresh run of the flow (`signoff sim signoff/cacsam.toml flow`, 28.8 minutes of wall time on one core), gave the same 0.567 mW with 0 of 394 registers missed, 0.153 mW of it in the clock tree. The breakdown below is from the first of the two.

## How the figure is made

flow/activity.py runs the RTL in Icarus around the model (tb/test_startup.py with the typical line table) at 2.2 GHz from reset into lock, and dumps every net to a VCD. Only the lock window is counted, from the cycle after the outputs open to the end of the run (659 logic cycles, 1.2 µs). Every register output pin of the routed netlist gets the transitions per clk_logic cycle and the duty of its RTL signal, and so does every input port. OpenSTA then propagates the activity through the gates. In lock the register outputs average 0.031 transitions a cycle. The loop filter moves most (a1, a2 and the low accumulator bits at 0.2 to 1 a cycle), and the detector flags early and late run at 0.2 a cycle.

Two things had to be settled before the figure could be trusted. With only the ports annotated, OpenSTA leaves every register output still. Tie cells have no inputs, so OpenSTA also gives their outputs the default input activity of 0.1 at a duty of 0.5. Each of the 344 DFFASRHQNx1 flops has its unused set or reset tied to a TIEHI, so every one of them looked held in set or reset half the time, which hid about 30% of their internal power. The file now holds all 357 tie outputs constant, and the figure went from 0.508 to 0.567 mW.

## Where the power goes

| Part | mW | Share |
|---|---|---|
| clock tree, buffers and wires (clk_logic and clk_hk) | 0.148 | 26% |
| register clock pins with the data still (268 flops on clk_logic 0.180, 126 on clk_hk 0.008) | 0.188 | 33% |
| register data pins and outputs | 0.028 | 5% |
| combinational gates and their wires, propagated by OpenSTA | 0.203 | 36% |
| leakage | below 0.001 | |
| total | 0.567 | |

The first two rows come from the same OpenSTA session with every activity in the file set to 0, which gives 0.336 mW. So two thirds of the budget goes on clocking 394 flops before any data moves, and most of that is the clk_logic domain.

The data part is where the method is weakest. OpenSTA propagates densities through the gates as if every input were independent, and in the loop filter's adders and comparators the nets reach 4 to 6.5 transitions a clk_logic cycle (for example 3.6e9 transitions a second on the output of one OR3 in the a2 path). In a zero-delay simulation a net of this logic changes at most once per clk_logic edge, plus once at the falling edge where the detector flags change. To size that, the same 1.2 µs of lock was run once through the routed netlist itself, outside the bench: the gate netlist in Icarus with the kit's cell models (the two flop types as plain behavioural models), its inputs replayed from the RTL run's VCD, and the gate-level VCD read into OpenSTA with read_vcd, which annotated all 10852 pins. After the window's first edge its outputs (coarse, m, u, oe, locked, prdata) toggled exactly as in the RTL run. That run gives 0.421 mW, with 0.208 mW in the registers, 0.148 mW in the clock tree and 0.065 mW in the combinational logic. The propagated data power is about three times the simulated one, and the simulated figure meets the budget with 16% to spare.

## What would close it

The logic was not changed in this work. These are the levers, none of them tried yet.

- Measure the data power from a zero-delay gate-level run of the lock window, as above, instead of propagating densities. This would give about 0.42 mW by the single run above, and the bench would need the same registers_without_activity count on the annotated nets.
- Gate the clock of register groups that hold still in lock. In the RTL run 227 of the 268 clk_logic flops never change in lock (the search, learning, timeout and configuration registers among them), and each one's clock pin takes about 0.67 µW.
- Look at the clock tree. It costs 0.148 mW, a quarter of the figure, with fifteen BUFx16f leaves for the 268 clk_logic sinks.

## Attempts

No design change has been tried against this row yet. It stands in signoff/pending with the figure above.
