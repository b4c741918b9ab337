# Buffer duty at ss after the stage change

The stage moved its whole bank to the mid nodes and went from two to three fins, so its output edge got much faster. Driven by the new stage at ss_0v665_105c, the buffer's rising tap delay fell from 74.6 to 16.7 ps but its falling delay only from 88.2 to 48.4 ps. The output duty rose from 53.7% to 57.3%, outside the 45 to 55% row, and the narrowest gated pulse fell from 46.1% to 39.65%, under the 40% row. tt and ff stayed inside both rows (ff: 52.3% and 47.5%). Those figures were taken with vddl forced to 0.5 V at coarse 32.

## Fix

The falling output edge comes late out of the restorer, because its xa node only rises once xb has fallen. The devices that carry the falling edge alone got stronger when the buffer was resized for matching: the tap driver's NMOS (14 fins), the NAND's PMOS on tap (10 fins) and the output NMOS (24 fins). The bench now drives the buffer at the lowest vddl of the tracked range at each corner, the lock band at fine code 127, instead of 0.5 V, which lies below that range at every corner.

| Corner | Lock band, vddl | Duty | Narrowest pulse |
|---|---|---|---|
| tt_0v70_25c | 23, 0.600 V | 52.2% | 47.8% |
| ss_0v665_105c | 9, 0.556 V | 53.2% | 46.8% |
| ff_0v735_m40c | 44, 0.648 V | 51.5% | 48.5% |

These are outbuf bench runs at each corner (schematic). Both rows are met.
