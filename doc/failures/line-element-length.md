# Tracking element at 1200 nm: two views apart and the swing lost at 0.45 V

The element was sized at block level with the kit's NQS model switched on, 18 + 18 fins at 1200 nm. The sign-off simulates the kit's cards as they are loaded, with NQS off, and there the long channel follows its gate at once. At ss, coarse 0, fine 64, vtrkp 0.4 V the line read 706.7 ps on the cards and 558.3 ps with NQS, so a DAC code moved tap 8 about twice as far in the sign-off's view (1557 against 788 ps/V at the steepest), and in both views a mid node missed 90% of vddl at 0.45 V. At tt, band 18, the swing went at 0.5 V, and at ff, band 44, at 0.6 V. A ceiling set there would leave the element little span above the placement at ss, whose drift all goes that way (`python3 benches/track.py --corner C --coarse N --fine 64 --levels ...`, with and without `--nqs`, at 6c3db1c, schematic).

The capacitance that the element adds sits near the ends of the mid node's swing and grows with the channel's length, so at 1200 nm the tails of the edges slowed first. A shorter channel gives less capacitance a volt and follows its gate more nearly at once, so the two views come together. At ss, coarse 0, 800 nm read 598.9 and 550.6 ps at 0.4 V and kept its swing to 0.55 V in both views. At 600 nm it read 546.3 and 525.6 ps, kept its swing to 0.665 V (812.3 and 775.0 ps), and the steepest slope was 1055 ps/V. The cost at vtrkp 0 stayed at 386.0 to 386.7 ps for every length, because it is the overlap and fringe of the fins. At 1600 nm the cards lost the swing at 0.3 V.

Fix: the element is 18 + 18 fins at 600 nm. On the element bench at 6c3db1c and d8cb3d5 it spans 338 ps at tt (band 18), 426 ps at ss (coarse 0) and 286 ps at ff (coarse 42) from 0 V to vdd on the cards, and 312, 389 and 264 ps with NQS, and no mid node missed its swing with the line near T. Its added delay at each vtrkp is nearly the same at every coarse code (table doc/tracking_span/added_delay.csv).
