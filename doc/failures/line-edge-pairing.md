# Pairing tap-0 and tap-8 edges by count

The first measurement paired the n-th rising crossing of tap 0 with the n-th rising crossing of tap 8. At ss it reported 1559 ps where the line was about 554 ps, because the first clock edges after start-up were lost in the line while the floating bank bottom plates found their levels (an off switch whose bottom plate is pumped below ground conducts, so the first falling edge after start-up or after a bit turns off sees the whole bank capacitor).

Fix: each edge is followed stage by stage, taking for tap k the first crossing after the edge's crossing of tap k-1, and the line delay is the sum of the eight stage delays in a window where the codes are steady. Every window also skips its first cycle after a code change.
