"""Tap 8 across a carry in the model, on a straight line with known answers."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model as model  # noqa: E402
from model import carry  # noqa: E402

TABLE = model.LineTable([(c, f, 400.0 + 20.0 * c + 0.25 * f)
                         for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)])


def taus(up=300.0, down=300.0):
    return model.TauTable([(4, fine, direction, tau) for fine in (0, 127)
                           for direction, tau in ((1, up), (-1, down))])


def share(tau, start=0.0, period=500.0):
    """Mean over an edge's pass through the line of the part of a fine move still missing."""
    return tau / period * math.exp(-start / tau) * (1 - math.exp(-period / tau))


# Both halves at the same moment, 5 ps before a tap 0 edge. The line sits at T before and after,
# and the fine move is 20 ps, so the first edge after the change carries 20 ps times the share
# still missing over its pass through the line.

@pytest.mark.parametrize("tau", [150.0, 300.0, 600.0])
def test_carry_up_leaves_tap_8_late_by_the_lagged_share(tau):
    found, edges = carry.carry_excursion(TABLE, taus(up=1.0, down=tau), 500.0, (4, 80), (5, 0), -5.0, -5.0)
    assert found == pytest.approx(-20.0 * share(tau, 5.0), rel=0.03)
    assert len(edges) >= 8


def test_carry_down_leaves_tap_8_early():
    found, _ = carry.carry_excursion(TABLE, taus(up=300.0, down=1.0), 500.0, (5, 0), (4, 80), -5.0, -5.0)
    assert found == pytest.approx(20.0 * share(300.0, 5.0), rel=0.03)


def test_excursion_tells_twice_the_time_constant():
    short, _ = carry.carry_excursion(TABLE, taus(down=200.0), 500.0, (4, 80), (5, 0), -5.0, -5.0)
    long, _ = carry.carry_excursion(TABLE, taus(down=400.0), 500.0, (4, 80), (5, 0), -5.0, -5.0)
    assert long / short == pytest.approx(share(400.0, 5.0) / share(200.0, 5.0), rel=0.03)
    assert long / short > 1.4


def test_fine_move_long_ahead_leaves_the_whole_coarse_step():
    found, _ = carry.carry_excursion(TABLE, taus(), 500.0, (4, 80), (5, 0), -20000.0, -5.0)
    assert found == pytest.approx(-20.0, abs=0.01)


def test_coarse_change_mid_period_acts_on_the_stages_still_ahead():
    found, edges = carry.carry_excursion(TABLE, taus(up=1.0, down=1.0), 500.0, (4, 80), (5, 80), 250.0, 250.0)
    assert found == pytest.approx(-20.0, abs=0.01)
    partial = [error for arrival, error in edges if 250.0 < arrival < 750.0]
    assert partial and -20.0 < partial[0] < -5.0


def test_excursion_takes_the_mean_before_the_change():
    # the line runs 8 ps long before and after, which drops out
    found, edges = carry.carry_excursion(TABLE, taus(down=300.0), 500.0, (4, 112), (5, 32), -5.0, -5.0)
    assert found == pytest.approx(-20.0 * share(300.0, 5.0), rel=0.03)
    assert edges[0][1] == pytest.approx(-8.0)


def test_bad_inputs_fail():
    with pytest.raises(carry.CarryError):
        carry.carry_excursion(TABLE, None, 500.0, (4, 80), (5, 0), 0.0, 0.0)
    with pytest.raises(carry.CarryError):
        carry.carry_excursion(model.LineTable([(4, 0, 480.0), (4, 127, 520.0)]), taus(), 500.0, (4, 80), (5, 0),
                              0.0, 0.0)
    with pytest.raises(carry.CarryError):
        carry.carry_excursion(TABLE, taus(), 500.0, (4, 80), (64, 0), 0.0, 0.0)
    with pytest.raises(carry.CarryError):
        carry.carry_excursion(TABLE, taus(), 500.0, (4, 80), (5, 0), 0.0, 0.0, start_ps=-400.0)


def test_carries_of_a_trace_need_every_output_open():
    rows = [{"coarse": c, "fine": f, "oe": oe} for c, f, oe in
            [(4, 120, 0xFF), (4, 124, 0xFF), (5, 108, 0xFF), (5, 100, 0x00), (6, 0, 0x00), (6, 4, 0xFF),
             (5, 68, 0xFF)]]
    assert carry.carries(rows) == [(2, (4, 124), (5, 108)), (6, (6, 4), (5, 68))]


def test_scale_stretches_every_delay_of_the_carry():
    plain, _ = carry.carry_excursion(TABLE, taus(down=1.0), 500.0, (4, 80), (5, 0), -20000.0, -5.0)
    scaled, edges = carry.carry_excursion(TABLE, taus(down=1.0), 500.0, (4, 80), (5, 0), -20000.0, -5.0, scale=1.05)
    assert scaled == pytest.approx(1.05 * plain, rel=1e-3)
    assert edges[0][1] == pytest.approx(500.0 - 1.05 * 480.0)
    with pytest.raises(carry.CarryError):
        carry.carry_excursion(TABLE, taus(), 500.0, (4, 80), (5, 0), 0.0, 0.0, scale=0.0)


def test_times_on_a_waveform_time_base():
    here, _ = carry.carry_excursion(TABLE, taus(down=300.0), 500.0, (4, 80), (5, 0), 120.0, 120.0, start_ps=-1500.0)
    there, _ = carry.carry_excursion(TABLE, taus(down=300.0), 500.0, (4, 80), (5, 0), 6120.0, 6120.0,
                                     start_ps=4500.0, tap0_ps=6000.0)
    assert there == pytest.approx(here)
    assert here < 0


# Tracking steps: a line of 20 ps a coarse code and 0.1 ps a fine code, and an element of 1000 ps/V
# at a supply of 1.024 V, so one DAC code adds 1 ps.

STRAIGHT = model.LineTable([(c, f, 400.0 + 20.0 * c + 0.1 * f)
                            for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)])
ELEMENT = model.ElementTable([(0, 0.0, 0.0), (0, 1.0, 1000.0)])
PERIOD = 400.0 + 20.0 * 4 + 0.1 * 64 + 500.0


def step(before, after, every=10**9, carry_lsb=1.0, element=ELEMENT):
    return carry.tracking_excursion(STRAIGHT, element, taus(), PERIOD, 4, 64, before, after, 1.024,
                                    loop_every=every, carry_lsb=carry_lsb)[0]


def test_a_dac_step_with_no_loop_moves_tap_8_by_the_whole_step():
    # 6 time constants leave 0.25% of the step
    assert step(500, 501) == pytest.approx(-1.0, abs=0.01)
    assert step(500, 499) == pytest.approx(1.0, abs=0.01)
    assert step(500, 502) == pytest.approx(-2.0, abs=0.02)


def test_a_carry_that_steps_back_moves_tap_8_the_other_way():
    assert step(511, 512, carry_lsb=-0.5) == pytest.approx(0.5, abs=0.01)


def test_the_loop_takes_the_step_out():
    # one fine code is 0.1 ps, and the step reaches the line over the typical 38 ns
    assert abs(step(500, 501, every=1)) < 0.2
    assert abs(step(500, 501, every=16)) < abs(step(500, 501))


def test_tracking_figures_give_the_worst_of_each_direction():
    found = dict(carry.tracking_figures(STRAIGHT, ELEMENT, taus(), PERIOD, 1.024, lock=(4, 64, 500)))
    assert found["carry_excursion_ps"] == max(abs(found["carry_excursion_up_ps"]), abs(found["carry_excursion_down_ps"]))
    assert found["carry_excursion_up_ps"] <= 0 <= found["carry_excursion_down_ps"]
    # the loop at its slowest, a code every 16 cycles, lags a step of ten fine codes
    assert abs(step(500, 501, every=1)) < found["carry_excursion_ps"] < 1.0
    assert (found["tracking_lock_coarse"], found["tracking_lock_fine"], found["tracking_lock_dac"]) == (4, 64, 500)


def test_bad_tracking_inputs_fail():
    with pytest.raises(carry.CarryError):
        carry.tracking_excursion(STRAIGHT, ELEMENT, None, PERIOD, 4, 64, 500, 501, 1.024)
    with pytest.raises(carry.CarryError):
        carry.tracking_excursion(STRAIGHT, None, taus(), PERIOD, 4, 64, 500, 501, 1.024)
    lost = model.ElementTable([(0, 0.0, 0.0), (0, 0.4, 400.0), (0, 0.5, None)])
    with pytest.raises(carry.CarryError):
        step(500, 501, element=lost)
    with pytest.raises(carry.CarryError):
        carry.tracking_excursion(STRAIGHT, ELEMENT, taus(), PERIOD, 4, 64, 500, 1024, 1.024)
