# Schmitt trigger without hysteresis

The first power-on reset released at 122 ns at tt_0v70_25c, only 32 ns after the supply reached 90%, and at 107 ns at ff_0v735_m40c. Its Schmitt trigger switched near half the supply. The feedback devices were drawn with the wrong type: a PMOS on the node between the NMOS pair and an NMOS on the node between the PMOS pair, so the feedback switched off exactly when it should have moved the threshold.

The fix puts an NMOS from vdd to the node between the NMOS pair and a PMOS from that of the PMOS pair to ground, both gated by the trigger's output. The rising threshold moved to about 0.46 V at tt_0v70_25c and the release to 160 ns.
