# Buffer decks that stalled in the default solver

A deck with eight or more copies of the output buffer stopped with "Timestep too small" on a supply or source branch, well after the supplies had settled, and a deck of 21 copies with threshold offsets did not find its operating point. The same decks ran with `.option klu`. Every buffer deck now sets KLU and starts from zero under `uic` with the supplies ramped over 100 ps, because the operating point of many latches with offsets does not converge. Decks of offset copies are also split into batches of five, since a batch of 21 stalled even with KLU.
