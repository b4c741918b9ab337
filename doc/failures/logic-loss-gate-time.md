# Gating time after a loss of reference

The RTL test of the housekeeping domain bounded the time from a stopped clk_logic to gated outputs at four clk_hk cycles and 20 ns, 100 ns, and read 68 ns in its earlier runs. With the placement in the start-up, the stop fell at another phase of the handshake and the test read 108.1 ns (`pytest tests/test_logic_mirror.py`, RTL, Icarus). The reference monitor itself had not changed.

A sweep of the stop over every phase of the two clocks, on the monitor alone in Icarus, gave a worst of 115.8 ns for the monitor as it stands and for the one before the long-loss clear alike. The worst case is a stop just after the clk_logic side has echoed a request: the echo still reaches clk_hk through its synchroniser, the next request toggles, and only then do the three cycles without an acknowledge start, which with clk_hk's phase makes six cycles. The test's bound is now that, six clk_hk cycles or 120 ns. The logic bench's own bound on gating, 200 ns, is unchanged.
