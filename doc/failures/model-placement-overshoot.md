# Placement overshoot at coarse 0 at the slow corner

With the first placement values (PLACE_STEP 64, TRACK_CYCLES 16), the logic's mirror at ss, 2.2 GHz, with the element in its quasi-static view, never locked and searched again every 2 µs. The placement had brought the coarse code down to 1 with the DAC at 448, where the line at coarse 0 fell just short of the period. The rule then raised the DAC by a whole step to 512 and came down to coarse 0, where the line read 493 ps against a period of 454.5 ps. Tracking started there with the fine code at its bottom and could only take the 38 ps out with the DAC, a code every 16 cycles. The 1024-cycle lock timeout ran out first (`python3 model/choose_placement.py`, model, at 2326ecd with the values above).

The overshoot at coarse 0 is up to one step of the placement, and the walk back takes the step times TRACK_CYCLES cycles, so the two were chosen together. PLACE_STEP 48 with TRACK_CYCLES 8 locks every run of the choice, in 1.92 µs at worst, and so do 64 with 8 (2.30 µs) and 32 with 16 (2.49 µs). The RTL's defaults are now 48 and 8.
