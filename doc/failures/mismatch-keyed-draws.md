# Mismatch draws shifted by every added device

The mismatch bench drew each device's threshold offset from one generator a seed, in netlist order. When the output gate gained six devices a buffer, every device after the buffers in the netlist got a new offset, the detector's among them. The detector's flip spread went from 0.88 to 1.144 ps and the worst static phase error from 2.59 to 4.407 ps with no change to the detector (failure note: Static phase error over mismatch at one seed's detector flip). Two designs could never be compared on the same draws.

## Fix

Each device's offset is now a unit normal deviate keyed by the seed and the device's instance path in the IP (for example `xline.xs3.nan` or `xbbpd.nup_nc`), times that device's own sigma. A device added anywhere leaves every other device's deviate as it was, and a resized device keeps its deviate and only its sigma changes. tests/test_mismatch.py holds both cases.

Seed 7029 as it was first drawn stays in the run as the named case `first_draws_7029`. Its 881 deviates were written by `python3 benches/mismatch.py --write-named-case 0ab3006` on the blocks of that commit into benches/mismatch_first_draws_7029.txt, and the netlist that the table gives is identical, character for character, to the one that the netlist-order draw gave at that commit. The rows are judged over the 30 keyed seeds, and the named case is printed beside them.

## Both keyings on the same blocks

The blocks are those of 0ab3006 in both runs (schematic, mismatch bench at tt_0v70_25c).

| Figure | Netlist order, seeds 7001 to 7030 | Keyed, seeds 7001 to 7030 | first_draws_7029 |
|---|---|---|---|
| spacing_error_ps (limit 4) | 5.142 | 4.819 | 4.809 |
| static_phase_error_worst_ps (limit 3) | 4.407 | 1.842 | −4.407 |
| stage_delay_sigma_ps (budget 0.7) | 1.451 | 1.588 | |
| detector_offset_sigma_ps (budget 0.35) | 1.144 | 0.799 | flip −3.851 |
| outbuf_delay_sigma_ps (budget 0.45) | 0.435 | 0.397 | |
| nominal_spacing_error_ps | 1.057 | 1.057 | |

The netlist-order column is from the clean-clone CI run at 5dbd2d2, whose blocks equal those of 0ab3006. The keyed column is from `python3 benches/mismatch.py --corner tt_0v70_25c --workers 2` at a27f58f (41.5 CPU minutes for 30 seeds and the named case).

The keyed draws meet the static phase error over the seeds, but that says little about the detector. Its flip spread of 0.80 ps is still more than twice its 0.35 ps budget, and the named case reads −4.407 ps on the same blocks. Over 30 seeds a 0.8 ps sigma gives a worst flip near 2 ps, and one draw in a few hundred reaches 3 ps, so the named case stays a listed miss until the detector meets its own budget.

With the sampler's delay load on ckb (af3dad9) the same command gives 4.819, 1.845, 1.588, 0.807 and 0.397 ps for the five rows above, 1.057 ps of nominal spacing, and −4.404 ps of static phase error for the named case (57.9 CPU minutes).
