# Buffer duty at ss after the stage change

The stage moved its whole bank to the mid nodes and went from two to three fins, so its output edge got much faster. Driven by the new stage at ss_0v665_105c, the buffer's rising tap delay fell from 74.6 to 16.7 ps but its falling delay only from 88.2 to 48.4 ps. The output duty rose from 53.7% to 57.3%, outside the 45 to 55% row, and the narrowest gated pulse fell from 46.1% to 39.65%, under the 40% row. tt and ff stay inside both rows (ff: 52.3% and 47.5%).

Not fixed yet. The restorer's pull-down must be rebalanced against its cross-coupled PMOS for the faster input edge, and the closed loop rerun with the new buffer. Both rows stand in signoff/pending with these figures.
