"""Known-answer tests of the sizing-table generator and its tables."""

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))
import generate as gen  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ramp(t, start, width, low, high):
    return low + (high - low) * np.clip((t - start) / width, 0.0, 1.0)


def inverter_waves():
    """Input falls at 100 ps and rises at 500 ps, output answers 10 ps and 30 ps later."""
    t = np.arange(0.0, 1000.0, 0.5)
    vin = ramp(t, 90, 20, 0.7, 0.0) + ramp(t, 490, 20, 0.0, 0.7)
    vout = ramp(t, 100, 20, 0.0, 0.7) + ramp(t, 520, 20, 0.0, -0.7)
    return t, vin, vout


def read_table(name):
    lines = (ROOT / "tables" / name).read_text().splitlines()
    assert lines[0] == gen.FIRST_LINE
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


# Crossings and delay

def test_crossing_of_a_ramp():
    t = np.linspace(0.0, 100.0, 11)
    rising = ramp(t, 10, 40, 0.0, 1.0)
    assert gen.crossing(t, rising, 0.5, True) == pytest.approx(30.0)
    assert gen.crossing(t, rising, 0.25, True) == pytest.approx(20.0)
    assert gen.crossing(t, 1 - rising, 0.5, False) == pytest.approx(30.0)


def test_crossing_in_the_wrong_direction_or_too_late_fails():
    t = np.linspace(0.0, 100.0, 11)
    rising = ramp(t, 10, 40, 0.0, 1.0)
    with pytest.raises(gen.TableError):
        gen.crossing(t, rising, 0.5, False)
    with pytest.raises(gen.TableError):
        gen.crossing(t, rising, 0.5, True, after=31.0)


def test_inverter_delay_by_edge():
    t, vin, vout = inverter_waves()
    assert gen.delay(t, vin, vout, 0.35, False, True, 0.0) == pytest.approx(10.0)
    assert gen.delay(t, vin, vout, 0.35, True, False, 0.0) == pytest.approx(30.0)

    # Swapped edges pick the other transition or find none
    assert gen.delay(t, vin, vout, 0.35, False, False, 0.0) == pytest.approx(430.0)
    with pytest.raises(gen.TableError):
        gen.delay(t, vin, vout, 0.35, True, True, 0.0)


# Derivative

def test_derivative_of_a_quadratic():
    x = np.arange(0.05, 0.8, 0.005)
    at = [0.1, 0.4, 0.7]
    slope = gen.derivative(x, 3 * x**2 + 2 * x + 1, at)
    assert slope == pytest.approx([6 * value + 2 for value in at], rel=1e-9)
    assert gen.derivative(x, -(x**2), at) == pytest.approx([-2 * value for value in at], rel=1e-9)


def test_derivative_at_the_sweep_ends_or_on_bad_samples_fails():
    x = np.arange(0.05, 0.8, 0.005)
    with pytest.raises(gen.TableError):
        gen.derivative(x, x**2, [x[-1]])
    with pytest.raises(gen.TableError):
        gen.derivative(x[::-1], x**2, [0.4])
    with pytest.raises(gen.TableError):
        gen.derivative(x, np.where(x > 0.3, np.nan, x), [0.4])


def test_vgs_points_end_at_vdd():
    assert gen.vgs_points(0.70) == pytest.approx(np.arange(0.10, 0.7001, 0.05).tolist())
    assert gen.vgs_points(0.665)[-3:] == pytest.approx([0.60, 0.65, 0.665])
    assert gen.vgs_points(0.735)[-2:] == pytest.approx([0.70, 0.735])


# Reading the runs

def test_read_columns():
    columns = gen.read_columns(CASES / "tables_wrdata.txt", ["v(a0)", "v(y0)"])
    assert columns["scale"] == pytest.approx([0.0, 1e-11, 2e-11])
    assert columns["v(y0)"] == pytest.approx([0.7, 0.35, 0.0])


def test_read_columns_fails_on_garbled_missing_or_absent_column():
    with pytest.raises(gen.TableError):
        gen.read_columns(CASES / "tables_wrdata_garbled.txt", ["v(a0)"])
    with pytest.raises(gen.TableError):
        gen.read_columns(CASES / "no_such_file.txt", ["v(a0)"])
    with pytest.raises(gen.TableError):
        gen.read_columns(CASES / "tables_wrdata.txt", ["v(a1)"])


def test_echoed_rows_fail_on_short_or_garbled_log():
    with pytest.raises(gen.TableError):
        gen.echoed_rows((CASES / "tables_gmid_truncated.log").read_text(), "cgg", 2, 9)
    with pytest.raises(gen.TableError):
        gen.echoed_rows((CASES / "tables_gmid_garbled.log").read_text(), "cgg", 2, 9)
    with pytest.raises(gen.TableError):
        gen.echoed_rows((CASES / "tables_gmid_truncated.log").read_text(), "cgg", 1, 9)


def synthetic_gmid_run(folder, vdd, pmos_sign=1):
    """An exponential drain current (gm/ID = 20 /V) and 50 aF of gate, with ngspice's signs."""
    devices = gen.gmid_devices("lvt")
    points = gen.vgs_points(vdd)
    sweep = np.arange(0.05, vdd + 0.02, gen.SWEEP_STEP)
    columns = [sweep]
    for label, model, polarity, length, fraction in devices:
        current = 1e-6 * fraction * np.exp(20 * sweep)
        columns.append(-current if polarity == "n" else pmos_sign * current)
    header = "time " + " ".join(f"i(vd{device[0]})" for device in devices)
    np.savetxt(folder / "gmid_lvt.txt", np.column_stack(columns), header=header, comments="")
    log = "\n".join(f"cgg {vgs} " + " ".join(["5e-17"] * len(devices)) for vgs in points)
    return points, log


def test_gmid_rows_from_a_known_device(tmp_path):
    points, log = synthetic_gmid_run(tmp_path, 0.70)
    rows = gen.gmid_rows("tt_0v70_25c", "lvt", 0.70, points, tmp_path, log)
    assert len(rows) == 4 * len(gen.GMID_LENGTHS_NM) * len(points)
    for row in rows:
        assert float(row[7]) == pytest.approx(20.0, rel=1e-3)
        assert float(row[8]) == pytest.approx(50.0)
    first = rows[0]
    assert first[1] == "nmos_lvt" and first[4] == "0.3500"
    assert float(first[5]) == pytest.approx(0.5 * np.exp(2.0), rel=1e-4)


def test_gmid_rows_fail_on_a_wrong_sign(tmp_path):
    points, log = synthetic_gmid_run(tmp_path, 0.70, pmos_sign=-1)
    with pytest.raises(gen.TableError):
        gen.gmid_rows("tt_0v70_25c", "lvt", 0.70, points, tmp_path, log)


# The committed tables

def test_tables_are_complete():
    gmid = read_table("gmid.csv")
    delays = read_table("inverter_delay.csv")
    assert list(gmid[0]) == gen.GMID_COLUMNS
    assert list(delays[0]) == gen.DELAY_COLUMNS
    assert len(delays) == 3 * len(gen.FLAVOURS) * len(gen.INVERTERS) * len(gen.LOADS_FF)
    points = sum(len(gen.vgs_points(vdd)) for vdd in (0.70, 0.665, 0.735))
    assert len(gmid) == points * len(gen.FLAVOURS) * 4 * len(gen.GMID_LENGTHS_NM)
    for row in delays:
        rise, fall, mean = (float(row[key]) for key in ("tpd_rise_ps", "tpd_fall_ps", "tpd_ps"))
        assert 0 < rise and 0 < fall and mean == pytest.approx((rise + fall) / 2, abs=0.01)


def test_gmid_table_matches_the_models(tmp_path):
    setup = gen.sim.setup(tmp_path, "tt_0v70_25c")
    points = gen.vgs_points(0.70)
    log = gen.sim.run(setup, "gmid_lvt", gen.gmid_deck(setup.header, "lvt", 0.70, points))
    fresh = gen.gmid_rows(setup.corner, "lvt", 0.70, points, tmp_path, log)
    stored = [[row[key] for key in gen.GMID_COLUMNS] for row in read_table("gmid.csv")
              if row["corner"] == "tt_0v70_25c" and row["device"].endswith("_lvt")]
    assert [[str(value) for value in row] for row in fresh] == stored
