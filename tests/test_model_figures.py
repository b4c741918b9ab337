"""Known-answer tests of the closed-loop figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop_figures as figures  # noqa: E402


def trace(cycles=60, lock_at=10, oe_at=12, coarse=None, errors=None):
    rows = []
    for n in range(cycles):
        rows.append({"time_ps": 2000.0 * n, "locked": int(n >= lock_at), "oe": 0xFF if n >= oe_at else 0,
                     "coarse": coarse[n] if coarse else 20, "line_fine": 60 + (n % 3 if n >= lock_at else 0),
                     "errors": [errors[n] if errors else 0.5] * 4})
    return rows


def test_thermometer_code():
    assert figures.thermometer_code(0b111, 0b11111) == 53
    assert figures.thermometer_code(0, 0) == 0
    assert figures.thermometer_code(0x7F, 0x7FFF) == 127
    with pytest.raises(figures.FigureError):
        figures.thermometer_code(0b101, 0)


def test_lock_time_waits_for_every_output():
    assert figures.lock_time_ns(trace(), 0.0) == pytest.approx(24.0)
    assert figures.lock_time_ns(trace(), 4000.0) == pytest.approx(20.0)
    assert figures.lock_time_ns(trace(lock_at=100, oe_at=100), 0.0) is None


def test_placement_ends_at_the_first_tracking_cycle():
    rows = [dict(row, state=3 if n >= 7 else 10) for n, row in enumerate(trace())]
    assert figures.placement_ns(rows, 0.0, 3) == pytest.approx(14.0)
    assert figures.placement_ns(rows, 4000.0, 3) == pytest.approx(10.0)
    assert figures.placement_ns(rows, 0.0, 11) is None


def test_gated_cycles_and_held_lock():
    rows = trace()
    assert figures.gated_cycles(rows, 0.0, 2000.0 * 60) == 12
    assert figures.gated_cycles(rows, 2000.0 * 12, 2000.0 * 60) == 0
    assert figures.held(rows, 12)
    assert not figures.held(rows, 11)
    with pytest.raises(figures.FigureError):
        figures.gated_cycles(rows, 1e9, 2e9)


def test_dither_and_mean_error():
    rows = trace()
    assert figures.dither_codes_pp(rows, 12) == 2
    assert figures.dither_codes_pp(rows, 0, 10) == 0
    assert figures.mean_error_ps(rows, 0) == pytest.approx(0.5)
    with pytest.raises(figures.FigureError):
        figures.dither_codes_pp(rows, 100)


@pytest.mark.parametrize("step", [1, -1])
def test_carry_excursion_in_both_directions(step):
    coarse = [20] * 30 + [20 + step] * 30
    errors = [0.5] * 30 + [0.5 + 4.0 * step, 0.5 - 2.0 * step] + [0.5] * 28
    ((time, direction, excursion),) = figures.carry_excursions(trace(coarse=coarse, errors=errors))
    assert time == pytest.approx(60000.0)
    assert direction == step
    assert excursion == pytest.approx(4.0)


def test_coarse_change_while_gated_is_no_carry():
    coarse = [20] * 5 + [21] * 55
    assert figures.carry_excursions(trace(coarse=coarse)) == []


def test_carry_at_the_end_of_a_trace_fails():
    coarse = [20] * 55 + [21] * 5
    with pytest.raises(figures.FigureError):
        figures.carry_excursions(trace(coarse=coarse))


def test_empty_or_garbled_trace_fails():
    with pytest.raises(figures.FigureError):
        figures.lock_time_ns([], 0.0)
    with pytest.raises(figures.FigureError):
        figures.dither_codes_pp([{"time_ps": 0.0}], 0)
