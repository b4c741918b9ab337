# Coarse steps grow at the bit boundaries

The first full coarse sweep at ss_0v665_105c (python3 benches/line.py --corner ss_0v665_105c, transistors) gave 359 ps at code 0 and steps of 17 to 25 ps inside each binary group, but 41.5 ps from code 7 to 8 and 54.7 ps from code 15 to 16. Measured alone, bits 0 to 4 added 16.7, 39.6, 82.3, 182.9 and 387.5 ps, so the large bits are worth up to 23 times the LSB instead of 16. Each bottom plate carries 0.15 fF of wire plus the switch drain, which an off bit already sees in series with its capacitor. For the 0.3 fF LSB that is about 40% of its effect, for the 4.8 fF bit 4 under 10%. The slower edges at large codes add to it.

Fix, not yet simulated: size each capacitor for its switched change C^2/(C + Cp) rather than C, which gives about 0.37, 0.65, 1.27, 2.31 and 4.40 fF for bits 0 to 4 at ss, then check bit 5 and the other corners.

The same sweep lost the clock at 2 GHz at codes 32, 33 and 40 and above (no stage crossing in the window), so delay_max could not be measured at ss at 2 GHz. Codes above 32 are not visited at ss by the band search, but the bench must measure the top codes there at a lower input frequency or the line must be made to pass them.
