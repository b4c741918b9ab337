# Tap 8 excursion across a carry

The model bench measures the excursion of tap 8 across every carry that the RTL makes in two runs around the model: the drift case, and a run whose input period ramps by one band's fine range up, down to the same distance below its start, and back, 8 µs each way. The excursion is the largest distance of the phase error from its mean over the eight logic cycles before the carry, taken over the carry's cycle and the eight after it. The project holds it to 3 ps.

The model bench runs on the logic of 05fe733 gave these figures (model around the RTL, line tables from the same runs' characterisation, `python3 benches/model.py --corner CORNER`):

| Corner | Carries up, down | Largest excursion |
|---|---|---|
| tt_0v70_25c | 4, 9 | 14.4 ps |
| ss_0v665_105c | 5, 6 | 26.8 ps |
| ff_0v735_m40c | 6, 12 | 8.8 ps |

Most of each excursion is the coarse step itself. The logic moves the coarse code and the learned fine move at the same edge. The bank acts on the next ref edge, while the fine move reaches the line through the header and vddl, which the model delays by one logic cycle (about a nanosecond on transistors). For that cycle tap 8 carries a whole coarse step, 20 to 23 ps at ss near the 2 GHz band. The model holds the old fine code at the line for the whole logic cycle, while on transistors vddl has moved part of the way by the first ref edge after the switch, so the transistor figure can be smaller. A transistor run of one carry each way is what settles it. The rest is the error of the learned move, a few codes near the top of the fine range, where a code is worth about 1 ps at ss.

A learned move alone can't meet 3 ps while the two halves of a carry reach the line at different times. The architecture's other candidates remain: a coarse switch timed to vddl's settling, a carry spread over the stages one at a time, or a straighter fine curve with a smaller coarse step. The row stays open until one of them is built and measured. This is the first recorded attempt.
