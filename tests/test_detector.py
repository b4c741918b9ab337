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



# short runs on a synthetic deck

def probe_deck(grants, startup_grant_ps=None):
    """A stand-in for run_deck. grants(pair, ref_ps, fb_ps) gives each pair's grants as (name, ps),
    each 100 ps wide, and startup_grant_ps an early grant from power-up as (rise, fall)."""
    seen = {}

    def run(setup, name, ref_rises, fb_rises, clock_delay_ps, stop_ps, release_ps, step_ps=1.0, period_ps=500.0):
        seen["ref"], seen["fb"] = list(ref_rises), list(fb_rises)
        stop = stop_ps * 1e-12
        t, ref = pulse_train([r * 1e-12 for r in ref_rises], width=250e-12, stop=stop)
        table = {"time": t, "ref": ref, "late_g": np.zeros_like(t), "early_g": np.zeros_like(t)}
        table["fb"] = pulse_train([f * 1e-12 for f in fb_rises], width=250e-12, stop=stop)[1]
        for pair, (r, f) in enumerate(zip(ref_rises, fb_rises)):
            for kind, at in grants(pair, r, f):
                table[kind] = np.maximum(table[kind], pulse_train([at * 1e-12], width=100e-12, stop=stop)[1])
        if startup_grant_ps:
            rise, fall = startup_grant_ps
            table["early_g"] = np.maximum(table["early_g"], pulse_train([rise * 1e-12], (fall - rise) * 1e-12, stop=stop)[1])
        for other in ("clk_logic", "cks", "late", "early", "idet"):
            table[other] = np.zeros_like(t)
        return table, 1.0

    return run, seen


def winner(pair, ref_ps, fb_ps, offset_ps=0.0):
    return [("late_g" if fb_ps - ref_ps > offset_ps else "early_g", max(ref_ps, fb_ps) + 40.0)]


@pytest.mark.parametrize("phase, answer", [(20.0, 1), (-20.0, -1), (0.3, 1), (-0.3, -1)])
def test_short_run_gives_the_sign_of_the_phase(monkeypatch, phase, answer):
    run, seen = probe_deck(winner)
    monkeypatch.setattr(det, "run_deck", run)
    found, pin, _ = det.decide_run(None, phase, 101.0, "probe")
    assert found == answer
    assert pin == pytest.approx(phase, abs=0.1)
    assert min(seen["ref"] + seen["fb"]) == pytest.approx(det.PROBE_START_PS - max(0.0, -phase))


@pytest.mark.parametrize("fault", ["missing", "doubled", "both"])
def test_short_run_with_a_bad_judged_pair_has_no_decision(monkeypatch, fault):
    def grants(pair, ref_ps, fb_ps):
        found = winner(pair, ref_ps, fb_ps)
        if pair == 1 and fault == "missing":
            return []
        if pair == 2 and fault == "doubled":
            return found + [(found[0][0], found[0][1] + 200.0)]
        if pair == 1 and fault == "both":
            return found + [("early_g", found[0][1] + 200.0)]
        return found

    run, _ = probe_deck(grants)
    monkeypatch.setattr(det, "run_deck", run)
    assert det.decide_run(None, 20.0, 101.0, "probe")[0] == 0


def test_short_run_does_not_judge_the_first_pair(monkeypatch):
    run, _ = probe_deck(lambda pair, r, f: [] if pair == 0 else winner(pair, r, f))
    monkeypatch.setattr(det, "run_deck", run)
    assert det.decide_run(None, -20.0, 101.0, "probe")[0] == -1


def test_short_run_fails_while_the_start_up_grant_is_high(monkeypatch):
    # a grant from power-up that falls just after the first edge, as at ss with edges from 300 ps
    run, _ = probe_deck(winner, startup_grant_ps=(175.0, det.PROBE_START_PS + 30.0))
    monkeypatch.setattr(det, "run_deck", run)
    with pytest.raises(det.MeasureError, match="start-up"):
        det.decide_run(None, 20.0, 101.0, "probe")
    run, _ = probe_deck(winner, startup_grant_ps=(175.0, 315.0))
    monkeypatch.setattr(det, "run_deck", run)
    assert det.decide_run(None, 20.0, 101.0, "probe")[0] == 1


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_offset_grid_on_a_synthetic_deck(monkeypatch, offset):
    run, seen = probe_deck(lambda pair, r, f: winner(pair, r, f, offset))
    monkeypatch.setattr(det, "run_deck", run)
    found, bracket, _ = det.offset_grid(None, clock_delay_ps=101.0)
    assert found == pytest.approx(np.sign(offset) * 0.31, abs=0.01)
    assert bracket == pytest.approx(0.38, abs=0.01)
    assert min(seen["ref"] + seen["fb"]) >= det.PROBE_START_PS + det.GRID_LEAD_PS
    run, _ = probe_deck(lambda pair, r, f: winner(pair, r, f, offset), startup_grant_ps=(175.0, det.PROBE_START_PS))
    monkeypatch.setattr(det, "run_deck", run)
    with pytest.raises(det.MeasureError, match="start-up"):
        det.offset_grid(None, clock_delay_ps=101.0)


def test_short_run_with_a_lost_edge_fails(monkeypatch):
    run, _ = probe_deck(winner)

    def lossy(setup, name, ref_rises, fb_rises, *args, **kwargs):
        return run(setup, name, ref_rises[:-1], fb_rises, *args, **kwargs)

    monkeypatch.setattr(det, "run_deck", lossy)
    with pytest.raises(det.MeasureError, match="edges"):
        det.decide_run(None, 20.0, 101.0, "probe")
