# Line table at the rails' crossings with the element raised

With the DAC at 512 the loop bench's transistor run at tt started 9.5 ps early at the codes where its line table put the delay 2 ps long. Before the element, the whole IP and the line bench had agreed to about 1 ps. Holding vtrkp and vtrkn stiff in the IP changed nothing, and behind 1 pF on the line deck the delay moved by 0.9 ps only, so the nodes' ripple was not the cause. On one line-deck run at coarse 8 and fine 80, the delay from out0 to out8 was 373.5 ps against 373.3 ps at the rails' differential crossings with the DAC at 0, and 490.6 ps against 501.0 ps with the DAC at 512. At ss with the DAC at 446 the two read 501.5 and 523.5 ps. The element shapes the rails, and the output buffers, which the detector and the sampler see through the tap nets, switch on them at another point than the differential crossing.

The loop bench now measures its own band at the buffered outputs, with vtrkp and vtrkn on ideal sources at the DAC's levels, in the line bench's order of codes. The line bench still takes the crossings, so its lock codes with the element raised are off by 10 to 22 ps from what the loop locks.

The first table was also measured with the DAC itself on the line deck, its fast path closed. That run put the band three codes lower than the ideal sources did (first code past T at 7 against 10), because the line's start from zero volts kicks the element's charge onto vtrkp, which the fast path's 15 ns takes longer than the run to remove.
