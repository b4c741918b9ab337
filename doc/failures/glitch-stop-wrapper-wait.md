# Glitch bench's stop runs wait for a clk_logic edge inside the stop

In the clean-clone sign-off run at 48ac120, which held the twelve-stage line and the 32-fin detector, the glitch bench at ss_0v665_105c failed with "run stop_high: the wrapper never reached lost, return". Its stop_low run at ss printed no loss either, but the bench reports only the first failed run. Both stop runs passed at tt and ff in the same sign-off run.

## Cause

The wrapper (the glitch bench's cosim wrapper) prints the carry and then waits for two rising edges of clk_logic before it starts the fast clk_hk that finds the loss. The reference stop, though, is placed at a fixed time in the input's PWL (STOP_START_PS, 10.15 ns). When the second of those clk_logic edges would come after the last reference edge before the stop, the wrapper sits through the whole stop, starts clk_hk only after the return, and never sees the loss. The outputs are then never gated, and they start again with the reference. Which of every four reference edges clocks the divider is set at power-up, because cacsam_div4 has no reset, so the race depends on the divider's start-up phase and on the line's input delay.

The waveforms of the sign-off run and of our own run show this (schematic, whole IP with the logic in d_cosim):

| Run | Carry | clk_logic rises from the carry on | Last tap 0 rise before the stop | Loss found |
|---|---|---|---|---|
| sign-off at 48ac120, ss, stop_high | 6.903 ns | 6.900, 8.901, then 16.883 ns | 10.316 ns | never |
| sign-off at 48ac120, ss, stop_low | 6.903 ns | 6.900, 8.899, then 16.886 ns | 10.314 ns | never |
| sign-off at 48ac120, tt, stop_high | 6.370 ns | 6.368, 8.368, 10.368 ns | 10.302 ns | 13.547 ns |
| sign-off at 48ac120, ff, stop_high | 5.864 ns | 5.863, 7.862, 9.862 ns | 10.305 ns | 13.039 ns |
| this tree, ss, stop_high | 6.276 ns | 6.275, 8.277, 10.277 ns | 10.192 ns | 13.454 ns |

At ss in the sign-off run the divider was clocked by the tap 0 edges at 6.815 and 8.816 ns, so its next edge needed the tap 0 rise at 10.816 ns, which the stop removed. Nothing in the detector takes part, since the loss is found from clk_logic alone.

## Runs on this tree

With the four-fold stage's line and the 32-fin detector, the stop_high run at ss passed (`python3 benches/glitch.py --corner ss_0v665_105c --runs stop_high --jobs 1`): no runt, a narrowest pulse of 44.96% and a carry excursion of −10.7 ps, which misses the 3 ps row by about as much as the 10.76 ps of the 4-fin detector in the project's results. It passed with no reference cycle to spare, because the wrapper's second clk_logic edge came from the last tap 0 rise before the stop. A divider that powered up one reference edge later would, by the same count of edges, leave the wrapper waiting through the stop as above.

## Fix, not made here

The stop runs must find the loss whatever the divider's phase. The wrapper can start clk_hk at the carry in the stop script, with no wait for clk_logic edges. Or it can stop waiting for those edges once clk_logic has been still for longer than a logic cycle. The carry excursion needs only the tap 8 edges, which the analog run makes either way.
