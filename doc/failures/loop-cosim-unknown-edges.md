# Logic clock counted twice in d_cosim

A first co-simulation check of a 4-bit counter in Icarus, clocked through an adc_bridge with in_low = 0.3 V and in_high = 0.4 V, counted two steps per clock. Between the two thresholds the bridge drives an unknown level, and Icarus treats both 0 to x and x to 1, or 1 to x, as edges, so the falling clock edge also looked like a rising one. Every adc_bridge in the loop bench now switches at vdd/2 with in_low equal to in_high, so no unknown level reaches the logic.
