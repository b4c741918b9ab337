# Retimer sample placed against the wrong divider delay

The retimer samples its catchers on a delayed clk_logic, and the sample and clear must fall between the latest grant of one reference cycle and the earliest grant of the next. The first delay assumed clk_logic about 45 ps after ref. The divider puts it about 80 ps after ref at tt and 100 ps at ss, so the sample landed at 200 ps at tt and would have met the next cycle's earliest grant at the slow corner at 2.2 GHz. The first shortened chain went too far the other way. It sampled 10 ps after a grant that a 0.1 ps phase error delays to 100 ps after ref.

Fix: the chain adds about 75 ps at tt (two rvt inverters with 1.2 fF each), which puts the sample 18 ps (ff) to 49 ps (ss) after the catcher sets for a metastable grant. The detector bench now clocks the retimer from the divider itself where the netlist has it, so a change in the divider shows up there. The margin to the clear is smallest at ss with fb close to T/2 early at 2.2 GHz.
