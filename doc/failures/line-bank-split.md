# Splitting every bank bit between mid node and output

To keep the clock alive at the top codes at ss, each bank bit was tried as two equal halves, one on the mid node and one on the output of its rail, with their own switches (24 switches a stage). At ss_0v665_105c (transistors, 2 GHz, header rvt at 160 nm) the line took 364 ps at code 0, the LSB grew to 24 ps, the step from code 31 to 32 was 95 ps, and the clock was still lost from code 48. At ff_0v735_m40c the line spanned 179 to 756 ps, so the slow-to-fast ratio of the coarse step rose from 2.8 to 3.1. The output nodes drive the next stage, so a slow output edge also slows the next stage, and the bank weight grows faster than its capacitance at the slow corner.

Fix: all bits went back to the mid node with twelve switches. The top codes at ss are measured at 1 GHz (failure note: Coarse bank on one node loses the clock at high codes).
