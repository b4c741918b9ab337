"""Edge counting of the divider bench, on divided clocks with known faults."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import div4  # noqa: E402
from outbuf import MeasureError  # noqa: E402

VDD = 0.7
PERIOD = 500e-12


def square(t, period, delay=0.0):
    return VDD * (((t - delay) % period) < period / 2) * (t >= delay)


def test_clean_division_has_no_extra_edge():
    t = np.arange(0, 40 * PERIOD, 1e-12)
    clk = square(t, PERIOD)
    out = square(t, 4 * PERIOD, 30e-12)
    assert div4.extra_edges(t, clk, out, VDD) == 0


def test_one_extra_edge_is_caught():
    t = np.arange(0, 40 * PERIOD, 1e-12)
    clk = square(t, PERIOD)
    out = square(t, 4 * PERIOD, 30e-12)
    out[(t > 23.2 * PERIOD) & (t < 23.3 * PERIOD)] = VDD
    assert div4.extra_edges(t, clk, out, VDD) >= 1


def test_divide_by_two_is_caught():
    t = np.arange(0, 40 * PERIOD, 1e-12)
    assert div4.extra_edges(t, square(t, PERIOD), square(t, 2 * PERIOD, 30e-12), VDD) > 0


def test_stopped_output_fails():
    t = np.arange(0, 40 * PERIOD, 1e-12)
    with pytest.raises(MeasureError):
        div4.extra_edges(t, square(t, PERIOD), np.zeros_like(t), VDD)

