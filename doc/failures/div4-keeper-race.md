# Divider keepers that fought the evaluation

The first divider put a full keeper on every dynamic node of each TSPC toggle flop: a weak inverter from the flop output back to the precharged node, and a clocked NMOS pair holding the first-stage node low. Both flops locked up. At a rising clock edge the precharged node starts high while the old output still says "low", so the keeper begins to discharge it before the output stage has switched, and the flop falls back into its old state. The second flop failed the same way on its first-stage keeper at ff_0v735_m40c.

We kept only the keepers that agree with the node at every edge: the static inverter pair on the flop output, and a weak PMOS that holds the precharged node high while the output is low. The two nodes that can float low with the clock stopped high now rely on their leakage. Their pull-down devices are slvt and the devices above them rvt, so the off-state leakage pulls them toward ground. The divider bench's stop case (1 µs high, then 1 µs low) checks this at every corner.
