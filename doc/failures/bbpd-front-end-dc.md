# Detector front end with no operating point

The first detector deck failed in gmin and source stepping at every corner, with every node at NaN. With ref and fb low, the edge node of each front-end flop floats high, and the reset loop through the NOR has no consistent DC state: a low edge node resets the flop, which pulls the edge node high, which releases the reset. Newton oscillated around that loop.

Fix: a weak keeper (rvt, 40 nm) from each flop output back to its edge node. The front end then has one DC state, and the clock edge still overrides the keeper.
