# Logic flow's CPU time

The flow bench runs the logic (396 registers, about 3,600 cells after repair) through the stock ORFS flow on ASAP7 and times the routed design at the slow and fast Liberty corners. Its share of the sign-off's 200 CPU minutes is part of the 12 minutes that the architecture gives the logic, reset and flow benches together, and it took 22.00 CPU minutes on its own.

## Where the time goes

The run at 5caea64's flow configuration (`python3 benches/flow.py --out DIR` on a copy of the tree, NUM_CORES=1, one run at a time on a shared machine) gave these step times, from the ORFS logs.

| Step | CPU time |
|---|---|
| synthesis | 32 s |
| floorplan, tap cells and grid | 52 s |
| placement | 87 s |
| clock tree and its repair | 34 s |
| global route | 144 s, of which 118 s pin access |
| detailed route | 849 s, of which 106 s pin access and 715 s the router's passes |
| fill, merge and final report | 50 s |
| replay, activity and STA at three corners | about 37 s |

About 10 s of every ORFS step is spent reading the slow and fast Liberty files. The detailed router left 499 violations after its first pass over the block (4.5 minutes), and its second pass, which again visits the whole block, took 5.7 minutes to bring them to 43. The two later passes took 1.6 minutes and 5 s. The violations were in M1 to M4, mostly end-of-line keep-outs and rechecks in M2.

## Attempts

1. The block was given 40% utilisation instead of 30%, a placement density of 0.55 instead of 0.45, one site of padding on either side of every cell, and no routability-driven placement, which had found the congestion below its target and inflated nothing. The padding cut the pin access from 118 to 30 s in global routing and from 106 to 30 s in detailed routing. The first pass of the router left 571 violations and took 5.4 minutes, and the second took 6.0 minutes, so the router's passes lost most of what the pin access gained. The whole bench took 20.72 CPU minutes, with every row met (table below). The flow fault (the hold margin's sign reversed) read a hold slack of −0.0102 ns at fast and −0.0071 ns at slow, 20.31 CPU minutes, so it is still caught.
2. The padding and the placement without routability were kept at the first floorplan's 30% utilisation and 0.45 density. The pin access took 42 and 40 s, the router's first pass left 528 violations in 5.5 minutes and the second 41 in 5.6 minutes, and the last violation took a pass of 2.1 minutes to clear. The whole bench took 22.18 CPU minutes with every row met, so the flow keeps the settings of the first attempt (commit 9a45ae3).

| Figure | Before (5caea64) | Attempt 1 (kept) | Attempt 2 | Row |
|---|---|---|---|---|
| setup_slack_slow_ns | 0.1074 | 0.0924 | 0.0980 | ≥ 0 |
| hold_slack_slow_ns | 0.0519 | 0.0355 | 0.0491 | ≥ 0 |
| setup_slack_fast_ns | 0.8618 | 0.8649 | 0.8676 | ≥ 0 |
| hold_slack_fast_ns | 0.0185 | 0.0174 | 0.0192 | ≥ 0 |
| route_violations | 0 | 0 | 0 | 0 |
| logic_power_mw (TT) | 0.444 | 0.417 | 0.440 | ≤ 0.5 |
| cell_area_um2 | 423 | 420 | 425 | |
| cpu_minutes | 22.00 | 20.72 | 22.18 | |

Every figure is from the layout of the logic, OpenSTA with 5% derates, each from one run of `python3 benches/flow.py` on a copy of the tree. The machine was shared with other jobs, and a loaded machine reads more CPU time for the same work (26% more in the loaded CI run that the architecture cites), so the 1.3 minutes between the first two runs is within what load alone can move. The pin access's fall from about 110 to 30 s in each router run is well beyond it.

## Analysis

The router's first two passes over the whole block cost 10 to 11.5 CPU minutes in every run, and the padding made them about a minute slower than without it. The pin access, the Liberty reads and the steps before routing take about 8 minutes more. The flow is therefore at about 20 CPU minutes on this netlist with the stock router, against the architecture's 12 minutes for the logic, reset and flow benches together. Fewer cells would shorten the router's passes, for example the 357 tie cells that hold the unused set or reset of the DFFASRHQNx1 flops, or the 247 hold buffers. Both belong to the RTL and the constraints, not to the flow's settings, and neither was tried.
