# Partial swings measured as edges

At ss_0v665_105c and 2 GHz the coarse sweep reported delays for codes 49 to 63 that jumped between 431 and 1231 ps from one code to the next, and negative steps between codes 35 and 39. The clock was dying there. The taps still crossed zero, so the edge-following measurement took the small swings as edges, and the mid nodes had stopped reaching their rails long before the taps showed it.

Fix: the bench writes the differential mid node of stages 1 and 8 beside the taps, and a code counts as measured only if every tap and both mid nodes swing past 90 % of vddl both ways in the window. Codes that fail this at 2 GHz are measured again at 1 GHz.
