# Coarse bank on one node loses the clock at high codes

The first line put all six bank bits on the mid node of each rail. At ss_0v665_105c and 2 GHz the clock died after two stages at codes of 31 and above: with 31 units of bank on the mid node its edge took longer than half a period, the node never reached the rail, and the output keepers then held the stage. A run at coarse 63 showed the differential swing falling from 0.45 V at tap 0 to nothing at tap 2.

The first fix moved bit 5 to the stage output, which cost the binary weighting (failure note: Coarse steps grow at the bit boundaries). Splitting every bit between both nodes kept the weighting but cost minimum delay and still lost the clock at code 48 (failure note: Splitting every bank bit between mid node and output).

Current state: every bit is back on the mid node, with the bank sized for the fast corner and no larger. At ss and 2 GHz the mid nodes reach 96 % of vddl up to code 23 and stay short of 90 % from code 29, and the step falls from about 20 ps to 13 to 16 ps over codes 24 to 28. From code 39 the taps stay short of 60 % of vddl and the clock is lost. The line bench therefore measures every code from the first one whose mid node stays short of 90 % at 1 GHz, where codes 29 to 63 pass at ss (56 to 63 at tt), and measures (63, 127) at 0.5 GHz if it fails at 1 GHz, as it does at ss. The loop needs codes up to about 12 at ss.
