"""Known-answer tests of the tracking element in the model's plant and of its tables."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402
from model import element_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 100 ps a volt at coarse 0, 50 ps a volt at coarse 10, and the swing lost from 0.5 V at coarse 10
ROWS = [(0, 0.0, 0.0), (0, 0.4, 40.0), (0, 0.8, 80.0),
        (10, 0.0, 0.0), (10, 0.4, 20.0), (10, 0.6, None)]


def straight():
    return model.LineTable([(c, f, 300.0 + 10.0 * c + 0.1 * f) for c in range(64) for f in range(128)])


def test_element_interpolates_in_vtrkp_and_coarse():
    element = model.ElementTable(ROWS)
    assert element.added_ps(0, 0.2) == pytest.approx(20.0)
    assert element.added_ps(10, 0.2) == pytest.approx(10.0)
    assert element.added_ps(5, 0.2) == pytest.approx(15.0)
    assert element.added_ps(40, 0.2) == pytest.approx(10.0)


def test_swing_is_lost_half_way_to_the_first_lost_level():
    element = model.ElementTable(ROWS)
    assert element.swing_limit_v(10) == pytest.approx(0.5)
    assert element.added_ps(10, 0.49) == pytest.approx(24.5)
    assert element.added_ps(10, 0.51) is None
    assert element.added_ps(10, 0.51, swing=False) == pytest.approx(25.5)
    # coarse 0 lost nothing, so it keeps its swing up to 1 V and coarse 5 lies half-way
    assert element.swing_limit_v(5) == pytest.approx(0.75)


def test_quasi_static_view_scales_only_what_the_element_adds_above_0_v():
    element = model.ElementTable([(0, 0.0, 10.0), (0, 0.4, 50.0)]).scaled(1.5)
    assert element.added_ps(0, 0.0) == pytest.approx(10.0)
    assert element.added_ps(0, 0.4) == pytest.approx(70.0)


@pytest.mark.parametrize("rows", [[], [(0, 0.0, 10.0)], [(0, 0.1, 1.0), (0, 0.2, 2.0)],
                                  [(0, 0.0, 0.0), (0, 0.3, None), (0, 0.4, 4.0)], [(0, 0.0, -1.0), (0, 0.1, 1.0)],
                                  [(64, 0.0, 0.0), (64, 0.1, 1.0)]])
def test_bad_element_rows_fail(rows):
    with pytest.raises(model.TableError):
        model.ElementTable(rows)


def test_an_added_delay_a_hair_under_zero_near_0_volts_loads():
    element = model.ElementTable([(0, 0.0, 0.0), (0, 0.05, -0.02), (0, 0.4, 40.0)])
    assert element.added_ps(0, 0.05) == pytest.approx(-0.02)



@pytest.mark.parametrize("name", ["garbled.csv", "wrong_columns.csv", "none.csv"])
def test_bad_element_files_fail(name):
    with pytest.raises(model.TableError):
        model.ElementTable.from_csv(CASES / "element" / name)


def plant(**changes):
    # a supply of 1.024 V makes a DAC code 1 mV, and the element 100 ps/V at coarse 0
    return model.Plant(straight(), 500.0, element=model.ElementTable(ROWS), vdd_v=1.024, **changes)


def test_vtrkp_relaxes_with_the_time_constant_of_the_path_in_use():
    slow = plant(tau_slow_ps=100000.0, tau_fast_ps=10000.0)
    slow.cycle(0, 0, 0, False)
    slow.cycle(0, 0, 400, False)
    # four reference periods of 500 ps after the step
    assert slow.vtrkp == pytest.approx(0.4 * (1 - math.exp(-2000.0 / 100000.0)))
    fast = plant(tau_slow_ps=100000.0, tau_fast_ps=10000.0)
    fast.cycle(0, 0, 0, True)
    fast.cycle(0, 0, 400, True)
    assert fast.vtrkp == pytest.approx(0.4 * (1 - math.exp(-2000.0 / 10000.0)))
    before = fast.vtrkp
    fast.idle(50000.0, 400, True)
    assert fast.vtrkp == pytest.approx(0.4 - (0.4 - before) * math.exp(-5.0))


def test_dac_time_constants_by_corner():
    assert model.dac_time_constants("tt_0v70_25c") == (42900.0, 3687.0)
    assert model.dac_time_constants("ss_0v665_105c") == (52060.0, 4480.0)
    assert model.dac_time_constants("ff_0v735_m40c") == (35320.0, 3073.0)
    assert (model.TAU_SLOW_PS, model.TAU_FAST_PS) == (42900.0, 3687.0)
    # a crossing takes the row of its process
    assert model.dac_time_constants("ff_0v665_105c") == (35320.0, 3073.0)
    assert model.dac_time_constants("ss_0v665_105c_rc_fast") == (52060.0, 4480.0)
    with pytest.raises(model.TableError):
        model.dac_time_constants("nokit_0v70_25c")


@pytest.mark.parametrize("text", ["corner,slow_tau_ns\ntt_0v70_25c,38\n",
                                  "corner,slow_tau_ns,fast_tau_ns\ntt_0v70_25c,38,fast\n",
                                  "corner,slow_tau_ns,fast_tau_ns\ntt_0v70_25c,4.5,38\n",
                                  "corner,slow_tau_ns,fast_tau_ns\ntt_0v70_25c,38,0\n"])
def test_bad_dac_time_constants_fail(tmp_path, text):
    path = tmp_path / "taus.csv"
    path.write_text(text)
    with pytest.raises(model.TableError):
        model.dac_time_constants("tt_0v70_25c", path)
    with pytest.raises(model.TableError):
        model.dac_time_constants("tt_0v70_25c", tmp_path / "none.csv")


def test_a_plant_with_the_element_takes_its_corners_dac_lag(tmp_path):
    from tb.closed_loop import make_plant
    table = tmp_path / "line.csv"
    table.write_text("coarse,fine,delay_ps\n" + "".join(f"{c},{f},{300.0 + 10.0 * c + 0.1 * f}\n"
                                                       for c in (0, 63) for f in (0, 127)))
    config = {"table": str(table), "period_ps": 500.0, **element_tables.element_config("ss_0v665_105c")}
    found = make_plant(config)
    assert (found.tau_slow_ps, found.tau_fast_ps) == (52060.0, 4480.0)
    found = make_plant({**config, "tau_slow_ps": 1e5})
    assert (found.tau_slow_ps, found.tau_fast_ps) == (1e5, 4480.0)
    del config["corner"]
    with pytest.raises(model.TableError):
        make_plant(config)


def test_element_adds_its_delay_and_follows_the_supply():
    line = plant()
    errors, early, late, _ = line.cycle(20, 0, 0)
    assert errors[0] == pytest.approx(0.0)
    line = plant()
    line.cycle(0, 0, 400)
    # 300 ps of line and 40 ps of element against 500 ps
    assert line.total_ps(0, 0, 400) == pytest.approx(340.0)
    line.vdd_mv = -102.4
    assert line.vtrkp_target(400) == pytest.approx(0.36)


def test_a_lost_swing_gives_no_decision_and_no_edge():
    line = plant()
    errors, early, late, taps = line.cycle(10, 0, 550)
    assert not early and not late and all(value == 0 for value in taps.values())
    assert all(math.isnan(error) for error in errors)
    assert line.total_ps(10, 0, 550) is None


def test_tap_0_stops_above_the_code_limit():
    line = plant(stop_limit=600)
    assert not line.stopped(20, 580) and line.stopped(21, 580)


def test_preset_codes_carry_the_dac_code():
    line = plant()
    # from coarse 10 up the element adds 20 ps at 0.4 V, so 300 + 10 c + 6.4 + 20 is nearest 500 at 17
    assert model.preset_codes(line, 400) == (17, 64, 400)


def test_generator_maps_the_bands_and_keeps_the_added_delay():
    line = model.LineTable([(c, f, 210.0 + 12.6 * c + 0.1 * f) for c in range(64) for f in range(128)])
    band, rows = element_tables.rows_for(line, element_tables.measured()["typical"])
    assert band == element_tables.band_of(line) == 23
    # the element's bench ran tt at coarse 0, 8 and its band 18, which maps to 23
    assert {code for code, _, _ in rows} == {0, 10, 23}
    assert (23, 0.5, 147.13) in rows
    model.ElementTable(rows)


def test_cards_over_nqs_ratio_from_the_table():
    assert element_tables.quasi_static() == pytest.approx(90.25 / 84.33)


@pytest.mark.parametrize("text", ["", "corner,view,coarse\n", "corner,view,coarse,fine,vtrkp_v,delay_ps,added_ps\n"
                                  "tt_0v70_25c,nqs,0,64,0.1,300,x\n"])
def test_missing_or_garbled_element_sources_fail(tmp_path, text):
    path = tmp_path / "added.csv"
    path.write_text(text)
    with pytest.raises(element_tables.ElementError):
        element_tables.measured(path)
    with pytest.raises(element_tables.ElementError):
        element_tables.measured(tmp_path / "none.csv")


def test_element_settings_by_corner():
    found = element_tables.element_config("ff_0v735_m40c")
    assert Path(found["element"]).name == "logic_element_fast.csv" and found["vdd_v"] == 0.735
    assert found["corner"] == "ff_0v735_m40c"
    with pytest.raises(element_tables.ElementError):
        element_tables.element_config("nokit_0v70_25c")


def test_committed_element_tables_load():
    sets = json.loads((CASES / "logic_bench_parameters.json").read_text())
    for entry in sets.values():
        element = model.ElementTable.from_csv(CASES / entry["element"], entry["quasi_static"])
        assert element.added_ps(0, 0.0) < element.added_ps(0, 0.4)
