# Buffer decks that stalled on the supply branch

Decks with seven or more output buffers on one supply stopped with "Timestep too small" on the supply or oe source branch, at a time that moved with every change of tolerance or integration method. A deck of 21 buffers with threshold offsets also failed to find its operating point. The default sparse solver, KLU, trap and gear all failed alike, and so did a smaller vntol or reltol. Newton could not bring the summed supply current within the default abstol of 1 pA.

Every buffer deck now sets `.option klu abstol=1e-10` and starts from zero under `uic`, with the supplies ramped over 100 ps. Decks of offset copies run in batches of five. With abstol at 0.1 nA the same decks finish, and the nominal delays did not move.
