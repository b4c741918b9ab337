# Fast path released as the outputs could open

The sequencer kept the DAC's fast path closed in every gated state and let it go on the edge that entered tracking, hold or bypass. That was harmless while the slow path had its filter resistor, because the release moved vtrkp by tens of microvolts. The DAC without a filter resistor drives vtrkp through the 13 kΩ ladder into about 2.5 pF, and the element's DC current through the DAC is expected to step vtrkp by 1 to 2 mV when the fast path lets go. That step settles with τ_slow (29 to 48 ns). Two paths opened the outputs while it was still settling:

- The placement went from PLACE straight into tracking, with no SETTLE at all. Tracking needs 32 cycles of lock, so the outputs could open 64 ns after the release at 2 GHz, with a quarter of the step still to go at ss.
- A preset or a gated bypass load waited in SETTLE with the fast path closed and released it on leaving. Bypass then opened its outputs one cycle later.

A short loss of reference was checked as well. It keeps the DAC code and the state of the fast path, which is open in tracking, hold and bypass, so its return needs no wait. A long loss clears the codes and starts a new search, which ends in the placement.

Fix: trk_fast now falls on the edge that enters SETTLE, and SETTLE waits SETTLE_CYCLES with every output gated before tracking or bypass starts. The placement's last step goes to SETTLE. A preset or a gated bypass load now passes a new state LOAD (12), where the codes load with the fast path closed and the coarse code steps to its target, followed by PLACE_WAIT cycles, and then SETTLE. SETTLE_CYCLES is 100, because three τ_slow at ss (taken as 50 ns) are 150 ns, or 83 cycles at 2.2 GHz. The search's first wait at band 0 now takes PLACE_WAIT, since the fast path is closed there, and stays at 16 cycles. Every logic bench case and the mirror's tests now fail on an output that opens within SETTLE_CYCLES of the release.

The wait adds 200 ns to lock from reset at 2.0 GHz. The logic bench gives 1.404, 1.600 and 1.466 µs on its typical, slow and fast sets (`python3 benches/logic.py` at 30abbee, RTL around the model), against 1.186, 1.484 and 1.266 µs before.
