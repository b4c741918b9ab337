# Sizing tables

These tables give the ASAP7 device and inverter figures that the block netlists cite beside their device sizes. They are simulated with ngspice from the kit's BSIM-CMG models at the three locked corners (tt_0v70_25c, ss_0v665_105c, ff_0v735_m40c), each at its own supply, temperature and c_spread, with wire_scale at 1.

## gmid.csv

One fin of every nmos and pmos flavour (lvt, rvt, slvt) at l = 20, 40, 60, 80 and 100 nm, with |vgs| from 0.1 V to vdd in 50 mV steps (vdd itself is the last point) and |vds| at vdd/2 and vdd. PMOS rows give magnitudes, so every current, gm and voltage in the table is positive. Source and bulk are grounded, and the junction areas are those of blocks/cacsam_params.inc.

| Column | Unit | Meaning |
|---|---|---|
| corner | | locked corner name |
| device | | model name, for example nmos_lvt |
| l_nm | nm | gate length |
| vgs_v, vds_v | V | bias magnitudes |
| id_per_fin_ua | µA | drain current |
| gm_per_fin_us | µS | transconductance |
| gm_over_id | 1/V | gm divided by id |
| cgg_per_fin_af | aF | total gate capacitance |

The drain current comes from a DC sweep of the gate in 2 mV steps, and gm is its central-difference derivative at the table points. We take cgg from a small-signal AC run at 1 GHz at each bias point, as the imaginary part of the gate admittance divided by 2πf, with drain and source held at AC ground. We checked this once against a transient gate ramp (70 mV/ns on nmos_lvt at 20 nm near vdd, ff), whose gate current matched the AC value.

## inverter_delay.csv

Inverters with equal n and p fins (1, 2, 3, 4, 6 and 8 at l = 20 nm, and 2 and 4 at l = 40 nm) in each flavour, into loads of 0.5, 1, 2, 5 and 10 fF. Each inverter under test is driven by an inverter of its own size, which in turn is driven by a 20 ps pulse edge from the supply rails. The driver output carries cw_local. The output carries cw_stage (0.40 fF) on top of the listed load, and both are scaled by c_spread, so a 2 fF row at ss has 2.64 fF on the output besides the inverter's own drain.

| Column | Unit | Meaning |
|---|---|---|
| corner | | locked corner name |
| device_flavour | | lvt, rvt or slvt for both devices |
| nfin_n, nfin_p | | fins of each device |
| l_nm | nm | gate length |
| load_ff | fF | added load before c_spread, without the wire |
| tpd_rise_ps | ps | input falling to output rising, at vdd/2 |
| tpd_fall_ps | ps | input rising to output falling, at vdd/2 |
| tpd_ps | ps | mean of the two |

For example, an lvt inverter of 2 fins at 20 nm into 2 fF takes 14.9 ps at tt, 22.6 ps at ss and 9.9 ps at ff. The generator refuses a run where the output does not settle at the rail before the next edge or where the delay does not grow with the load.

## Reading and regenerating

The first line of each file is a `#` comment, so read them with `pandas.read_csv(path, comment="#")` or skip lines that start with `#` before a `csv.DictReader`.

To regenerate, run `python3 tables/generate.py` from the repository root with PDK_ROOT set. It runs one gm/ID deck and one delay deck per corner and flavour, two ngspice processes at a time, in build/tables/, and prints its CPU time (about 50 s on this machine). Any failed run or check stops it with a non-zero exit, and the CSV files are written only when every deck has passed. The tests in tests/test_tables.py rerun the tt lvt gm/ID deck and compare it with the stored rows, so a table that no longer matches the models will fail there.
