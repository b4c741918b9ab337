"""Measurement code of the line bench, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402

PERIOD = 500e-12


def tap_waves(stage_delays, cycles=6, step=1e-12):
    """Differential tap waveforms: tap k is a sine delayed by the sum of the first k stage delays."""
    time = np.arange(0, cycles * PERIOD, step)
    offsets = np.concatenate([[0.0], np.cumsum(stage_delays)])
    waves = [np.sin(2 * np.pi * (time - 100e-12 - offset) / PERIOD) for offset in offsets]
    return time, waves


def tap_crossings(stage_delays, **options):
    time, waves = tap_waves(stage_delays, **options)
    return [line.rising_crossings(time, wave) for wave in waves]


# crossings

def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 4001)
    found = line.rising_crossings(time, np.sin(2 * np.pi * (time - 30e-12) / PERIOD))
    assert found == pytest.approx(30e-12 + PERIOD * np.arange(4), abs=1e-15)


def test_falling_edges_are_not_rising_ones():
    time = np.linspace(0, 2e-9, 4001)
    found = line.rising_crossings(time, -np.sin(2 * np.pi * (time - 30e-12) / PERIOD))
    assert found[0] == pytest.approx(30e-12 + PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("time, value", [
    (np.arange(5.0), np.array([0.0, 1.0, np.nan, 1.0, 0.0])),
    (np.arange(5.0), np.arange(4.0)),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([-1.0, 1.0, -1.0, 1.0])),
    (np.array([]), np.array([])),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(line.MeasureError):
        line.rising_crossings(time, value)


# delays

def test_line_delay_sums_known_stage_delays():
    delays = [60e-12, 62e-12, 58e-12, 61e-12, 63e-12, 59e-12, 60e-12, 64e-12]
    taps = tap_crossings(delays)
    assert line.line_delay(taps, 1.0e-9, 2.5e-9) == pytest.approx(sum(delays), abs=2e-15)


def test_line_longer_than_a_period_is_not_folded():
    # 8 x 90 ps = 720 ps, more than one period: a tap-0 to tap-8 pairing by edge count would be off
    taps = tap_crossings([90e-12] * 8)
    assert line.line_delay(taps, 1.0e-9, 2.5e-9) == pytest.approx(720e-12, abs=2e-15)


def test_stage_delay_takes_the_first_whole_edge_in_the_window():
    taps = [np.array([100e-12, 600e-12, 1100e-12]), np.array([170e-12, 680e-12, 1180e-12])]
    assert line.stage_delay(taps, 1, 500e-12, 1200e-12) == pytest.approx(80e-12)
    assert line.stage_delay(taps, 1, 0.0, 1200e-12) == pytest.approx(70e-12)


def test_missing_crossing_fails():
    taps = tap_crossings([60e-12] * 8)
    taps[5] = np.array([])
    with pytest.raises(line.MeasureError):
        line.line_delay(taps, 1.0e-9, 2.5e-9)


def test_edge_leaving_after_the_window_fails():
    taps = [np.array([100e-12]), np.array([400e-12])]
    with pytest.raises(line.MeasureError):
        line.stage_delay(taps, 1, 0.0, 300e-12)


# step maxima

@pytest.mark.parametrize("delays, expected", [
    ([300.0, 310.0, 330.0, 335.0], 20.0),
    ([335.0, 330.0, 310.0, 300.0], 20.0),
    ([300.0, 325.0, 330.0, 332.0], 25.0),
    ([300.0, 302.0, 305.0, 330.0], 25.0),
    ([300.0, 290.0, 295.0], 10.0),
])
def test_largest_step_in_both_orders(delays, expected):
    assert line.largest_step(delays) == pytest.approx(expected)


def test_largest_unit_step_ignores_gaps_and_order():
    codes = [0, 1, 8, 15, 16, 127, 126]
    delays = [400.0, 400.3, 403.0, 405.0, 405.6, 450.0, 449.1]
    assert line.largest_unit_step(codes, delays) == pytest.approx(0.9)
    assert line.largest_unit_step(codes[::-1], delays[::-1]) == pytest.approx(0.9)


def test_largest_unit_step_needs_a_pair():
    with pytest.raises(line.MeasureError):
        line.largest_unit_step([0, 8, 16], [1.0, 2.0, 3.0])
    with pytest.raises(line.MeasureError):
        line.largest_step([1.0])


# codes, power and settling

@pytest.mark.parametrize("fine, segments, units", [
    (0, 0, 0), (15, 0, 15), (16, 1, 0), (17, 1, 1), (127, 7, 15),
])
def test_fine_lines_follow_the_header_code(fine, segments, units):
    m, u = line.fine_lines(fine)
    assert m == [1] * segments + [0] * (7 - segments)
    assert u == [1] * units + [0] * (15 - units)


def test_fine_code_out_of_range_fails():
    with pytest.raises(ValueError):
        line.fine_lines(128)


def test_lock_band_steps_back_two_from_the_first_band_past_the_period():
    delays = [(coarse, 300.0 + 20.0 * coarse) for coarse in range(64)]
    assert line.lock_band(delays) == 9
    assert line.lock_band([(coarse, 800.0) for coarse in range(64)]) == 0


def test_average_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * time / PERIOD))
    assert line.average_power(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-3)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 6e-9, 6001)
    step = 2e-9
    value = 0.65 - 0.01 * (time > step) * (1 - np.exp(-(time - step) / 0.3e-9))
    # 5 % of the move is left after 3 time constants
    assert line.settle_time(time, value, step, PERIOD) == pytest.approx(0.9e-9, abs=0.1e-9)
