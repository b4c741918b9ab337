# Operating point fails at the fast cold corner

At ff_0v735_m40c the DC operating point of the line with 3-fin inverters at 20 nm failed in gmin and source stepping. Node hints (.nodeset) on the taps, mid nodes and vddl fixed the bare line, but the same deck with the nine output buffers on the taps failed again.

Fix: the line bench starts the transient from initial conditions (uic, with .ic on the taps, mid nodes and vddl matching a low input) and gives the line four cycles at code 0 before the first measured window.
