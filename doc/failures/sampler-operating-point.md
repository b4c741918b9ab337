# Sampler decks without an operating point

The sampler's flop output floats while ref is low, and the handover latch is open then, so in DC a floating node drove the latch and the deck failed in gmin and source stepping. A keeper driven from the snapshot output fixed DC but broke the sampler, because when the latch opens the stale snapshot drove the keeper against the freshly sampled value, and the stale value won. All snapshots read 1.

Fix: a local keeper pair on the flop output (an inverter and a weak rvt 40 nm inverter back), with the output stage raised to 2 fins so it overrides the keeper. At ff_0v735_m40c the operating point of the whole sampler still fails with the default solver once five or more bits are present, and with KLU whenever ref is high (the snapshot floats while the latch is closed). The sampler and detector benches therefore start the transient from zero with uic and use KLU, and judge nothing in the first cycles.
