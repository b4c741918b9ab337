"""Known-answer tests of the detector bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector as det  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def pulse_train(rises, width=40e-12, edge=10e-12, stop=6e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - width) / edge + 0.5, 0, 1))
    return t, VDD * v


def test_crossings_find_rising_and_falling_edges():
    t, v = pulse_train([1e-9, 2e-9])
    assert det.crossings(t, v, VDD / 2) == pytest.approx([1e-9, 2e-9], abs=0.2e-12)
    assert det.crossings(t, v, VDD / 2, rising=False) == pytest.approx([1.04e-9, 2.04e-9], abs=0.2e-12)


def test_crossings_reject_garbled_waveform():
    with pytest.raises(det.MeasureError):
        det.crossings([0.0, 1.0], [0.0, float("nan")], 0.35)
    with pytest.raises(det.MeasureError):
        det.crossings([], [], 0.35)


def test_decision_sequence_with_known_errors():
    # eight reference cycles 500 ps apart, fb 20 ps late in the first four and 20 ps early after
    ref = 1e-9 + 500e-12 * np.arange(8)
    phase_ps = np.array([20, 20, 20, 20, -20, -20, -20, -20], dtype=float)
    fb = ref + phase_ps * 1e-12
    first = np.minimum(ref, fb)
    late = list(first[:4] + 60e-12)
    early = list(first[4:] + 60e-12)
    # cycle 1 loses its grant, cycle 2 gets a second one, cycle 5 has the wrong sign
    late.remove(late[1])
    late.append(first[2] + 200e-12)
    early.remove(early[1])
    late.append(first[5] + 60e-12)
    late_count, early_count = det.decision_of(first, sorted(late), sorted(early))
    assert list(late_count) == [1, 0, 2, 1, 0, 1, 0, 0]
    assert list(early_count) == [0, 0, 0, 0, 1, 0, 1, 1]
    assert list(det.arbiter_errors(phase_ps, late_count, early_count)) == [1, 2, 5]


def test_clean_decisions_pass_and_sign_matters():
    phase = np.array([0.1, -0.1, 250.0, -250.0])
    late = np.array([1, 0, 1, 0])
    early = np.array([0, 1, 0, 1])
    assert len(det.arbiter_errors(phase, late, early)) == 0
    assert len(det.arbiter_errors(-phase, late, early)) == 4


def test_decision_lists_must_line_up():
    with pytest.raises(det.MeasureError):
        det.arbiter_errors([1.0, 2.0], [1], [0])
    with pytest.raises(det.MeasureError):
        det.arbiter_errors([0.0], [1], [0])


def test_retimed_flags_catch_a_lost_and_a_doubled_flag():
    samples = np.array([0.0, 2.0, 4.0, 6.0, 8.0])
    late = [0.5, 1.0, 2.5, 7.0]
    early = [3.0, 6.5]
    right_late = [True, True, False, True]
    right_early = [False, True, False, True]
    assert len(det.retimed_errors(samples, late, early, right_late, right_early)) == 0
    # window 2 dropped its late flag, window 3 shows an early flag that nothing set
    wrong_late = [True, False, False, True]
    wrong_early = [False, True, True, True]
    assert list(det.retimed_errors(samples, late, early, wrong_late, wrong_early)) == [1, 2]
    with pytest.raises(det.MeasureError):
        det.retimed_errors(samples, late, early, right_late[:3], right_early)


def test_retimer_margin_is_the_nearest_grant_on_either_side():
    # grants 60 ps from one sample and 75 ps from the other, after them and then before
    samples = [1000e-12, 3000e-12]
    after = [1060e-12, 2925e-12]
    assert det.retimer_margin(after, samples) == pytest.approx(60.0, abs=1e-6)
    before = [940e-12, 3075e-12]
    assert det.retimer_margin(before, samples) == pytest.approx(60.0, abs=1e-6)
    assert det.retimer_margin(sorted(after + [2850e-12]), samples[::-1]) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("grants, samples", [([], [1e-9]), ([1e-9], []), ([float("nan")], [1e-9])])
def test_retimer_margin_fails_without_clean_times(grants, samples):
    with pytest.raises(det.MeasureError):
        det.retimer_margin(grants, samples)


@pytest.mark.parametrize("threshold", [0.37, -0.42, 3.3, -4.1])
def test_offset_bisection_on_a_synthetic_threshold(threshold):
    calls = []

    def decide(phase):
        calls.append(phase)
        return 1 if phase > threshold else -1

    found, width = det.bisect_offset(decide, -5.0, 5.0, 0.05)
    assert width <= 0.05
    assert found == pytest.approx(threshold, abs=0.05)
    assert len(calls) < 20


def test_offset_bisection_fails_without_a_sign_change():
    with pytest.raises(det.MeasureError):
        det.bisect_offset(lambda phase: 1, -5.0, 5.0)
    with pytest.raises(det.MeasureError):
        det.bisect_offset(lambda phase: -1 if phase < 1 else 0, -5.0, 5.0)


def test_wrdata_table_reads_and_garbled_one_fails():
    table = det.read_table(CASES / "detector_wrdata_good.txt", ["ref", "fb"])
    assert table["time"][-1] == pytest.approx(3e-12)
    assert table["fb"][2] == pytest.approx(0.35)
    with pytest.raises(det.MeasureError):
        det.read_table(CASES / "detector_wrdata_garbled.txt", ["ref", "fb"])
    with pytest.raises(det.MeasureError):
        det.read_table(CASES / "detector_wrdata_good.txt", ["ref", "fb", "late_g"])
    with pytest.raises(FileNotFoundError):
        det.read_table(CASES / "no_such_file.txt", ["ref"])


def test_sweep_covers_both_signs_to_half_a_period():
    phases = det.sweep_phases()
    assert np.min(np.abs(phases)) == pytest.approx(0.1)
    assert np.max(phases) == pytest.approx(det.PERIOD_PS / 2)
    assert np.min(phases) == pytest.approx(-det.PERIOD_PS / 2)
    # no step moves the fb edge by more than 100 ps, so fb never squeezes a pulse
    assert np.max(np.abs(np.diff(phases))) <= 100.0 + 1e-9


def test_rail_points_stay_increasing_and_end_at_stop():
    rises = [300.0, 760.0, 1200.0, 1700.0]
    points = det.rail_points(rises, 1800.0)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] == 1800.0
    # each rise sits mid-edge, and the rail is high half a period later
    assert (rises[1] - det.RAIL_EDGE_PS / 2, False) in points
    assert (rises[1] + det.RAIL_EDGE_PS / 2, True) in points
    assert (rises[1] + det.PERIOD_PS / 2 - det.RAIL_EDGE_PS / 2, True) in points


# one-run offset

@pytest.mark.parametrize("order", [1, -1])
def test_flip_point_between_the_last_early_and_the_first_late(order):
    phases = np.array(det.GRID_PS)[::order]
    answers = np.where(phases > 0.3, 1, -1)
    middle, bracket = det.flip_point(phases, answers)
    assert middle == pytest.approx(0.31)
    assert bracket == pytest.approx(0.38)


def test_flip_point_of_an_overlap_is_the_overlap():
    phases = [-2.0, 2.0, -0.6, 0.6, -0.2, 0.2, -0.06, 0.06]
    answers = [-1, 1, -1, 1, -1, 1, 1, -1]
    assert det.flip_point(phases, answers) == pytest.approx((0.0, 0.12))


@pytest.mark.parametrize("answers", [[-1, -1, -1, -1], [1, 1, 1, 1], [-1, 0, 1, 1], [-1, 1, 1]])
def test_flip_point_fails_without_a_clean_bracket(answers):
    with pytest.raises(det.MeasureError):
        det.flip_point([-2.0, -0.2, 0.2, 2.0], answers)


def test_sweep_phases_reach_half_of_any_period():
    phases = det.sweep_phases(455.0)
    assert phases.max() == pytest.approx(227.5) and phases.min() == pytest.approx(-227.5)
