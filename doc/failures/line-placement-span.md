# Placement target: span above T at tt against span below T at ff

The logic raises the DAC by PLACE_STEP until it reaches PLACE_TARGET or the coarse code reaches 0, and tracking starts STEP_BACK (2) codes under the coarse code where the placement ends. The line bench's rows ask that the element's span from T at that tracking code cover 1.1 times the drift to the ends of the supply and temperature ranges, down to DAC 0 (span_ratio_low) and up to DAC_CEILING (span_ratio_high). With the RTL's earlier DAC_CEILING 640 and PLACE_TARGET 512 the cards missed four of the six rows: tt 0.647 low and 0.539 high, ss 0.318 high and ff 0.256 low (`python3 benches/line.py --corner C` at 9a4a3e5, ff at 398a18c, transistors, schematic).

The swing sets no ceiling at the three corners. In both views every mid node kept 90% of its swing with the line nearest T at DAC 1023 (dac_ceiling_code 1023 everywhere), so DAC_CEILING can sit at the top. It is 1022, because at 1023 the sequencer's clamp compares a 10-bit code with a constant it can never exceed and the lint fails. The ss rows then hold (1.585 on the cards, 1.446 with NQS), since the slow corner's placement ends at coarse 0 near DAC 576 to 640 whatever the target.

What is left is the target. At ff all the drift is towards a slower line (about 1 ps/°C over 145 °C), so the span below needs a high target. At tt in the NQS view the placement ends at coarse 2 or lower for every target from 864 up, so tracking starts at coarse 0, and there the element reaches only 86.9 ps above T at DAC 1023 against 83 to 89 ps of drift to the fast end. Tracking from coarse 1 would add about one coarse step (11 ps), but it needs the placement to end at coarse 3, which takes a target under about 850, and ff's span below is already short at 864.

| Attempt (DAC_CEILING, PLACE_TARGET) | tt NQS high | ff NQS low | ff cards low | tt cards low, high | ss cards high |
|---|---|---|---|---|---|
| 1023, 864 | 1.014 (86.9 over 85.7 ps) | 1.071 (186.7 over 174.4 ps) | not run | 2.099, 1.343 | 1.585 |
| 1023, 896 | 1.041 (86.9 over 83.5 ps) | 1.244 (207.4 over 166.8 ps, at 00ea858) | 1.440 (233.9 over 162.4 ps) | 2.099, 1.343 | 1.585 |
| 1023, 960 | 0.976 (86.9 over 89.0 ps) | 1.414 (240.3 over 169.9 ps) | 1.649 (273.7 over 166.0 ps) | 2.099, 1.343 | 1.585 |

Every figure comes from `python3 benches/line.py --element --corner C [--nqs] --logic DAC_CEILING=1023 --logic PLACE_TARGET=N` at 398a18c (transistors, schematic), except the ff NQS figure at 896, which comes from the NQS table at 00ea858. The tt cards placement stops at DAC 864 for all three targets, because coarse 0 is already past T there, and the ss cards placement stops at DAC 576 for the same reason, so those two columns come from one run each (targets 896 and 960). With a target of 960, tt in the NQS view stops at DAC 912 (coarse 0), and the line placed there is longer than T and drifts more.

Kept: DAC_CEILING 1022 and PLACE_TARGET 896, the best of the three. With them in the RTL, `make element-nqs` at 726f762 gives span_ratio_high 1.034 at tt (86.4 over 83.5 ps), short of 1.1, and 2.272 low at tt, 1.449 high at ss and 1.210 low at ff, with dac_ceiling_margin 1 at every corner (doc/tracking_span/nqs_element.csv). A fix needs the placement to end on the line, not on a DAC code. If the rise also stopped once the coarse code reached STEP_BACK + 1, tt would track from coarse 1 in both views, while ff, whose placement ends at coarse 11 (cards) and 15 (NQS) at 896, would still rise to the target. That is a change to the sequencer and its mirror, and it was not made here.
