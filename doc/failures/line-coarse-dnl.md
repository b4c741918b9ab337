# Coarse steps grow at the bit boundaries

The first full coarse sweep at ss_0v665_105c (python3 benches/line.py --corner ss_0v665_105c, transistors) gave 359 ps at code 0 and steps of 17 to 25 ps inside each binary group, but 41.5 ps from code 7 to 8 and 54.7 ps from code 15 to 16. Measured alone, bits 0 to 4 added 16.7, 39.6, 82.3, 182.9 and 387.5 ps, so the large bits were worth up to 23 times the LSB instead of 16. Each bottom plate carries 0.15 fF of wire plus the switch drain, which an off bit already sees in series with its capacitor. For the 0.3 fF LSB that is about 40% of its effect, for the 4.8 fF bit 4 under 10%. The slower edges at large codes add to it.

Fix: every bit on the same node, each capacitor sized for its switched change C^2/(C + Cp) with Cp taken as 0.15 fF of wire plus 0.035 fF a switch fin, switch fins in proportion to the capacitor, and a trim from the steps measured at the bit boundaries at ss. The trimmed capacitors are within 3 % of the switched-change sizes.

Two trims were first taken from false steps. At ss and 2 GHz the codes above 24 are compressed (failure note: Coarse bank on one node loses the clock at high codes), which made bit 5 look light. A step of 29.3 ps from code 31 to 32 in the 1 GHz sweep was the first window of that sweep, measured before vddl had settled from code 0, and made bit 5 look heavy. The bench now applies the first code of every sweep from the start of the transient.
