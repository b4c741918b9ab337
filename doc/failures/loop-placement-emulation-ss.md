# Loop bench's placement emulation at ss with PLACE_TARGET 896

The loop bench emulates the logic's placement from line-deck runs: it probes coarse 0 at fine 16 with the DAC at the placement's top code, and if the line there passes T it follows tracking down in eight levels 32 codes apart. With PLACE_TARGET 896 the line at ss, coarse 0 and DAC 896 is far longer than T and loses its swing, so the bench stopped with "the line at coarse 0 loses its swing with the DAC at 896" (clean-clone CI run at 019579d). The logic itself stops the placement at coarse 0 near DAC 576 to 640 on the line bench, and the eight levels below 896 would not reach that either.

Not fixed. The emulation needs to follow the placement's own rises (a rise of PLACE_STEP, then the coarse code down while D > T) rather than probe the target, or take a lost swing as a line longer than T and sweep down to the code where coarse 0 crosses T. The loop bench's rows stay in signoff/pending.
