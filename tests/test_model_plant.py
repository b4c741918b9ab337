"""Known-answer tests of the model's line, detector, sampler and drift."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model as model  # noqa: E402


def band_table():
    """Fine 0 at every coarse code, a fine sweep at coarse 20 and one measured fine 127 at coarse 25."""
    rows = [(coarse, 0, 300.0 + 10.0 * coarse) for coarse in range(64)]
    rows += [(20, fine, 500.0 * (1 + 0.2 * fine / 127) ** 1.5) for fine in (16, 64, 127)]
    rows.append((25, 127, 600.0))
    return model.LineTable(rows)


def test_wrapped_error_pairs_tap_8_with_the_nearest_ref_edge():
    assert model.wrap(10.0, 500.0) == pytest.approx(10.0)
    assert model.wrap(490.0, 500.0) == pytest.approx(-10.0)
    assert model.wrap(-260.0, 500.0) == pytest.approx(240.0)


def test_detector_at_twice_the_period_asks_for_more_delay():
    plant = model.Plant(model.LineTable([(0, 0, 990.0), (0, 127, 1200.0)]), 500.0)
    _, early, late, _ = plant.cycle(0, 0)
    assert (early, late) == (True, False)


def test_snapshot_holds_the_lock_pattern_at_both_duty_limits():
    for duty in (0.45, 0.55):
        for period in (455.0, 556.0):
            taps = model.snapshot(period, period, duty)
            assert {k: taps[k] for k in (2, 3, 5, 6)} == model.LOCK_PATTERN


def test_snapshot_at_2t_and_3t_breaks_the_pattern():
    for multiple in (2, 3):
        taps = model.snapshot(multiple * 500.0, 500.0)
        assert {k: taps[k] for k in (2, 3, 5, 6)} != model.LOCK_PATTERN


def test_sampler_offset_moves_the_sampling_instant():
    # tap 8 rises 1 ps before the ref edge, so it reads 1 when sampled on time
    # and 0 when the sampler's flip point is 2 ps early
    assert model.snapshot(499.0, 500.0)[8] == 1
    assert model.snapshot(499.0, 500.0, sampler_offset_ps=-2.0)[8] == 0
    assert model.snapshot(501.0, 500.0, sampler_offset_ps=2.0)[8] == 1



def test_sampler_offsets_for_rising_and_falling_edges():
    # at D = T tap 4 falls on the ref edge and tap 8 rises on it; each reads with its own edge's offset
    taps = model.snapshot(500.0, 500.0, sampler_offset_ps=(-3.0, 3.0))
    assert (taps[4], taps[8]) == (0, 0)
    taps = model.snapshot(500.0, 500.0, sampler_offset_ps=(3.0, -3.0))
    assert (taps[4], taps[8]) == (1, 1)
    assert model.snapshot(500.0, 500.0, sampler_offset_ps=(-40.0, 13.75))[3] == 0


def test_sensitivity_scales_the_delay_with_its_sign():
    table = model.LineTable([(0, 0, 500.0), (0, 127, 600.0)])
    sensitivity = model.Sensitivity(ps_per_mv=-0.5, ps_per_c=0.1, delay_ps=500.0)
    plant = model.Plant(table, 500.0, sensitivity=sensitivity)
    plant.vdd_mv = -35.0
    assert plant.delay_ps(0, 0) == pytest.approx(517.5)
    plant.vdd_mv, plant.temp_c = 0.0, 40.0
    assert plant.delay_ps(0, 0) == pytest.approx(504.0)
    assert plant.delay_ps(0, 127) == pytest.approx(600.0 * 504.0 / 500.0)


def test_drift_ramps_down_and_back():
    drift = model.Drift(vdd_mv=-35.0, temp_c=40.0, ramp_us=20.0)
    assert drift.at(0.0) == (0.0, 0.0)
    assert drift.at(10.0) == pytest.approx((-17.5, 10.0))
    assert drift.at(20.0) == pytest.approx((-35.0, 20.0))
    assert drift.at(40.0) == pytest.approx((0.0, 40.0))
    assert drift.at(55.0) == pytest.approx((0.0, 40.0))


def test_filled_table_keeps_measured_codes_and_scales_the_rest():
    filled = band_table().filled()
    assert filled.delay_ps(20, 64) == pytest.approx(band_table().delay_ps(20, 64))
    assert filled.delay_ps(25, 127) == pytest.approx(600.0)
    # coarse 40 takes the stretch of coarse 25, the nearest code measured above fine 0
    shape = band_table().delay_ps(20, 64) / 500.0 - 1
    stretch = (600.0 / 550.0 - 1) / (band_table().delay_ps(20, 127) / 500.0 - 1)
    assert filled.delay_ps(40, 64) == pytest.approx(700.0 * (1 + stretch * shape))
    assert filled.delay_ps(18, 64) == pytest.approx(480.0 * (1 + shape))
    grid = filled.grid()
    assert len(grid) == 64 and len(grid[0]) == 128
    assert grid[40][64] == pytest.approx(filled.delay_ps(40, 64))


def test_filled_table_keeps_a_sparse_band_through_its_points():
    rows = [(c, 0, 300.0 + 10.0 * c) for c in range(64)]
    rows += [(20, f, 500.0 + 0.002 * f * f) for f in (16, 32, 64, 96, 127)]
    rows += [(30, 64, 610.0), (30, 127, 640.0)]
    filled = model.LineTable(rows).filled()
    assert filled.delay_ps(30, 64) == pytest.approx(610.0)
    assert filled.delay_ps(30, 127) == pytest.approx(640.0)
    assert 600.0 < filled.delay_ps(30, 32) < 610.0
    assert filled.delay_ps(20, 96) == pytest.approx(500.0 + 0.002 * 96 * 96)


def test_filled_table_interpolates_fine_0_between_coarse_codes():
    rows = [(c, 0, 300.0 + 10.0 * c) for c in range(0, 64, 8)] + [(8, 64, 390.0), (8, 127, 420.0), (12, 127, 500.0)]
    filled = model.LineTable(rows).filled()
    assert filled.delay_ps(4, 0) == pytest.approx(340.0)
    assert filled.delay_ps(63, 0) == pytest.approx(930.0)
    assert filled.delay_ps(12, 0) == pytest.approx(420.0)
    assert filled.delay_ps(12, 127) == pytest.approx(500.0)
    assert filled.delay_ps(12, 64) == pytest.approx(420.0 * (1 + (390.0 / 380.0 - 1) * (500.0 / 420.0 - 1) / (420.0 / 380.0 - 1)))


def test_filled_table_needs_two_fine_0_codes_and_a_sweep():
    with pytest.raises(model.TableError):
        model.LineTable([(0, 0, 300.0), (0, 64, 330.0), (0, 127, 360.0)]).filled()
    with pytest.raises(model.TableError):
        model.LineTable([(c, 0, 300.0 + c) for c in range(64)]).filled()
    assert model.LineTable([(0, 0, 300.0), (0, 127, 400.0)]).grid() is None


def test_no_reference_gives_no_decision():
    plant = model.Plant(model.LineTable([(0, 0, 500.0), (0, 127, 600.0)]), 500.0)
    plant.reference = False
    with pytest.raises(model.PlantError):
        plant.cycle(0, 0)


def test_codes_from_lost_from_pass_no_edge_to_tap_8():
    plant = model.Plant(band_table(), 500.0, lost_from=29)
    # band 28 is 580 ps, past the period, and reads as usual
    errors, early, late, taps = plant.cycle(28, 0)
    assert (early, late) == (False, True) and taps != model.LOST_TAPS
    assert errors[0] == pytest.approx(80.0)
    for coarse in (29, 63):
        errors, early, late, taps = plant.cycle(coarse, 0)
        assert (early, late) == (False, False) and all(error != error for error in errors)
        assert model.snap_word(taps) == 0b1111_1100
    assert model.Plant(band_table(), 500.0, lost_from=0).cycle(0, 0)[3] == model.LOST_TAPS


@pytest.mark.parametrize("lost_from", [-1, 64, 29.5, "29"])
def test_a_lost_from_that_is_not_a_coarse_code_fails(lost_from):
    with pytest.raises(model.TableError):
        model.Plant(band_table(), 500.0, lost_from=lost_from)
