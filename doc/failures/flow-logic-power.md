# Logic power over its budget in lock

The architecture gives the logic 0.5 mW at TT, from the flow's power report with clk_logic at 550 MHz (a 2.2 GHz input) and clk_hk at 50 MHz. The flow bench first reported 0.567 mW, with the RTL run's register activity propagated through the gates by OpenSTA. That propagation overstated the switching of the loop filter's adders about three times. The bench now takes the activity of every pin from a zero-delay gate-level simulation of the routed netlist over the same lock window, as is usual for sign-off power, and the whole flow bench gives 0.444 mW (layout, OpenSTA at the TT Liberty corner). The logic was not changed. This is a better measurement of the same design, not a design fix.

## How the figure is made

flow/activity.py runs the RTL in Icarus around the model (tb/test_startup.py with the typical line table) at 2.2 GHz from reset into lock and dumps every net to a VCD. The lock window runs from the cycle after the outputs open to the end of the run (659 clk_logic cycles, 1.2 µs), and the script writes it beside the dump.

flow/replay.py then runs the routed netlist (6_final.v) in Icarus with the kit's own cell models, read from the platform's verilog/stdcell folder under $FLOW_HOME. Its testbench drives the netlist's inputs with every value change of the RTL run from time zero to the end of the window, so the gates go through the same reset and search and reach lock in the same state. Over the window every output port must change exactly when and as the RTL's did, and an unknown value fails. In the whole bench run the 71 output bits made 133 changes in the window and all of them matched. The testbench dumps every net and cell pin over the window, shifted 1 ps earlier, so that no event falls on the dump's first or last time step and OpenSTA counts the same clock edges as the RTL window. The replay takes about 9 s.

Icarus 13 prints "sorry: ifnone with an edge-sensitive path is not supported" for three specify lines of DFFASRHQNx1 and compiles the rest. A zero-delay run uses no specify path, so these are the only messages that the build may print, and any other fails the bench. No behavioural stand-in for a kit cell is needed.

flow/sta.tcl at TT first sources the propagated activity file and reports power (logic_power_propagated_mw, printed for comparison). It then reads the gate-level VCD with read_vcd, which replaces every earlier annotation, and reports power again (logic_power_mw, the row's figure). The bench counts the pins that the dump annotated in report_activity_annotation and fails when it missed more than half of them. registers_without_activity counts the registers with an output pin that the dump missed.

For the propagated figure, tie cells needed care. They have no inputs, so OpenSTA gives their outputs the default input activity of 0.1 at a duty of 0.5. Each of the 344 DFFASRHQNx1 flops has its unused set or reset tied to a TIEHI, so every one of them looked held in set or reset half the time. The activity file holds all 357 tie outputs constant. In the replay the ties are constant by simulation.

## What the zero-delay method leaves out

Every gate switches at the instant its inputs do, and Icarus writes one value per net and time step, so a net changes at most once per input event. Glitches, the extra transitions that unequal path delays cause in the adders and comparators before they settle, are not counted, and their power is left out of logic_power_mw. The propagated figure is printed beside it. It is no upper bound either, because OpenSTA treats every gate input as independent and puts 4 to 6.5 transitions a clk_logic cycle on adder nets that change at most twice a cycle in the replay (in the first propagated run, 3.6e9 transitions a second on the output of one OR3 in the a2 path). A timing simulation with the routed delays (an SDF from OpenSTA annotated in Icarus) would measure the glitches. It was not run.

## Figures

Both runs use the bench's own steps. The first ran the steps of flow/run.sh after the ORFS run (flow/activity.py, flow/replay.py, then `openroad flow/sta.tcl` at the slow, fast and typical corners with the environment that flow/run.sh sets, then `python3 benches/flow.py --reports`) on the routed design of one earlier run of the stock flow on this RTL. The second is the whole bench with a fresh run of the flow, `signoff sim signoff/cacsam.toml flow -j 1` (22.9 minutes of wall time on one core). Its flow run is newer, on RTL with 396 registers, so its figures differ a little from the first run's.

| Run | logic_power_mw | logic_power_propagated_mw | Pins from the dump | registers_without_activity |
|---|---|---|---|---|
| STA step alone | 0.423 | 0.567 | 10698 of 10698 | 0 of 394 |
| whole flow bench | 0.444 | 0.589 | 10754 of 10754 | 0 of 396 |

The report's groups from the whole bench run show where the two methods part.

| Group | Propagated, mW | Replay, mW |
|---|---|---|
| sequential | 0.218 | 0.211 |
| combinational | 0.197 | 0.059 |
| clock tree | 0.174 | 0.174 |
| leakage (in the rows above) | below 0.001 | below 0.001 |
| total | 0.589 | 0.444 |

The clock tree and the registers, whose power is mostly their clock pins, come out nearly the same either way. The combinational logic differs by a factor of 3.3, which is the propagation's overcount of the data nets. In the replay no net changes more than twice in one clk_logic cycle.

## Margin

The row is met with 11% to spare (whole bench run), and 0.385 mW of the 0.444 mW is the clock tree and the registers, most of it spent on clocking them. These levers would add margin, and none of them has been tried:

- Gate the clock of register groups that hold still in lock. In the whole bench run's RTL window 342 of the 396 registers never change (the search, learning, timeout and configuration registers among them).
- Look at the clock tree. It costs 0.174 mW, about 40% of the figure.

## Attempts

No design change has been tried against this row. The change from propagated to simulated activity is a better measurement of the same netlist, not an attempt.
