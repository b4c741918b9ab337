# Logic outputs a nanosecond late in d_cosim

The d_cosim instance applied every output change 1 ns after the input event that caused it, which is the model's default delay and two reference cycles at 2 GHz. The loop latency measured on transistors would have been half a logic cycle too long. The model line now sets delay=1e-12, and the bridges give their delays and edges in picoseconds as well.
