# Coarse bank on one node loses the clock at high codes

The first line put all six bank bits on the mid node of each rail. At ss_0v665_105c and 2 GHz the clock died after two stages at codes of 31 and above: with 31 units of bank on the mid node its edge took longer than half a period, the node never reached the rail, and the output keepers then held the stage. A run at coarse 63 showed the differential swing falling from 0.45 V at tap 0 to nothing at tap 2.

Fix: bits 0 to 4 stay on the mid node and bit 5 moves to the stage output, so at full code each node of a rail carries about half of the bank. The switches also grew with the bit (next note).
