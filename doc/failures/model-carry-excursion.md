# Tap 8 excursion across a carry

The model bench measures the excursion of tap 8 across every carry that the RTL makes in two runs around the model: the drift case, and a run whose input period ramps by one band's fine range up, down to the same distance below its start, and back, 8 µs each way. The excursion is the largest distance of the phase error from its mean over the eight logic cycles before the carry, taken over the carry's cycle and the eight after it. The project holds it to 3 ps.

The model bench runs on the logic of 05fe733 gave these figures (model around the RTL, line tables from the same runs' characterisation, `python3 benches/model.py --corner CORNER`):

| Corner | Carries up, down | Largest excursion |
|---|---|---|
| tt_0v70_25c | 4, 9 | 14.4 ps |
| ss_0v665_105c | 5, 6 | 26.8 ps |
| ff_0v735_m40c | 6, 12 | 8.8 ps |

Most of each excursion is the coarse step itself. The logic moves the coarse code and the learned fine move at the same edge. The bank acts on the next ref edge, while the fine move reaches the line through the header and vddl, which the model delays by one logic cycle (about a nanosecond on transistors). For that cycle tap 8 carries a whole coarse step, 20 to 23 ps at ss near the 2 GHz band. The model holds the old fine code at the line for the whole logic cycle, while on transistors vddl has moved part of the way by the first ref edge after the switch, so the transistor figure can be smaller. A transistor run of one carry each way is what settles it. The rest is the error of the learned move, a few codes near the top of the fine range, where a code is worth about 1 ps at ss.

## Attempts

1. Learned carry move (logic of 05fe733, above). `python3 benches/model.py --corner CORNER` gave 14.4, 26.8 and 8.8 ps at tt, ss and ff, and the clean-clone CI run gave 15.3, 24.4 and 8.8 ps. The learned move leaves a few codes of error, and the whole coarse step stays on tap 8 for the carry's logic cycle.
2. Fine move one logic cycle ahead of the coarse switch. In a copy of the RTL the sequencer loaded the new fine code at the carry and moved the coarse code on the next edge, so that in the model both halves reach the line on the same ref edge. The model's own run, `python3 model/run_model.py --set SET` (the logic bench's typical, slow and fast line tables, lock, a 1 µs loss and the supply and temperature drift with its carries), read 2.38, 17.34 and 2.32 ps against 13.16, 35.05 and 7.81 ps with the logic as it is. On transistors the same order with only half a cycle of lead gave +14.21 ps at ss (Tap 8 excursion across a carry on transistors, attempt 1), because vddl takes about 70% of a fine move within 0.65 ns. The gain in the model comes from its one-cycle vddl delay, so the change was not kept.
3. Attempt 2 with the first move up at 22 codes instead of 16. The same runs read 2.38, 12.03 and 2.32 ps, and 12.16 ps at slow with the first move down at 78 codes as well. The slow run's two carries read 9.35 and 12.03 ps, so fixed first moves still miss on the slow table.

## Analysis

The model steps once a logic cycle and holds the old fine code at the line for the whole cycle after the thermometer lines change, while the bank acts on the next ref edge. Any carry that switches both halves on one edge therefore shows about one coarse step on four ref edges plus the error of the move. Near 500 ps a step is 12 to 20 ps on the logic bench's typical table, 23 to 34 ps on the slow one and 7 to 8 ps on the fast one, going from fine 0 to fine 120, and the row can't come near 3 ps with the logic as it is. The one logic change that brings tt and ff under 3 ps in the model (attempt 2) does the opposite on transistors. The transistor note shows that the logic can't meet the row at ss on its own on the half-cycle grid of clk_logic. The model row stays open with its CI figures and three recorded attempts. What is still worth trying is a plant with vddl's first-order response at each ref edge, with its time constant taken from the line characterisation, so that the model judges a carry as the transistors do, and then the change to the line and the logic that the transistor note describes.

## With vddl's lag

The plant now takes the fine code through vddl as a first-order lag, with the time constants that the model bench measures at its corner, and the row is measured on every carry around the RTL with model/carry.py, as the glitch bench measures the transistors. `python3 benches/model.py --corner CORNER` (at 49a4341 for tt and ff, 3c624b0 for ss) gave 18.62, 24.17 and 12.54 ps, with the carries up at −8.78, −24.17 and +6.70 ps and the carries down at −18.62, +13.21 and −12.54 ps. At the glitch bench's own carries at tt the model reads within 0.3 ps of the transistors down and 1.8 ps up, with the same signs (the model page has the figures). What is left in the row is mostly the error of the learned move, such as a carry down in the tt drift case whose fine move of 89 codes overshoots by 17 ps, and a carry up at ss whose move of 22 codes overshoots by 6 ps before the lag adds its share. The lag model does not meet the row, and it was not meant to. It is the model in which the carry mechanisms of the architecture's Logic section can now be compared.
