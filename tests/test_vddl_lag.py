"""vddl's time constant: the line bench's fit on made-up waveforms with a known lag."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402

PERIOD = 500e-12
STEP = 3e-9
STOP = STEP + 1.5e-9


def lagged_vddl(tau, before=0.60, after=0.58, ripple=0.01, step=STEP, stop=STOP + 0.3e-9):
    """vddl with a ripple at the input period and a first-order move from before to after at step."""
    time = np.arange(0, stop, 0.7e-12)
    since = np.clip(time - step, 0, None)
    level = after + (before - after) * np.exp(-since / tau)
    wave = ripple * (np.sin(2 * np.pi * time / PERIOD) + 0.4 * np.sin(4 * np.pi * time / PERIOD + 1.0))
    return time, level + wave


@pytest.mark.parametrize("tau", [150e-12, 300e-12, 450e-12])
@pytest.mark.parametrize("direction", [1, -1])
def test_fit_finds_a_known_time_constant_both_ways(tau, direction):
    before, after = (0.60, 0.58) if direction > 0 else (0.58, 0.60)
    time, vddl = lagged_vddl(tau, before, after)
    found, v0, v1, residual = line.lag_fit(time, vddl, STEP, STOP, PERIOD, direction)
    assert found == pytest.approx(tau, rel=0.03)
    assert (v0, v1) == pytest.approx((before, after), abs=1e-4)
    assert residual < 0.01


def test_fit_tells_twice_the_time_constant():
    short = line.lag_fit(*lagged_vddl(200e-12), STEP, STOP, PERIOD, 1)[0]
    long = line.lag_fit(*lagged_vddl(400e-12), STEP, STOP, PERIOD, 1)[0]
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_vddl_that_moves_the_wrong_way_fails():
    time, vddl = lagged_vddl(300e-12, 0.58, 0.60)
    with pytest.raises(line.MeasureError, match="on a fine step up"):
        line.lag_fit(time, vddl, STEP, STOP, PERIOD, 1)


def test_vddl_without_a_step_fails():
    time, vddl = lagged_vddl(300e-12, 0.60, 0.60)
    with pytest.raises(line.MeasureError):
        line.lag_fit(time, vddl, STEP, STOP, PERIOD, 1)


def test_a_response_that_is_no_lag_fails():
    time, vddl = lagged_vddl(300e-12)
    vddl = vddl + 0.02 * np.sin(2 * np.pi * time / 1.3e-9)
    with pytest.raises(line.MeasureError):
        line.lag_fit(time, vddl, STEP, STOP, PERIOD, 1)


@pytest.mark.parametrize("change", ["empty", "nan", "backwards", "short", "lengths"])
def test_missing_or_garbled_waveform_fails(change):
    time, vddl = lagged_vddl(300e-12)
    if change == "empty":
        time, vddl = np.array([]), np.array([])
    elif change == "nan":
        vddl[len(vddl) // 2] = np.nan
    elif change == "backwards":
        time = time[::-1]
    elif change == "short":
        keep = time < STEP + 0.5e-9
        time, vddl = time[keep], vddl[keep]
    else:
        vddl = vddl[:-5]
    with pytest.raises(line.MeasureError):
        line.lag_fit(time, vddl, STEP, STOP, PERIOD, 1)


def test_period_average_removes_the_ripple():
    time, vddl = lagged_vddl(300e-12, 0.6, 0.6, ripple=0.03)
    _, means = line.period_average(time, vddl, 1e-9, 3e-9, PERIOD)
    assert np.max(np.abs(means - 0.6)) < 1e-4


def test_schedule_settles_each_pair_before_its_measured_steps():
    schedule, measured, stop = line.vddl_schedule(20, ((119, 127, 3), (60, 68, 3)), 500.0)
    assert [fine for _, _, fine in schedule] == [127, 119, 127, 119, 68, 60, 68, 60]
    assert all(coarse == 20 for _, coarse, _ in schedule)
    assert [(before, after) for _, _, before, after in measured] == [(119, 127), (127, 119), (60, 68), (68, 60)]
    begins = [begin for begin, *_ in measured]
    assert begins[0] == pytest.approx((line.BAND_START_CYCLES + 3) * PERIOD)
    assert begins[2] - begins[1] == pytest.approx(9 * PERIOD)
    assert stop == pytest.approx(begins[-1] + 3 * PERIOD)
    with pytest.raises(line.MeasureError):
        line.vddl_schedule(20, ((8, 0, 3),))
    with pytest.raises(line.MeasureError):
        line.vddl_schedule(20, ((0, 8, 1),))
    assert line.vddl_schedule(20)[2] == pytest.approx(38 * PERIOD)


def test_figures_name_each_part_of_the_fine_range():
    rows = [(20, 4, 1, 300.0), (20, 4, -1, 250.0), (20, 64, 1, 320.0), (20, 64, -1, 260.0),
            (20, 123, 1, 400.0), (20, 123, -1, 350.0)]
    figures = line.vddl_figures(rows)
    assert figures["vddl_tau_low_up_ps"] == 300.0
    assert figures["vddl_tau_middle_down_ps"] == 260.0
    assert figures["vddl_tau_top_up_ps"] == 400.0
    assert len(figures) == 6
    printed = []
    line.print_vddl_table(rows, printed.append)
    assert printed[0] == "* vddl time constant at coarse 20, fine 4: up 300 ps, down 250 ps"


# the model's lag

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model as model  # noqa: E402


def straight_table(coarse_ps=20.0, fine_ps=0.25):
    """Every code measured: 400 ps plus coarse_ps a coarse code and fine_ps a fine code."""
    return model.LineTable([(c, f, 400.0 + coarse_ps * c + fine_ps * f)
                            for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)])


def taus(up=300.0, down=300.0):
    return model.TauTable([(4, fine, direction, tau) for fine in (0, 127)
                           for direction, tau in ((1, up), (-1, down))])


def stage_share(tau, period=500.0, start=0.0, edge=0):
    """Share of a fine move missing from an edge, vddl taken at the middle of each of 8 stages."""
    return float(np.mean([np.exp(-(start + (edge + (k + 0.5) / 8) * period) / tau) for k in range(8)]))


def test_share_of_the_first_edge_is_the_mean_over_its_pass():
    weights, left = model.lag_weights(300.0, 500.0)
    assert weights[0] == pytest.approx(300.0 / 500.0 * (1 - np.exp(-500.0 / 300.0)), rel=0.01)
    assert weights[2] == pytest.approx(stage_share(300.0, edge=2))
    assert left == pytest.approx(np.exp(-2000.0 / 300.0))
    assert model.lag_weights(600.0, 500.0)[0][0] > 1.3 * weights[0]


@pytest.mark.parametrize("direction", [1, -1])
def test_plant_takes_a_fine_step_through_the_lag(direction):
    plant = model.Plant(straight_table(), 500.0, taus=taus(up=300.0, down=150.0))
    before, after = (40, 120) if direction > 0 else (120, 40)
    plant.cycle(4, before)
    errors, *_ = plant.cycle(4, after)
    tau = 300.0 if direction > 0 else 150.0
    start, end = 480.0 + 0.25 * before, 480.0 + 0.25 * after
    expected = [end + (start - end) * stage_share(tau, edge=k) - 500.0 for k in range(4)]
    assert errors == pytest.approx(expected, abs=1e-6)
    errors, *_ = plant.cycle(4, after)
    assert errors[0] == pytest.approx(end - 500.0, abs=0.02 * abs(end - start))


def test_coarse_change_acts_on_the_next_edge():
    plant = model.Plant(straight_table(), 500.0, taus=taus())
    plant.cycle(4, 80)
    errors, *_ = plant.cycle(5, 80)
    assert errors == pytest.approx([20.0] * 4)


def test_carry_leaves_the_lagged_fine_move_on_the_first_edges():
    plant = model.Plant(straight_table(), 500.0, taus=taus())
    plant.cycle(4, 80)
    errors, *_ = plant.cycle(5, 0)
    assert errors[0] == pytest.approx(20.0 * stage_share(300.0), rel=1e-6)
    assert errors[0] > errors[1] > errors[3] > 0


def test_plant_without_time_constants_keeps_every_edge_at_its_codes():
    plant = model.Plant(straight_table(), 500.0)
    plant.cycle(4, 80)
    errors, *_ = plant.cycle(5, 0)
    assert errors == pytest.approx([0.0] * 4)


def test_settled_plant_starts_from_the_code_on_the_lines():
    plant = model.Plant(straight_table(), 500.0, taus=taus())
    plant.cycle(4, 0)
    plant.cycle(4, 120)
    plant.settle()
    errors, *_ = plant.cycle(4, 40)
    assert errors == pytest.approx([-10.0] * 4)


def test_lag_needs_a_filled_table():
    with pytest.raises(model.TableError):
        model.Plant(model.LineTable([(4, 0, 480.0), (4, 127, 520.0)]), 500.0, taus=taus())


def test_tau_table_takes_the_nearest_coarse_code_and_interpolates_fine():
    table = model.TauTable([(10, 0, 1, 100.0), (10, 100, 1, 300.0), (20, 50, 1, 500.0),
                            (10, 50, -1, 80.0)])
    assert table.tau_ps(12, 50, 1) == pytest.approx(200.0)
    assert table.tau_ps(16, 50, 1) == pytest.approx(500.0)
    assert table.tau_ps(10, 127, 1) == pytest.approx(300.0)
    assert table.tau_ps(30, 0, -1) == pytest.approx(80.0)
    assert sorted(model.TauTable(table.rows()).rows()) == sorted(table.rows())


@pytest.mark.parametrize("rows", [
    [(10, 50, 1, 100.0)],
    [(10, 50, 1, 100.0), (10, 50, -1, float("nan"))],
    [(10, 50, 1, 100.0), (10, 50, -1, -5.0)],
    [(10, 50, 1, 100.0), (10, 50, 0, 100.0)],
    [(10, 50, 1, 100.0), (10, 50, 1, 110.0), (10, 50, -1, 90.0)],
])
def test_missing_or_bad_time_constants_fail(rows):
    with pytest.raises(model.TableError):
        model.TauTable(rows)


def test_fractional_fine_code_round_trip():
    row = [400.0 + 0.002 * f * f for f in range(model.FINE_CODES)]
    for fine in (0.0, 3.25, 64.5, 126.9):
        assert model.row_fine(row, model.row_delay(row, fine)) == pytest.approx(fine)
    assert model.row_fine(row, 10.0) == 0.0
    assert model.row_fine(row, 1e6) == model.FINE_CODES - 1
