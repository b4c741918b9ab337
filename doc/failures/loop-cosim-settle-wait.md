# Loop wrapper's boot and the settling wait

The logic now releases the DAC's fast path on entering SETTLE and waits SETTLE_CYCLES (100) there with every output gated. A preset start goes through LOAD first, which waits PLACE_WAIT cycles. On the wrapper's 20 ps boot clock the loop bench's boot therefore ended at 3.73 ns, past the bench's 3.0 ns start-up, and the window began with the fast path still closed.

The wrapper now skips most of the settling wait during its boot, because the bench holds vtrkp and vtrkn through the start-up itself, and it prints when the boot ends. The loop and power benches fail a boot that does not end before the start-up does. At tt the boot ends at 1.93 ns.

The first version cut the wait to its last two cycles. It passed a testbench whose snapshot held a valid pattern but failed in the whole IP (`python3 benches/loop.py --corner tt_0v70_25c` at 98ba087). The boot checks the state once a clk_hk cycle, every six boot edges. The logic entered TRACK in the middle of such a cycle, and the start-up's snapshots held no edge, so the wrong-pattern check took it back to a search four cycles later, before the boot looked. The boot then ran to its limit at 20.4 ns with the DAC at code 0. The wrapper now sets the timer so that the wait ends on the last boot edge of a clk_hk cycle, and the wrapper's test feeds a snapshot with no edge.
