# Bank switches too small for the large bits

With one-fin switches on every bit except the top two, bit 4 (about 7 fF at ss) charged through roughly 8 kOhm of switch, an RC of about 60 ps on top of the stage's own edge. At ss and full code the stage delay reached 700 ps and the clock did not propagate. Large switches on every bit fixed the RC but added about 1 fF of off-state drain load a node, which pushed the minimum-code delay at ss from 382 ps (no bank) to 554 ps.

Fix: slvt switches at 20 nm with 1, 1, 1, 2, 4 and 8 fins for bits 0 to 5, so the RC of the large bits stays near the edge time and the off-state load stays small.
