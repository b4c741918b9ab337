"""Known-answer tests of the closed-loop bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_measure as lm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 500e-12
VDD = 0.7


def clock(delay, cycles=12, edge=15e-12, step=0.5e-12):
    """A 2 GHz clock with linear 15 ps edges whose first rising edge starts at delay."""
    t = np.arange(0.0, cycles * PERIOD, step)
    phase = np.mod(t - delay, PERIOD)
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return t, VDD * v


@pytest.mark.parametrize("skew", [7e-12, -7e-12, 0.8e-12, -40e-12])
def test_phase_error_sign_and_size(skew):
    t, ref = clock(100e-12)
    _, fb = clock(100e-12 - skew)
    ref_edges = lm.crossings(t, ref, VDD / 2)
    fb_edges = lm.crossings(t, fb, VDD / 2)
    times, errors = lm.phase_errors(fb_edges, ref_edges, PERIOD)
    assert times.size >= 9
    assert np.allclose(errors, skew, atol=0.02e-12)


def test_crossings_tell_rise_from_fall():
    t, ref = clock(100e-12)
    rise = lm.crossings(t, ref, VDD / 2, "rise")
    fall = lm.crossings(t, ref, VDD / 2, "fall")
    assert rise[0] == pytest.approx(107.5e-12, abs=0.01e-12)
    assert fall[0] == pytest.approx(357.5e-12, abs=0.01e-12)
    assert np.allclose(np.diff(rise), PERIOD)


def test_missing_ref_edge_fails():
    t, ref = clock(100e-12)
    _, fb = clock(95e-12)
    ref_edges = np.delete(lm.crossings(t, ref, VDD / 2), 4)
    with pytest.raises(lm.MeasureError):
        lm.phase_errors(lm.crossings(t, fb, VDD / 2), ref_edges, PERIOD)


def test_band_catches_the_worst_in_either_order():
    times = np.arange(10.0)
    errors = np.full(10, 0.5e-12)
    assert lm.within_band(times, errors, 0, 9, 1e-12) == 1
    for index in (0, 9):
        bad = errors.copy()
        bad[index] = -1.6e-12
        assert lm.within_band(times, bad, 0, 9, 1e-12) == 0


def test_mean_power_over_whole_cycles():
    t = np.linspace(0, 4e-9, 8001)
    power = 1e-3 + 0.6e-3 * np.sin(2 * np.pi * t / PERIOD)
    ref_edges = np.arange(0.2e-9, 4e-9, PERIOD)
    start, stop, cycles = lm.whole_cycles(ref_edges, 0.3e-9, 3.9e-9)
    assert cycles == 6
    assert lm.mean_power(t, power, start, stop) == pytest.approx(1e-3, rel=1e-4)
    assert lm.mean_power(t, t, 1e-9, 3e-9) == pytest.approx(2e-9, rel=1e-6)


def test_mean_power_window_outside_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        lm.mean_power(t, np.ones(11), 0.5e-9, 2e-9)


def test_decision_count():
    ref = np.arange(1, 11) * PERIOD
    # grants a little before or after their ref edge, two at the fourth edge and none at the sixth
    early = [0.495e-9, 1.01e-9, 2.0e-9, 2.03e-9, 3.49e-9]
    late = [2.52e-9, 4.02e-9, 4.51e-9, 5.0e-9]
    early_count, late_count = lm.decisions_per_cycle(ref, early, late)
    assert list(early_count) == [1, 1, 0, 2, 0, 0, 1, 0, 0, 0]
    assert list(late_count) == [0, 0, 0, 0, 1, 0, 0, 1, 1, 1]
    assert lm.count_decisions(early_count, late_count) == (7, 10)


def test_flags_sampled_before_the_clock():
    t = np.array([0, 1.0, 1.01, 3.0, 3.01, 5.0]) * 1e-9
    early = np.array([0, 0, VDD, VDD, 0, 0])
    late = VDD - early
    e, l = lm.flags_per_logic_cycle(t, early, late, [1.0e-9, 2.0e-9, 3.02e-9], VDD / 2, 5e-12)
    assert list(e) == [0, 1, 0]
    assert list(l) == [1, 0, 1]


def test_thermometer_code():
    m = [[1, 1, 0, 0, 0, 0, 0], [0] * 7, [1] * 7]
    u = [[1] * 5 + [0] * 10, [0] * 15, [1] * 15]
    assert list(lm.thermometer_code(m, u)) == [37, 0, 127]
    with pytest.raises(lm.MeasureError):
        lm.thermometer_code([[0, 1, 0, 0, 0, 0, 0]], [[0] * 15])
    with pytest.raises(lm.MeasureError):
        lm.thermometer_code([[1] * 6], [[0] * 15])


@pytest.mark.parametrize("step", [1, -1])
def test_first_change_and_latency(step):
    times = np.arange(10) * 2e-9
    codes = np.array([40, 40, 40, 40, 40, 40 + step, 40 + 2 * step, 40, 40, 40])
    change, sign = lm.first_change(times, codes, 1e-9)
    assert change == pytest.approx(10e-9)
    assert sign == step
    assert lm.latency_cycles(1e-9, change, 2e-9) == pytest.approx(4.5)
    assert lm.first_change(times, np.full(10, 40), 0) == (None, 0)
    with pytest.raises(lm.MeasureError):
        lm.latency_cycles(11e-9, change, 2e-9)


def test_wrdata_read():
    columns = lm.read_wrdata(CASES / "loop_wrdata_good.txt", "time", "v(ref)", "v(fb)")
    assert list(columns["v(ref)"]) == [0.0, 0.35, 0.7]
    assert lm.crossings(columns["time"], columns["v(fb)"], VDD / 2, "fall")[0] == pytest.approx(1e-12)


@pytest.mark.parametrize("name", ["loop_wrdata_garbled.txt", "no_such_file.txt"])
def test_wrdata_garbled_or_missing_fails(name):
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(CASES / name, "time")


def test_wrdata_missing_column_fails():
    with pytest.raises(lm.MeasureError):
        lm.read_wrdata(CASES / "loop_wrdata_good.txt", "time", "v(ph8)")


def test_garbled_waveform_fails():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0, 1, 2], [0, 1], 0.5)


@pytest.mark.parametrize("error, step, expected", [(4e-12, 1, 1), (-4e-12, -1, 1), (4e-12, -1, 0), (-4e-12, 1, 0)])
def test_correction_sign(error, step, expected):
    times = np.arange(20) * PERIOD
    errors = np.full(20, error)
    assert lm.correction_sign_ok(times, errors, 2e-9, 6e-9, step) == expected
    assert lm.correction_sign_ok(times, errors, 2e-9, None, 0) == 0
    assert lm.correction_sign_ok(times, errors, 7e-9, 6e-9, step) == 0


def test_first_taken_decision_skips_the_dropped_flag():
    clock = 0.045e-9 + np.arange(8) * 2e-9
    ref = np.arange(32) * PERIOD
    decisions = ref + 65e-12
    early = np.zeros(8, dtype=int)
    late = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    # start-up flags before 1 ns are ignored, the flag at edge 2 is dropped and edge 3 takes the
    # decisions caught between edges 1 and 2, the first of which follows the ref edge at 2.0 ns
    assert lm.first_taken_decision(clock, early, late, decisions, ref, 1e-9) == pytest.approx(2.0e-9)
    with pytest.raises(lm.MeasureError):
        lm.first_taken_decision(clock, early, np.zeros(8, dtype=int), decisions, ref, 1e-9)


def test_held_lock():
    cycles, per = 20, 4
    times = np.arange(cycles * per) * PERIOD
    errors = 0.3e-12 + 0.4e-12 * np.tile([1, -1], cycles * per // 2)
    flags = np.ones(cycles, dtype=bool)
    assert lm.held_lock(times, errors, flags, 16, per, 0.5e-12) == 1
    assert lm.held_lock(times, errors, flags, 16, per, 0.3e-12) == 0
    dropped = flags.copy()
    dropped[-1] = False
    assert lm.held_lock(times, errors, dropped, 16, per, 0.5e-12) == 0
    early = errors.copy()
    early[-16 * per] = 5e-12
    assert lm.held_lock(times, early, flags, 16, per, 0.5e-12) == 0
    with pytest.raises(lm.MeasureError):
        lm.held_lock(times[:-1], errors[:-1], flags, 16, per, 0.5e-12)


@pytest.mark.parametrize("skew", [1.5e-12, -1.5e-12])
def test_output_skew(skew):
    times = np.arange(10) * PERIOD
    taps = np.linspace(-2e-12, 2e-12, 10)
    assert lm.output_skew(times, taps, times + 20e-12, taps + skew, 0, 5e-9) == pytest.approx(skew)


def test_lock_point_and_presets():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    import loop
    from model.cacsam_model import LineTable

    # coarse 3 is swept in fine steps of 0.25 ps from 480 ps, coarse 4 has only its end points
    rows = [(3, fine, 480.0 + 0.25 * fine) for fine in range(0, 128, 8)] + [(3, 127, 511.75)]
    rows += [(4, 0, 490.0), (4, 127, 520.0)]
    table = LineTable(rows)
    assert loop.lock_point(table, 0.5) == (3, 82)
    assert loop.lock_point(table, -0.5) == (3, 78)
    assert loop.first_fine_past(table, 3, 502.5) == 90
    with pytest.raises(loop.BenchError):
        loop.first_fine_past(table, 3, 515.0)
    assert loop.fine_for_delay(table, 3, 470.0) == 0
    assert loop.fine_for_delay(table, 3, 490.0) == 40
    assert loop.largest_fine_step(table, 3) == pytest.approx(0.25)
    with pytest.raises(loop.BenchError):
        loop.lock_point(table, 40.0)
    # with two swept coarse codes the one nearer mid-range wins, whatever the row order
    other = [(5, fine, 470.0 + 0.25 * fine) for fine in range(0, 128, 8)] + [(5, 127, 501.75)]
    assert loop.lock_point(LineTable(rows + other), 0.5) == (3, 82)
    assert loop.lock_point(LineTable(other + rows), 0.5) == (3, 82)
    assert loop.model_latency(1.79) == 3
    assert loop.model_latency(2.4) == 4


# step of the input period

def stepped_edges(count=40, step_at=12, period=PERIOD, step=30e-12, delay=500e-12, first=100e-12):
    """Ref edges whose period steps at ref edge step_at, and the fb edges of a line of fixed delay."""
    periods = np.where(np.arange(count) < step_at, period, period + step)
    ref = first + np.concatenate([[0.0], np.cumsum(periods[:-1])])
    return ref, ref[:-1] + delay


@pytest.mark.parametrize("step", [30e-12, -30e-12])
def test_errors_by_ref_follow_the_step(step):
    ref, fb = stepped_edges(step=step)
    fb_times, errors = lm.phase_errors(fb, ref, PERIOD)
    by_ref = lm.errors_by_ref(ref, fb_times, errors, PERIOD)
    # the edge entering at ref 12 is the first to meet the longer or shorter period at ref 13
    assert by_ref[12] == pytest.approx(0.0, abs=1e-15)
    assert by_ref[13] == pytest.approx(step, abs=1e-15)
    assert set(range(1, 39)) <= set(by_ref)


def test_errors_by_ref_fail_on_a_wrong_pairing():
    ref, fb = stepped_edges()
    with pytest.raises(lm.MeasureError):
        lm.errors_by_ref(ref, fb, np.full(fb.size, 123e-12), PERIOD)


def test_comparison_windows_group_ref_edges_by_clock():
    ref = 100e-12 + PERIOD * np.arange(12)
    grants = ref + 20e-12
    # clock edges 75 ps after every fourth ref edge: the decision at that ref edge comes first
    clock_edges = ref[::4] + 75e-12
    assert list(lm.comparison_windows(ref, grants, clock_edges)) == [0] * 1 + [1] * 4 + [2] * 4 + [3] * 3
    # with decisions later than the clock edge the ref edge joins the next window
    late = lm.comparison_windows(ref, ref + 90e-12, clock_edges)
    assert list(late) == [1] * 4 + [2] * 4 + [3] * 4
    # an arbiter that grants on the leading fb edge decides a little before its ref edge
    early = lm.comparison_windows(ref, ref - 5e-12, clock_edges)
    assert list(early) == [0] * 1 + [1] * 4 + [2] * 4 + [3] * 3
    # a missing decision takes the median offset of the others
    assert list(lm.comparison_windows(ref, np.delete(ref, 4) + 20e-12, clock_edges))[4] == 1


def test_comparison_windows_need_decisions():
    ref = 100e-12 + PERIOD * np.arange(12)
    with pytest.raises(lm.MeasureError):
        lm.comparison_windows(ref, [], ref[::4])
    with pytest.raises(lm.MeasureError):
        lm.comparison_windows(ref, ref[:3] + 0.6 * PERIOD, ref[::4])


@pytest.mark.parametrize("order", [1, -1])
def test_trajectory_gap_takes_the_worst_index(order):
    transistor = {k: 30.0 - 0.2 * k for k in range(10)}
    model = {k: 30.0 - 0.2 * k for k in range(10)}
    model[4] += 2.4 * order
    model[7] -= 1.2 * order
    assert lm.trajectory_gap(transistor, model, range(10), 30.0) == pytest.approx(8.0)
    assert lm.trajectory_gap(transistor, model, range(10), -30.0) == pytest.approx(8.0)


def test_trajectory_gap_fails_on_a_missing_edge():
    transistor = {k: 1.0 for k in range(10)}
    model = {k: 1.0 for k in range(9)}
    with pytest.raises(lm.MeasureError):
        lm.trajectory_gap(transistor, model, range(10), 30.0)


@pytest.mark.parametrize("step", [30.0, -30.0])
def test_share_removed_keeps_the_sign_of_the_step(step):
    errors = step * (1 - 0.25 * np.arange(16) / 15)
    assert lm.share_removed(errors, step) == pytest.approx(np.mean(0.25 * np.arange(12, 16) / 15) - np.mean(0.25 * np.arange(4) / 15))
    # errors that grow away from zero give a negative share
    assert lm.share_removed(errors[::-1], step) < 0
    with pytest.raises(lm.MeasureError):
        lm.share_removed(errors[:5], step)


def test_toggling_outputs_counts_each_wave():
    t, v = clock(100e-12)
    waves = [v, v, np.zeros_like(v), v[::-1] * 0 + VDD]
    assert lm.toggling_outputs(t, waves, VDD / 2, 1e-9, 8) == 2


def test_number_edges_after_a_messy_start():
    stimulus = 100e-12 + PERIOD * np.arange(20)
    edges = np.concatenate([[150e-12, 180e-12, 700e-12], stimulus[3:-1] + 60e-12])
    kept, first = lm.number_edges(edges, stimulus, 2e-9, stimulus[-1])
    assert first == 3
    assert kept == pytest.approx(stimulus[3:-1] + 60e-12)


@pytest.mark.parametrize("drop", [10, 15, 18])
def test_number_edges_fails_on_a_missing_edge(drop):
    stimulus = 100e-12 + PERIOD * np.arange(20)
    edges = np.delete(stimulus[:-1] + 60e-12, drop)
    with pytest.raises(lm.MeasureError, match=f"edge {drop} is followed by 0 edges"):
        lm.number_edges(edges, stimulus, 2e-9, stimulus[-1])


@pytest.mark.parametrize("double", [10, 18])
def test_number_edges_fails_on_a_doubled_edge(double):
    stimulus = 100e-12 + PERIOD * np.arange(20)
    edges = np.sort(np.append(stimulus[:-1] + 60e-12, stimulus[double] + 300e-12))
    with pytest.raises(lm.MeasureError, match=f"edge {double} is followed by 2 edges"):
        lm.number_edges(edges, stimulus, 2e-9, stimulus[-1])


def test_number_edges_with_a_long_latency():
    # tap 0 behind the entry stages in lock: 210 ps after its input edge, past a quarter period
    stimulus = 100e-12 + PERIOD * np.arange(20)
    followers = stimulus + 210e-12
    end = stimulus[-1] + PERIOD / 4
    kept, first = lm.number_edges(followers[followers < end], stimulus, 2e-9, end)
    assert first == 3
    assert kept == pytest.approx(followers[3:-1])

    # a record that stops a quarter period after the last but one edge can't judge it
    end = stimulus[-2] + PERIOD / 4
    with pytest.raises(lm.MeasureError, match="before the last stimulus edge"):
        lm.number_edges(followers[followers < end], stimulus, 2e-9, end)

    # a missing or doubled edge in the last interval still fails when the record is long enough
    end = stimulus[-1]
    with pytest.raises(lm.MeasureError, match="edge 18 is followed by 0 edges"):
        lm.number_edges(followers[:-2], stimulus, 2e-9, end)
    with pytest.raises(lm.MeasureError, match="edge 18 is followed by 2 edges"):
        lm.number_edges(np.append(followers[:-1], followers[-2] + 100e-12), stimulus, 2e-9, end)


def test_model_step_answers_the_step_with_the_right_sign():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    import loop
    from model.cacsam_model import LineTable

    # 0.5 ps a code at coarse 10, 500 ps at fine 60; the preset is 2 ps long
    table = LineTable([(10, fine, 470.0 + 0.5 * fine) for fine in range(0, 128, 4)] + [(10, 127, 533.5)])
    count, step_at = 120, 40
    periods = np.where(np.arange(count) <= step_at, 500.0, 530.0)
    windows = np.arange(count) // 4
    errors, codes = loop.model_step(table, 0.0, 10, 64, 3, periods, windows, 1)
    assert errors[step_at] == pytest.approx(-2.0, abs=0.6)
    assert errors[step_at + 1] == pytest.approx(errors[step_at] + 30.0)
    # late decisions move the code down first, the step then moves it up and the error shrinks
    assert min(codes.values()) < 64
    assert codes[max(codes)] > codes[step_at // 4]
    assert errors[count - 1] < errors[step_at + 1]


def test_model_step_moves_the_delay_with_the_period():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    import loop
    from model.cacsam_model import LineTable

    table = LineTable([(10, fine, 470.0 + 0.5 * fine) for fine in range(0, 128, 4)] + [(10, 127, 533.5)])
    periods = np.where(np.arange(60) <= 20, 500.0, 530.0)
    errors, _ = loop.model_step(table, 0.0, 10, 64, 3, periods, np.arange(60) // 4, 1, slope=-0.1)
    # the line is 3 ps faster at 530 ps, so the error jumps by 33 ps
    assert errors[21] - errors[20] == pytest.approx(33.0)
