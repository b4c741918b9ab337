# Front end blind to an edge T/2 after the reset

At ss_0v665_105c with fb 240 ps early, the detector gave early on one cycle in three and late on the others. The reset pulse of the front end was 120 ps wide, because the same delay chain delayed both its rise and its fall. After the late edge the front end stayed blind for about 270 ps, so the next fb edge, 260 ps after ref, found its edge node still discharged and was missed.

Fix: the reset is the AND of the NOR output and its delayed copy. It rises after the delay, which gives the mutex its time, and falls as soon as the flops have cleared. The blind time after the late edge is now about 200 ps at ss, below T/2 at 2.2 GHz.
