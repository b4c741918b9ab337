# Model with vddl's lag on the carries down at ss

## Failure

The model with vddl's lag (model/carry.py, with the line table and time constants of the model bench's run at the same corner) was set against the glitch bench's four carries on transistors (`python3 benches/glitch.py --corner CORNER --carry-only --jobs 1`, at 8dc439d for tt and 5312b1d for ss, schematic). The model took the codes of each carry and the moments at which the coarse and fine lines crossed half the supply in the transistor run, measured from the tap 0 edge before them. Excursions in ps, positive when tap 8 is early:

| Corner | Carry | Codes | Lines change after tap 0 | Transistors | Model |
|---|---|---|---|---|---|
| tt_0v70_25c | down | (21, 3) to (20, 67) | 206 ps | −5.68 | −5.38 |
| tt_0v70_25c | down | (21, 3) to (20, 67) | 456 ps | −5.62 | −5.36 |
| tt_0v70_25c | up | (16, 124) to (17, 108) | 80 ps | +5.44 | +7.15 |
| tt_0v70_25c | up | (16, 124) to (17, 108) | 329 ps | +5.28 | +7.04 |
| ss_0v665_105c | down | (7, 3) to (6, 67) | 224 ps | +3.20 | +6.98 |
| ss_0v665_105c | down | (7, 3) to (6, 67) | 474 ps | +3.65 | +10.56 |
| ss_0v665_105c | up | (3, 124) to (4, 108) | 99 ps | −10.23 | −11.79 |
| ss_0v665_105c | up | (3, 124) to (4, 108) | 349 ps | −12.56 | −12.10 |

The signs agree everywhere, and the carries up at ss follow the transistors edge by edge (for the second one, −13.0, −8.0, −5.7 and −4.8 ps on transistors against −12.1, −6.7, −4.5 and −3.6 ps in the model). At tt the figures are mostly the settled error of the logic's first moves, 6.2 ps up on transistors against 7.2 ps in the model. The carries down at ss do not follow. The model puts 7.0 and 10.6 ps on the first edge after the change, while the transistors show 1.2 then 3.2 ps and 3.7 then 0.7 ps.

## Cause

The fine half is not what differs. A separate run of the line bench's deck at ss (one schedule through simulate and lag_fit of benches/line.py at 56c228a) stepped the fine code from 3 to 67 and back at coarse 6, and fitted 321 ps up and 222 ps down, against 350 ps that the model takes from its table at fine 67. The same run moved coarse 7 to 6 at fine 3, and vddl rose by only 1.35 mV with it. So the coarse half of the carry down must be slow on transistors. From 7 to 6 only bit 0 turns off, and an off capacitor's bottom plate floats and follows its rail, conducting in reverse below ground, so its load fades over several edges instead of leaving at once. The carries up at ss turn bit 2 on, which acts within an edge, as the model assumes. At tt the carry down also only turns bit 0 off, but its excursion is the settled overshoot of the 64-code move, and the lag's share is small there.

## Fix

Not made yet. The model needs the coarse bank's response in each direction, with a bit that turns off following its own lag, measured at block level as vddl's is. Until then the model bench's carry excursions for carries down that only turn bits off are too large at ss.
