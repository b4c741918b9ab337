# Tracking bank of unary switched units too slow to simulate

The planned kick-free bank keeps the binary bank for the search and moves a unary bank of one-LSB units while tracking, about 30 units a rail. We put 30 units of 1.29 fF, each with a 3-fin slvt switch at its bottom plate, on each rail of all twelve stages and ran the line deck at tt (coarse 22, fine 64, ten periods, one thread). The run took 53.8 CPU s against 25.7 s for the same deck without the units (`/usr/bin/time` on `ngspice -b` of `benches/line.sp` in a folder made by `cacsam_sim.hand_folder`, cells at fb4d8d9, schematic). The 720 switches are BSIM-CMG devices that are evaluated at every time step whether they switch or not, so every whole-IP deck would grow by about half. The sign-off already takes 677 CPU minutes against its budget of 200, and its last clean-clone run took 99 minutes of CI's 120 on eight cores, so this bank can't land as it stands.

A structure with one device a rail was tried next: a long-gate MOS capacitance with its gate on the mid node and its channel on a control node that a thermometer-coded resistor DAC drives, so that no device in the line switches while tracking and a code step arrives with the DAC's own time constant. On the same deck a pmos_slvt of l=800n and 12 fins a rail added 3.2 ps at tt and 2.0 ps at ff to the line delay with the control at 0 V, and moved the line delay by about 180 ps at tt and 131 ps at ff as the control rose to 0.7 V (ff: 1.9, 10.6, 15.9, 31.3, 38.6 and 33.0 ps for each 100 mV from 0.2 V up). A 16-fin device of l=200n gave only 60 ps at tt for 4.3 ps of added minimum delay, so the long gate is what keeps the load at the minimum small. The fast corner needs about 300 ps of tracking range (about 18 codes of about 8.5 ps each way), which this element reaches at about 28 fins for an estimated 5 ps more minimum delay at tt. Its gain changes by a factor of about three across the control's range at ff, so the DAC's weights, the range at ss and the ripple on the control node from the line's own edges still have to be measured before the element goes into the stage.

The figures of that first trial were made with the kit's model cards as they are, which leave BSIM-CMG's NQS model off, so a long channel's charge follows its gate at once. With NQS on (a copy of the cards with nqsmod = 1) the same 12-fin device at 800 nm gave 579.6 ps instead of 608.1 ps at 0.5 V (tt, band 19), so the quasi-static range overstates the element by about a third. A single PMOS large enough for the range also closes the pulse, because it slows only the edge that ends low: 36 fins at 1200 nm at ff, coarse 16, left both rails of stage 4 low at 0.4 V. A PMOS on vtrkp and an NMOS on its complement vtrkn, 18 fins each at 1200 nm, reach about 27 coarse codes each way of a 0.5 V lock point at ff for 375.1 ps of minimum delay at ss (Tracking element, block-level schematic runs at b788fa1), and a 10-bit R-2R DAC pair moves tap 8 by under 1 ps a code. The pair is sized but not in the line yet.

Not fixed yet. The bank stays binary, and the line bench's bank-step row, the staged or shaped carry and the glitch bench's boundary carries are open in signoff/pending.
