# Tracking span

After the search the logic places the tracking element, and from then on it follows drift with the fine code and the DAC alone. The coarse code stays at the tracking code (the coarse code where the placement ends, less STEP_BACK) until the next search. A drift of supply or temperature after placement is therefore followed only if the line at that coarse code can still be brought to one period somewhere between DAC 0 at fine 0 and DAC_CEILING at fine 127. We call that delay range the reach of the tracking code.

`make tracking-span` checks this on the cards at the ends of the supply and temperature ranges. At each end it emulates the logic's placement at 1.8, 2.0 and 2.2 GHz with the RTL's parameters (DAC_CEILING 1022, PLACE_TARGET 896, PLACE_STEP 64, STEP_BACK 2). It then measures the reach of each tracking code at every other end of the same process, at the placement's own input period. The process does not drift, so ends of different processes are never compared.

| Process | Ends |
|---|---|
| tt | 0.70 V at −40 and 105 °C |
| ss | 0.665 and 0.735 V, each at −40 and 105 °C |
| ff | 0.665 and 0.735 V, each at −40 and 105 °C |

## Tables

| File | Contents |
|---|---|
| cards_placements.csv | the placement at each end and frequency: the first coarse code past the period at DAC 0, the coarse and DAC codes where the placement stops, the tracking code, and the delay there at fine 0 and fine 127 |
| cards_ceilings.csv | the highest DAC code at which every tap and mid node keeps 90% of its swing with the line nearest T at 2 GHz and fine 64 |
| cards_reach.csv | one row for each placement and each other end of its process, with the reach at the tracking code there and whether it holds the period |

The three tables are generated files and must not be edited. They come from `make tracking-span JOBS=3` at 8364c0f (transistors, schematic, the kit's cards), which took 49 minutes of wall time and 127.6 CPU minutes on three cores. `make tracking-span VIEW=nqs` writes the same tables with an nqs prefix. added_delay.csv and nqs_element.csv come from other runs, named in their own headers.

A drift is covered when low_ps ≤ period ≤ high_ps. The table gives room_below_ps (period − low_ps) and room_above_ps (high_ps − period), and the margin of a row is the smaller of the two. Where the line at DAC_CEILING and fine 127 loses its swing at the placement's period, the top is read with a 1 GHz input and high_period_ps is 1000. The top of each such row lies at least 244 ps above the period, so it never decides the coverage.

The top of the reach depends on the input period, while the bottom hardly does. At ff_0v735_m40c and coarse 0 the top reads 552.5, 544.4 and 536.0 ps at 2.2, 2.0 and 1.8 GHz, and the bottom 206.3, 206.2 and 205.9 ps. This is why every reach is read at the placement's own period.

## Results

Each row below is one end where the placement is made. The codes are the DAC code where the placement stops and the tracking code. The margin is the smallest over the drifts from that end to the other ends of its process at all three frequencies, with the side of the period on which it lies and the row that sets it.

| Placed at | 1.8 GHz | 2.0 GHz | 2.2 GHz | Drifts covered | Worst margin (ps) | Set by |
|---|---|---|---|---|---|---|
| tt_0v70_m40c | 896, coarse 8 | 896, coarse 2 | 896, coarse 0 | 3 of 3 | 148.9 below | 2.2 GHz, to tt_0v70_105c |
| tt_0v70_105c | 832, coarse 0 | 768, coarse 0 | 640, coarse 0 | 3 of 3 | 29.5 above | 1.8 GHz, to tt_0v70_m40c |
| ss_0v665_m40c | 896, coarse 1 | 896, coarse 0 | 832, coarse 0 | 9 of 9 | 66.1 above | 1.8 GHz, to ss_0v735_m40c |
| ss_0v665_105c | 704, coarse 0 | 576, coarse 0 | 512, coarse 0 | 9 of 9 | 50.5 above | 1.8 GHz, to ss_0v735_m40c |
| ss_0v735_m40c | 896, coarse 4 | 896, coarse 0 | 832, coarse 0 | 9 of 9 | 77.7 below | 2.2 GHz, to ss_0v665_105c |
| ss_0v735_105c | 768, coarse 0 | 704, coarse 0 | 576, coarse 0 | 9 of 9 | 50.5 above | 1.8 GHz, to ss_0v735_m40c |
| ff_0v665_m40c | 896, coarse 14 | 896, coarse 5 | 896, coarse 0 | 9 of 9 | 82.2 above | 2.0 GHz, to ff_0v735_m40c |
| ff_0v665_105c | 896, coarse 0 | 768, coarse 0 | 704, coarse 0 | 8 of 9 | −19.5 above | 1.8 GHz, to ff_0v735_m40c |
| ff_0v735_m40c | 896, coarse 18 | 896, coarse 9 | 896, coarse 2 | 9 of 9 | 113.2 below | 1.8 GHz, to ff_0v665_105c |
| ff_0v735_105c | 896, coarse 0 | 832, coarse 0 | 768, coarse 0 | 8 of 9 | −19.5 above | 1.8 GHz, to ff_0v735_m40c |

Every one of the 78 drifts has at least 77.7 ps of room below the period, so a line that slows after placement is always followed. The tight side is above the period, where a line placed hot has to follow the cooling line up. The DAC ceiling is 1023 at all ten ends (line nearest T at coarse 0, narrowest output pulse 46.1% at ss_0v665_105c and at least 47.0% elsewhere), so DAC_CEILING 1022 lies under the swing limit everywhere.

## Drifts that are not covered

Two of the 78 drifts are not covered, and both are the 1.8 GHz placement at a hot ff end (ff_0v665_105c and ff_0v735_105c). There the line is slow, so the placement climbs to DAC 896, the coarse code comes down to 0 and tracking starts from coarse 0. At ff_0v735_m40c that code reaches only 536.0 ps with the DAC at 1022 and the fine code at 127, which is 19.5 ps short of the 555.6 ps period. If the chip cools to −40 °C after such a placement (and, from ff_0v665_105c, the supply also rises to 0.735 V), the DAC and the fine code run to their tops. After 64 cycles there the logic gates the outputs and searches again (EVENTS.end_stop), and the new placement at the cold end covers every drift from there.

The same two placements have 33.2 ps to spare towards ff_0v665_m40c, and the tightest covered drift is tt_0v70_105c to tt_0v70_m40c at 1.8 GHz with 29.5 ps. Near coarse 0 at ff_0v735_m40c the top of the reach rises by about 7.5 ps a coarse code at 1.8 GHz (536.0 ps at coarse 0, 641.5 ps at coarse 14), so the hot ff placements would have to track from coarse 3 or higher to cover the cold end. The failure note "Tracking span: ff placed hot at 1.8 GHz" has the cause and the options.
