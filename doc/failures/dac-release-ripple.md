# Release moved vtrkp by the element's ripple

With the filter switch opened within one edge, releasing fast at a mid-node edge moved vtrkp by -0.37 mV and vtrkn by +0.27 mV at tt, and by -0.04 to +0.16 mV at other moments of the period. While the switch conducts, the fast path pulls vtrkp back a little between the element's kicks, so the node sits off its period mean by an amount that depends on the moment, and a sudden release keeps that offset. Without the element the same release moved the nodes by under 35 uV.

A fade through 400 kOhm into 20 fF (about 8 ns) made the move the same at every moment, but at ff it was still under way when the boost ladder's legs fell, which pulled lp through the half-open switch and moved vtrkn by +0.20 mV (0.25 ps steps). Through 1.2 MOhm it reached +0.66 mV.

Fix: the gates are let go through 133 kOhm into 20 fF (2.7 ns at tt), so the switch fades over a few periods, and the boost switch opens about 10 ns after fast falls with the boost ladder 1.4 ns later. The move is then 8, 30 and 14 uV at tt, ss and ff, and the same at either edge.
