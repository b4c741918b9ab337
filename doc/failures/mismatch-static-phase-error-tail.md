# Static phase error over mismatch at one seed's detector flip

The clean-clone CI run at 5dbd2d2 gave a worst static phase error of 4.407 ps over the mismatch bench's 30 seeds at tt, against the project's 3 ps. The run before it, at c676ab9, gave 2.59 ps. The miss comes from one seed. At seed 7029 the detector flips at −3.851 ps, and the line sits at fine codes 72 and 73. Every other seed stays within 2.2 ps (schematic, `signoff run` in `.ci/run`, mismatch bench at tt_0v70_25c).

Between the two runs the output gate gained six devices a buffer, and the stage and its bank went to four times the fins. The first change shifts the seeded threshold draws of every device that comes after the buffers in the netlist, the detector among them. The detector's own flip spread reads 1.144 ps in this run against 0.88 ps before, on a new set of draws for an unchanged detector. With a sigma near 1.1 ps, a flip of 3.85 ps in 30 seeds is a 3.4-sigma draw. So the row was met before on a lucky draw rather than by a detector that meets its own budget (the detector offset row, 0.35 ps, is open with three recorded attempts).

A trial of the detector's timing path (nx and pq at 8 fins, nq at 2) cut the flip spread by about 13% on seeds 7001 to 7010 and the worst static phase error there from 2.59 to 2.03 ps (failure note: Detector offset spread with 1-fin front-end devices). That trial was not run at seed 7029 or at the other corners, and is not in the blocks.

A sensitivity run at seed 7029's first draws later showed that no device outside the detector's timing path sets its flip, and the timing path was then sized from the measured shares on a branch (failure note: Detector offset sigma with 4-fin timing devices). With that detector the named case first_draws_7029 flipped at −1.04 ps, with a static phase error of −1.65 ps. It is not in the blocks, and the named case reads −4.404 ps on them (mismatch bench at af3dad9).
