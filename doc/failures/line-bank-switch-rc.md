# Bank switches too small for the large bits

With one-fin switches on every bit except the top two, bit 4 (about 7 fF at ss) charged through roughly 8 kOhm of switch, an RC of about 60 ps on top of the stage's own edge. At ss and full code the stage delay reached 700 ps and the clock did not propagate. Large switches on every bit fixed the RC but added about 1 fF of off-state drain load a node, which pushed the minimum-code delay at ss from 382 ps (no bank) to 554 ps.

The first fix (1, 1, 1, 2, 4 and 8 fins) still left the RC different from bit to bit. With 2-fin inverters and switches of 1, 1, 1, 1, 2 and 4 fins, the step from code 7 to 8 at ss was -6.4 ps on an ideal supply. With 3-fin inverters and a one-fin switch on the 1.65 fF bit 2, bit 2 was worth 2.7 LSB instead of 4. An RC that is not small against the edge makes a bit's weight depend on the edge speed, so bits with different RC lose their ratio.

Fix: switch fins in proportion to the capacitor (1, 1, 2, 4, 7 and 14 fins for bits 0 to 5, about one fin a fF), so every bit sees nearly the same RC and the same edge, and the ratio holds at any code.
