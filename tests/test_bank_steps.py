"""Bank-step measurement of the line bench, on made-up edge times with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import line  # noqa: E402

PERIOD = 500e-12
INPUTS = 100e-12 + PERIOD * np.arange(20)
STEP = line.BankStep(15, 16, INPUTS[8] + 140e-12, INPUTS[14] + 140e-12, PERIOD)


def tap_edges(shift_ps=2.0, kicks=None, high_ps=250.0):
    """(rises, falls) of out0 to out8: tap k lags its input edge by 80 + 70 k ps, and every edge
    that starts after the step lags shift_ps x k / 8 more. kicks maps (tap, cycle after the
    step) to extra delay of that cycle's rising edge in ps."""
    kicks = kicks or {}
    edges = []
    for k in range(9):
        delay = (80.0 + 70.0 * k) * 1e-12
        rises = INPUTS + delay
        moved = rises >= STEP.start
        rises = rises + moved * shift_ps * k / 8 * 1e-12
        for (tap, cycle), kick in kicks.items():
            if tap == k:
                rises[np.nonzero(moved)[0][cycle]] += kick * 1e-12
        falls = INPUTS + delay + high_ps * 1e-12 + moved * shift_ps * k / 8 * 1e-12
        edges.append((rises, falls))
    return edges


def test_settled_shift_alone_is_no_displacement():
    found = line.bank_step_figures(tap_edges(), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(0.0, abs=1e-6)


def test_kick_on_one_tap_is_measured_beyond_the_shift():
    found = line.bank_step_figures(tap_edges(shift_ps=2.0, kicks={(5, 0): 7.0}), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(7.0 - 0.0, abs=1e-6)
    assert found["worst_tap"] == 5


def test_kick_against_the_shift_counts_from_the_old_delay():
    # tap 8 shifts +2 ps and one edge comes 4 ps ahead of that, so 2 ps ahead of the old delay
    found = line.bank_step_figures(tap_edges(shift_ps=2.0, kicks={(8, 1): -4.0}), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(2.0, abs=1e-6)
    assert found["worst_tap"] == 8


def test_kick_with_the_shift_counts_from_the_new_delay():
    # the edge overshoots the settled +2 ps shift of tap 8 by 3 ps
    found = line.bank_step_figures(tap_edges(shift_ps=2.0, kicks={(8, 0): 3.0}), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(3.0, abs=1e-6)


def test_edge_inside_the_interval_is_no_displacement():
    # half way between the old and the new delay of tap 8
    found = line.bank_step_figures(tap_edges(shift_ps=8.0, kicks={(8, 0): -4.0}), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kicks, worst, size", [
    ({(2, 0): 6.0, (7, 0): 3.0}, 2, 6.0),
    ({(2, 0): 3.0, (7, 0): 6.0}, 7, 6.0),
])
def test_worst_tap_is_picked_in_either_order(kicks, worst, size):
    found = line.bank_step_figures(tap_edges(shift_ps=0.0, kicks=kicks), INPUTS, STEP)
    assert found["worst_tap"] == worst
    assert found["displacement_ps"] == pytest.approx(size, abs=1e-6)


def test_narrowed_pulse_in_percent_of_the_period():
    # a rising edge 30 ps late cuts the low pulse before it from 250 to 280 ps and the high pulse
    # after it to 220 ps, 44% of 500 ps
    found = line.bank_step_figures(tap_edges(shift_ps=0.0, kicks={(4, 0): 30.0}), INPUTS, STEP)
    assert found["min_pulse_pct"] == pytest.approx(44.0, abs=1e-6)
    assert found["pulse_tap"] == 4
    assert found["pulses_pct"][3] == pytest.approx(50.0, abs=1e-6)


def test_pulses_before_the_step_do_not_count():
    edges = tap_edges(shift_ps=0.0)
    rises, falls = edges[6]
    falls = falls.copy()
    falls[2] -= 100e-12
    edges[6] = (rises, falls)
    assert line.bank_step_figures(edges, INPUTS, STEP)["min_pulse_pct"] == pytest.approx(50.0, abs=1e-6)



def test_pulse_cut_by_the_next_step_does_not_count():
    edges = tap_edges(shift_ps=0.0)
    rises, falls = edges[6]
    late = np.nonzero(falls >= STEP.end)[0][0]
    falls = falls.copy()
    falls[late] -= 100e-12
    edges[6] = (rises, falls)
    assert line.bank_step_figures(edges, INPUTS, STEP)["min_pulse_pct"] == pytest.approx(50.0, abs=1e-6)

def test_lost_edge_counts_a_whole_period():
    edges = tap_edges()
    rises, falls = edges[3]
    lost = np.nonzero(rises >= STEP.start)[0][1]
    edges[3] = (np.delete(rises, lost), np.delete(falls, lost))
    found = line.bank_step_figures(edges, INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(500.0)
    assert found["worst_tap"] == 3


def test_tap_delay_beyond_a_period_pairs_with_its_own_cycle():
    # a 720 ps tap shifted 1 ps and kicked 5 ps more; an edge paired with the wrong input edge
    # would read a period off
    edges = [(INPUTS + 720e-12 + (INPUTS + 720e-12 >= STEP.start) * 1e-12, INPUTS + 970e-12)] * 9
    rises = edges[0][0].copy()
    rises[np.nonzero(rises >= STEP.start)[0][0]] += 5e-12
    edges[8] = (rises, edges[0][1])
    found = line.bank_step_figures(edges, INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(5.0, abs=1e-6)
    assert found["worst_tap"] == 8


def test_unsettled_tap_fails():
    edges = tap_edges()
    rises, falls = edges[1]
    rises = rises.copy()
    rises[np.nonzero(rises < STEP.end)[0][-1]] += 4e-12
    edges[1] = (rises, falls)
    with pytest.raises(line.MeasureError, match="settled"):
        line.bank_step_figures(edges, INPUTS, STEP)


def test_missing_tap_fails():
    with pytest.raises(line.MeasureError):
        line.bank_step_figures(tap_edges()[:8], INPUTS, STEP)


def test_no_edges_after_the_step_fail():
    edges = tap_edges()
    rises, falls = edges[0]
    edges[0] = (rises[rises < STEP.start], falls[falls < STEP.start])
    with pytest.raises(line.MeasureError):
        line.bank_step_figures(edges, INPUTS, STEP)


def test_nan_edge_fails():
    edges = tap_edges()
    rises, falls = edges[2]
    rises = rises.copy()
    rises[10] = np.nan
    edges[2] = (rises, falls)
    with pytest.raises(line.MeasureError):
        line.bank_step_figures(edges, INPUTS, STEP)


# waveforms

def square(time, rises, falls, vdd):
    """A wave that is high from each rise to the next fall, with 4 ps linear edges."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / 4e-12 + 0.5, 0, 1)
        down = np.clip((fall - time) / 4e-12 + 0.5, 0, 1)
        value = np.maximum(value, np.minimum(up, down))
    return value * vdd


def test_output_edges_of_known_waves():
    time = np.arange(0, 10e-9, 0.5e-12)
    edges = tap_edges(kicks={(6, 0): 9.0})
    outs = [square(time, rises, falls, 0.7) for rises, falls in edges]
    found = line.bank_step_figures(line.output_edges(time, outs, 0.7), INPUTS, STEP)
    assert found["displacement_ps"] == pytest.approx(9.0, abs=0.01)
    assert found["worst_tap"] == 6


def test_output_edges_fail_on_a_missing_or_garbled_wave():
    time = np.arange(0, 10e-9, 0.5e-12)
    outs = [square(time, rises, falls, 0.7) for rises, falls in tap_edges()]
    with pytest.raises(line.MeasureError):
        line.output_edges(time, outs[:8], 0.7)
    outs[4] = outs[4].copy()
    outs[4][100] = np.nan
    with pytest.raises(line.MeasureError):
        line.output_edges(time, outs, 0.7)


# plan and figures

def test_plan_places_every_change_at_its_moment():
    steps = line.bank_boundary_steps(moment=150.0, boundaries=((3, 4), (7, 8)))
    schedule, measured, periods, stop = line.bank_step_plan(steps, hold=4)
    assert [(c, f) for _, c, f in schedule] == [(3, 0), (4, 0), (3, 0), (7, 0), (8, 0), (7, 0)]
    edges = np.array([edge for edge, _ in line.clock_edges(stop, periods)])
    for change, _, _ in schedule[1:]:
        since = change + line.CODE_EDGE_PS / 2 * 1e-12 - edges[edges <= change + 10e-12][-1]
        assert since == pytest.approx(150e-12, abs=1e-15)
    assert [(s.coarse_from, s.coarse_to, s.direction) for s in measured] == \
        [(3, 4, "up"), (4, 3, "down"), (7, 8, "up"), (8, 7, "down")]
    assert measured[1].end - measured[1].start == pytest.approx(4 * PERIOD)


def test_plan_runs_slow_boundaries_at_their_period():
    steps = line.bank_boundary_steps(lost=29, lost_slow=None, boundaries=((15, 16), (31, 32)))
    assert [period for *_, period in steps] == [500.0, 500.0, 1000.0, 1000.0]
    _, measured, periods, stop = line.bank_step_plan(steps, hold=4)
    assert measured[-1].period == pytest.approx(1e-9)
    edges = np.array([edge for edge, _ in line.clock_edges(stop, periods)])
    late = edges[edges > measured[-1].start - 5e-9]
    assert np.diff(late) == pytest.approx(np.full(late.size - 1, 1e-9), abs=1e-15)


def test_worst_figures_and_a_lost_step():
    step = line.BankStep(0, 1, 0.0, 1e-9, PERIOD)
    rows = [(step, {"displacement_ps": 1.0, "min_pulse_pct": 44.0}),
            (step, {"displacement_ps": 6.0, "min_pulse_pct": 48.0})]
    assert line.bank_step_worst(rows) == {"bank_step_gated_displacement_ps": 6.0, "bank_step_gated_min_pulse_pct": 44.0}
    assert line.bank_step_worst(rows[::-1]) == {"bank_step_gated_displacement_ps": 6.0, "bank_step_gated_min_pulse_pct": 44.0}
    with pytest.raises(line.MeasureError):
        line.bank_step_worst(rows + [(step, None)])
    with pytest.raises(line.MeasureError):
        line.bank_step_worst([])



def test_slow_creep_after_the_step_stays_inside():
    # tap 7 lands 2 ps late and creeps on by 0.4 ps a period; the interval ends at its last edge
    edges = tap_edges(shift_ps=0.0)
    rises, falls = edges[7]
    after = rises >= STEP.start
    creep = np.where(after, (2.0 + 0.4 * (np.cumsum(after) - 1)) * 1e-12, 0.0)
    edges[7] = (rises + creep, falls + creep)
    assert line.bank_step_figures(edges, INPUTS, STEP)["displacement_ps"] == pytest.approx(0.0, abs=1e-6)

    last = creep[np.nonzero(rises + creep < STEP.end)[0][-1]]
    kicked = creep.copy()
    kicked[np.nonzero(after)[0][0]] = last + 1.5e-12
    edges[7] = (rises + kicked, falls + creep)
    assert line.bank_step_figures(edges, INPUTS, STEP)["displacement_ps"] == pytest.approx(1.5, abs=1e-6)
