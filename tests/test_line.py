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


# sweeps with lost codes

def test_lost_code_fails_the_sweep():
    rows = [(0, 0, 300.0), (1, 0, None), (2, 0, 340.0)]
    with pytest.raises(line.MeasureError):
        line.passed(rows, "coarse")
    assert line.passed(rows[:1], "coarse") == rows[:1]


def test_coarse_steps_stay_inside_each_sweep():
    # codes 2 and 3 lost at 2 GHz and taken again at 1 GHz from code 1, where the line is 5 ps faster
    fast = [(0, 0, 300.0), (1, 0, 320.0), (2, 0, None), (3, 0, None)]
    slow = [(1, 0, 315.0), (2, 0, 345.0), (3, 0, 362.0), (3, 127, 400.0)]
    assert sorted(line.coarse_steps((fast, slow))) == pytest.approx([17.0, 20.0, 30.0])


def test_coarse_steps_keep_their_sign():
    rows = [(0, 0, 300.0), (1, 0, 290.0), (2, 0, 315.0)]
    assert sorted(line.coarse_steps((rows,))) == pytest.approx([-10.0, 25.0])


def test_coarse_steps_need_a_pair():
    with pytest.raises(line.MeasureError):
        line.coarse_steps(([(0, 0, 300.0), (2, 0, 340.0)],))


# figures from a code table

def code_table(step_below, step_above, band=10):
    """Coarse curve of 20 ps steps except around the band, and a linear fine curve of 0.5 ps a code."""
    delays = {}
    for coarse in range(64):
        delay = 300.0 + 20.0 * coarse
        if coarse >= band:
            delay += step_below - 20.0
        if coarse > band:
            delay += step_above - 20.0
        delays[coarse] = delay
    rows = [(coarse, 0, delay) for coarse, delay in delays.items()]
    rows += [(band, fine, delays[band] + 0.5 * fine) for fine in line.FINE_CODES if fine]
    rows += [(coarse, 127, delays[coarse] + 63.5) for coarse in (0, band - 1, band + 1, 63)]
    return rows, (rows[:64],)


@pytest.mark.parametrize("below, above", [(18.0, 22.0), (22.0, 18.0)])
def test_fine_range_counts_the_larger_neighbouring_step(below, above):
    rows, sweeps = code_table(below, above)
    result = line.figures(rows, 10, sweeps)
    assert result["band_coarse_step_ps"] == pytest.approx(22.0)
    assert result["fine_range_ps"] == pytest.approx(63.5)
    assert result["fine_range_coarse_steps"] == pytest.approx(63.5 / 22.0)
    assert result["coarse_step_max_ps"] == pytest.approx(22.0)
    assert result["delay_max_ps"] == pytest.approx(300.0 + 20.0 * 63 + 63.5)


def test_fine_step_skips_pairs_entered_by_a_jump():
    rows, sweeps = code_table(20.0, 20.0)
    # code 125 is entered from 120 and reads low while vddl settles
    rows = [(c, f, d - (2.0 if (c, f) == (10, 125) else 0.0)) for c, f, d in rows]
    result = line.figures(rows, 10, sweeps)
    assert result["fine_step_max_ps"] == pytest.approx(0.5)


def test_band_step_comes_from_the_coarse_sweep():
    rows, sweeps = code_table(20.0, 20.0)
    # the fine sweep measures the band again, 3 ps off the coarse sweep
    rows = [(c, f, d + (3.0 if (c, f) == (10, 0) else 0.0)) for c, f, d in rows]
    rows = sorted({(c, f): d for c, f, d in rows}.items())
    result = line.figures([(c, f, d) for (c, f), d in rows], 10, sweeps)
    assert result["band_coarse_step_ps"] == pytest.approx(20.0)


def test_fine_step_in_the_used_range_ignores_the_top_codes():
    rows, sweeps = code_table(20.0, 20.0)
    # a 3 ps step at the top of the fine range, beyond two coarse steps of fine delay
    rows = [(c, f, d + (3.0 if (c, f) == (10, 127) else 0.0)) for c, f, d in rows]
    result = line.figures(rows, 10, sweeps)
    assert result["fine_step_max_ps"] == pytest.approx(3.5)
    assert result["fine_step_used_max_ps"] == pytest.approx(0.5)


# swing check

def test_full_swing_passes_rail_to_rail_taps():
    time, waves = tap_waves([60e-12] * 8)
    vddl = np.full(time.shape, 0.6)
    line.full_swing(time, 0.6 * np.column_stack(waves), vddl, 1e-9, 2.5e-9)


@pytest.mark.parametrize("scale, offset", [(0.2, 0.0), (0.6, 0.45), (0.6, -0.45)])
def test_full_swing_fails_a_weak_or_one_sided_tap(scale, offset):
    time, waves = tap_waves([60e-12] * 8)
    waves = 0.6 * np.column_stack(waves)
    waves[:, 5] = scale * waves[:, 5] / 0.6 + offset
    with pytest.raises(line.MeasureError):
        line.full_swing(time, waves, np.full(time.shape, 0.6), 1e-9, 2.5e-9)


# input period schedule

def test_clock_edges_follow_the_period_schedule():
    edges = line.clock_edges(3.1e-9, [(0.0, 500.0), (1.5e-9, 400.0)])
    times = [time for time, _ in edges]
    assert times[:4] == pytest.approx([100e-12, 600e-12, 1100e-12, 1600e-12])
    # the edge at 1.6 ns is the first one after the change, and the next comes 400 ps later
    assert times[4] == pytest.approx(2000e-12)
    assert [period for _, period in edges][-1] == pytest.approx(400e-12)


def test_clock_schedule_must_start_at_zero():
    with pytest.raises(ValueError):
        line.clock_edges(1e-9, [(0.2e-9, 500.0)])
    with pytest.raises(ValueError):
        line.clock_edges(1e-9, -500.0)


def test_step_windows_take_the_last_period_and_a_half_of_each_code():
    steps = [(3, 0, 500.0, 3), (3, 64, 400.0, 2)]
    starts, windows, periods, stop = line.step_windows(steps, start_cycles=2)
    assert starts == pytest.approx([1.0e-9, 2.5e-9])
    assert windows[0] == pytest.approx((1.75e-9, 2.5e-9))
    assert windows[1] == pytest.approx((2.7e-9, 3.3e-9))
    assert periods == [(0.0, 500.0), (2.5e-9, 400.0)]
    assert stop == pytest.approx(3.3e-9)


def test_step_windows_need_two_periods_a_code():
    with pytest.raises(line.MeasureError):
        line.step_windows([(3, 0, 500.0, 1)])
    with pytest.raises(line.MeasureError):
        line.step_windows([])


def test_supply_source_steps_down_then_up():
    text = line.supply_source("Vline", "vline", [(1e-9, -0.02), (2e-9, 0.02)], 3e-9)
    assert "1.00000e-09 {vdd+0.0000}" in text and "1.05000e-09 {vdd-0.0200}" in text
    assert "2.05000e-09 {vdd+0.0200}" in text and text.endswith("3.00000e-09 {vdd+0.0200})")
    assert line.supply_source("Vline", "vline", (), 3e-9) == "Vline vline 0 {vdd}"


# bands

def test_first_past_interpolates_a_sparse_curve():
    probe = [(code, 200.0 + 10.0 * code) for code in (0, 10, 20, 30)]
    # 455 ps lies between codes 25 (450) and 26 (460)
    assert line.first_past(probe, 455.0) == 26
    assert line.first_past(probe[::-1], 455.0) == 26
    assert line.first_past(probe, 450.0) == 26
    assert line.first_past(probe, 150.0) == 0


def test_first_past_skips_lost_codes_and_fails_out_of_reach():
    probe = [(0, 200.0), (10, 300.0), (20, None)]
    assert line.first_past(probe, 250.0) == 6
    with pytest.raises(line.MeasureError):
        line.first_past(probe, 350.0)
    with pytest.raises(line.MeasureError):
        line.first_past([(0, 300.0), (10, 250.0)], 260.0)


def test_band_steps_check_both_sides_then_sweep_the_band():
    band, steps = line.band_steps(26, 455.0, (0, 64, 127))
    assert band == 24
    assert [(c, f) for c, f, _, _ in steps] == [(25, 0), (26, 0), (24, 0), (24, 64), (24, 127)]
    assert all(period == 455.0 for _, _, period, _ in steps)
    assert [cycles for *_, cycles in steps] == [3, 2, 2, 3, 3]
    band, steps = line.band_steps(1, 455.0, (0, 127))
    assert band == 0 and [(c, f) for c, f, _, _ in steps] == [(1, 0), (0, 0), (0, 127)]


@pytest.mark.parametrize("below, at, missed", [(450.0, 460.0, False), (457.0, 467.0, True), (444.0, 452.0, True),
                                               (456.2, 466.5, False), (444.0, 453.6, False)])
def test_missed_first_past(below, at, missed):
    rows = [(25, 0, 455.0, below), (26, 0, 455.0, at), (24, 64, 455.0, 452.0)]
    assert line.missed_first_past(rows, 26, 455.0) == missed


def test_lock_fine_interpolates_and_fails_outside_the_band():
    curve = [(0, 480.0), (64, 520.0), (127, 560.0)]
    assert line.lock_fine(curve, 500.0) == 32
    assert line.lock_fine(curve[::-1], 530.0) == 80
    with pytest.raises(line.MeasureError):
        line.lock_fine(curve, 470.0)


def test_sensitivity_keeps_its_sign():
    assert line.sensitivity(510.0, 490.0, 20.0) == pytest.approx(-0.5)
    assert line.sensitivity(490.0, 510.0, 20.0) == pytest.approx(0.5)
    with pytest.raises(line.MeasureError):
        line.sensitivity(None, 510.0, 20.0)


@pytest.mark.parametrize("below, above", [(18.0, 22.0), (22.0, 18.0)])
def test_bench_figures_of_a_known_line(below, above):
    rows, sweeps = code_table(below, above)
    curve = [(fine, 300.0 + 20.0 * 9 + below + 0.5 * fine) for fine in (0, 32, 64, 96, 127)]
    result = line.bench_figures(sweeps, 10, curve, 1500.0)
    assert result["delay_min_ps"] == pytest.approx(300.0)
    assert result["delay_max_ps"] == pytest.approx(1500.0)
    assert result["band_coarse_step_ps"] == pytest.approx(22.0)
    assert result["coarse_step_max_ps"] == pytest.approx(22.0)
    assert result["coarse_step_min_ps"] == pytest.approx(18.0)
    assert result["fine_range_coarse_steps"] == pytest.approx(63.5 / 22.0)


def test_bench_figures_need_both_ends_of_the_fine_curve():
    rows, sweeps = code_table(20.0, 20.0)
    with pytest.raises(line.MeasureError):
        line.bench_figures(sweeps, 10, [(0, 480.0), (64, 500.0)], 1500.0)


def test_coarse_curve_takes_each_code_from_the_first_sweep_that_passes_it():
    fast = [(0, 0, 300.0), (1, 0, 320.0), (2, 0, None), (3, 0, None)]
    slow = [(1, 0, 315.0), (2, 0, 345.0), (3, 0, 362.0), (3, 127, 400.0)]
    assert line.coarse_curve([fast, slow]) == [(0, 300.0), (1, 320.0), (2, 345.0), (3, 362.0)]
    assert line.coarse_curve([slow, fast])[1] == (1, 315.0)
    assert line.first_lost(fast) == 2
    assert line.first_lost(slow) is None


# fine step over the tracked range

def fine_delay(fine, boundary_steps=None):
    """0.5 ps a code from 480 ps, with steps of their own at the segment boundaries given by code."""
    delay = 480.0 + 0.5 * fine
    for boundary, step in (boundary_steps or {}).items():
        if fine >= boundary:
            delay += step - 0.5
    return delay


def test_tracked_top_interpolates_two_coarse_steps():
    curve = [(fine, fine_delay(fine)) for fine in (0, 32, 64, 96, 127)]
    assert line.tracked_top(curve, 20.0) == 80
    assert line.tracked_top(curve, 40.0) == 127
    with pytest.raises(line.MeasureError):
        line.tracked_top([(32, 490.0), (64, 500.0)], 20.0)
    with pytest.raises(line.MeasureError):
        line.tracked_top([(0, 500.0), (64, 490.0)], 20.0)


def test_tracked_step_codes_hold_each_boundary_and_the_top():
    assert line.tracked_step_codes(40) == [14, 15, 16, 30, 31, 32, 38, 39, 40]
    assert line.tracked_step_codes(32) == [14, 15, 16, 30, 31, 32]
    with pytest.raises(line.MeasureError):
        line.tracked_step_codes(1)


@pytest.mark.parametrize("boundary_steps, expected", [
    ({16: 1.3, 32: 0.8}, 1.3),
    ({16: 0.8, 32: 1.3}, 1.3),
    ({16: 0.2, 32: 0.3}, 0.5),
    ({16: -1.7, 32: 0.5}, 1.7),
])
def test_tracked_fine_step_finds_the_largest_step_in_either_order(boundary_steps, expected):
    rows = [(fine, fine_delay(fine, boundary_steps)) for fine in line.tracked_step_codes(40)]
    assert line.tracked_fine_step(rows, 600.0) == pytest.approx(expected)


def test_tracked_fine_step_skips_jumps_and_codes_beyond_reach():
    rows = [(14, 487.0), (15, 487.5), (16, 488.0), (30, 495.0), (31, 495.5), (32, 498.0)]
    # 16 to 30 is a jump, and 31 to 32 ends above the reach
    assert line.tracked_fine_step(rows, 496.0) == pytest.approx(0.5)
    assert line.tracked_fine_step(rows, 500.0) == pytest.approx(2.5)


@pytest.mark.parametrize("rows", [
    [(14, 487.0), (15, None), (16, 488.0)],
    [(14, 487.0), (15, float("nan")), (16, 488.0)],
    [(14, 487.0), (16, 488.0)],
    [],
])
def test_tracked_fine_step_fails_on_a_lost_or_missing_code(rows):
    with pytest.raises(line.MeasureError):
        line.tracked_fine_step(rows, 600.0)


def fake_sweeps(monkeypatch, lost_at):
    """line.sweep replaced by a line of 20 ps a code from 300 ps that loses every code from
    lost_at[period] up at that input period (and (63, 127) with them)."""
    calls = []

    def sweep(setup, name, codes, cycles, period_ps=line.PERIOD_PS):
        calls.append((name, period_ps, codes[0], codes[-1]))
        first = lost_at.get(period_ps, 99)
        rows = [(c, f, None if c >= first else 300.0 + 20.0 * c + 0.5 * f + (period_ps == 2000.0))
                for c, f in codes]
        return rows, None
    monkeypatch.setattr(line, "sweep", sweep)
    return calls


def test_codes_lost_at_1ghz_are_taken_again_at_0g5ghz(monkeypatch):
    calls = fake_sweeps(monkeypatch, {line.PERIOD_PS: 30, line.SLOW_PERIOD_PS: 63})
    sweeps, lost, lost_slow, period = line.coarse_sweeps(None)
    assert lost == 30 and lost_slow == 63 and period == line.SLOWEST_PERIOD_PS
    assert calls[-1] == ("line_slowest", line.SLOWEST_PERIOD_PS, (62, 0), (63, 127))
    curve = dict(line.coarse_curve(sweeps))
    assert sorted(curve) == list(range(64))
    assert curve[62] == 300.0 + 20.0 * 62 and curve[63] == 300.0 + 20.0 * 63 + 1.0
    # every step is taken inside one sweep, so the period change adds no step of its own
    assert line.coarse_steps(sweeps) == pytest.approx(20.0)
    assert sweeps[-1][-1][:2] == (63, 127)


def test_a_line_that_keeps_every_code_at_1ghz_needs_no_slowest_sweep(monkeypatch):
    calls = fake_sweeps(monkeypatch, {line.PERIOD_PS: 30})
    sweeps, lost, lost_slow, period = line.coarse_sweeps(None)
    assert lost == 30 and lost_slow is None and period == line.SLOW_PERIOD_PS
    assert [name for name, *_ in calls] == ["line_coarse", "line_slow"]


def test_a_code_lost_even_at_0g5ghz_fails(monkeypatch):
    fake_sweeps(monkeypatch, {line.PERIOD_PS: 30, line.SLOW_PERIOD_PS: 60, line.SLOWEST_PERIOD_PS: 63})
    with pytest.raises(line.MeasureError, match="line_slowest"):
        line.coarse_sweeps(None)


# a run that stalls

def stalling_runs(monkeypatch, errors):
    """Stand-in for the deck runs: each call takes the next of errors (None runs through) and
    keeps the stimuli it was given."""
    calls = []

    def run_plain(setup, name, stimuli="", run_name=None):
        calls.append(stimuli)
        error = errors[len(calls) - 1]
        if error:
            raise line.sim.SimError(error)
        return "cacsam_run_complete"
    monkeypatch.setattr(line.sim, "run_plain", run_plain)
    return calls


def test_a_stalled_run_goes_again_at_a_smaller_step(monkeypatch):
    calls = stalling_runs(monkeypatch, ["ngspice run r failed: doAnalyses: TRAN:  Timestep too small; time = 2.7e-09", None])
    line.run_stalled_again(None, "r", ".param dac=0")
    assert calls == [".param dac=0", ".param dac=0\n.param max_step=4.9p"]



def test_a_run_that_stalls_again_takes_the_next_step(monkeypatch):
    stalled = "ngspice run r failed: Timestep too small"
    calls = stalling_runs(monkeypatch, [stalled, stalled, None])
    line.run_stalled_again(None, "r", "")
    assert calls == ["", "\n.param max_step=4.9p", "\n.param max_step=4p"]


def test_a_run_that_stalls_at_every_step_fails(monkeypatch):
    stalled = "ngspice run r failed: Timestep too small"
    calls = stalling_runs(monkeypatch, [stalled] * 4)
    with pytest.raises(line.sim.SimError):
        line.run_stalled_again(None, "r", "")
    assert len(calls) == 3


def test_another_failure_is_not_run_again(monkeypatch):
    calls = stalling_runs(monkeypatch, ["ngspice run r failed: Undefined parameter [dac]", None])
    with pytest.raises(line.sim.SimError):
        line.run_stalled_again(None, "r", "")
    assert len(calls) == 1


def test_the_deck_takes_its_largest_step_from_a_parameter():
    deck = (Path(line.__file__).parent / "line.sp").read_text()
    assert ".param max_step=5p" in deck and ".tran 1p {stop} 0 {max_step} uic" in deck


# Tap reading at tap 0's rising edge

def square(time, period, delay, vdd=0.7):
    """A 50% clock of the period, delayed, at the vdd rails."""
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def reading_waves(delays_ps, period_ps=500.0, stand=None):
    time = np.arange(0.0, 4000e-12, 0.5e-12)
    outs = [square(time, period_ps * 1e-12, (delay + 100.0) * 1e-12) for delay in delays_ps]
    for k, level in (stand or {}).items():
        outs[k] = np.full_like(time, level)
    return time, outs


def test_tap_reading_reads_a_line_longer_than_the_period():
    # D = 1.25 T: taps 4 to 6 are in the high half that the previous input edge started, taps 7
    # and 8 have not risen yet, so a 1 is followed by a 0 toward tap 8
    time, outs = reading_waves([k * 625.0 / 8 for k in range(9)])
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12, offset_ps=1.0) == "00011100"


def test_tap_reading_reads_a_short_line():
    # D = 0.75 T: taps 1 to 5 are low until the ref edge reaches them, taps 6 to 8 still high
    # from the previous edge, so no 1 is followed by a 0
    time, outs = reading_waves([k * 375.0 / 8 for k in range(9)])
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12, offset_ps=1.0) == "00000111"


def test_tap_reading_reads_taps_that_stand_at_vdd():
    time, outs = reading_waves([k * 375.0 / 8 for k in range(9)], stand={k: 0.7 for k in range(4, 9)})
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12, offset_ps=1.0) == "00011111"


def test_tap_reading_is_none_when_tap_0_stands():
    time, outs = reading_waves([k * 375.0 / 8 for k in range(9)], stand={0: 0.7})
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12) is None


def test_tap_reading_takes_the_last_rising_edge_of_the_window():
    # tap 1 falls 50 ps after the edge at 3100 ps, so a reading 60 ps late sees it low
    time, outs = reading_waves([0.0, -200.0] + [0.0] * 7)
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12, offset_ps=60.0)[0] == "0"
    assert line.tap_reading(time, outs, 0.7, 1000e-12, 3500e-12, offset_ps=-60.0)[0] == "1"


def test_tap_reading_fails_on_missing_or_garbled_waves():
    time, outs = reading_waves([0.0] * 9)
    with pytest.raises(line.MeasureError):
        line.tap_reading(time, outs[:8], 0.7, 0.0, 3500e-12)
    garbled = [wave.copy() for wave in outs]
    garbled[0][10] = np.nan
    with pytest.raises(line.MeasureError):
        line.tap_reading(time, garbled, 0.7, 0.0, 3500e-12)
    with pytest.raises(line.MeasureError):
        line.tap_reading(time, outs, 0.7, 0.0, 3999e-12, offset_ps=500.0)


def test_drift_sensitivity_from_its_two_runs():
    found = line.drift_sensitivity(([500.0, 510.0, 490.0], 1.5), 504.0, -20.0, 5, 81)
    assert found == {"delay_ps": 500.0, "ps_per_mv": pytest.approx(-0.5), "ps_per_c": pytest.approx(-0.2),
                     "power_mw": 1.5}
    # the supply's low and high delays the other way round, and the temperature moved up
    found = line.drift_sensitivity(([500.0, 490.0, 510.0], 1.5), 504.0, 20.0, 5, 81)
    assert (found["ps_per_mv"], found["ps_per_c"]) == (pytest.approx(0.5), pytest.approx(0.2))


@pytest.mark.parametrize("supply, warm", [([None, 510.0, 490.0], 504.0), ([500.0, 510.0, 490.0], None),
                                          ([500.0, None, 490.0], 504.0)])
def test_drift_sensitivity_without_an_edge_fails(supply, warm):
    with pytest.raises(line.MeasureError):
        line.drift_sensitivity((supply, 1.5), warm, -20.0, 5, 81)


def test_the_temperature_moves_into_the_range():
    assert line.temperature_move("ss_0v665_105c") == -line.DRIFT_TEMP_C
    assert line.temperature_move("ff_0v735_m40c") == line.DRIFT_TEMP_C


def test_probe_firsts_leave_out_a_lost_code():
    probe = [(0, 0, 500.0, 375.0), (8, 0, 500.0, 535.0), (16, 0, 500.0, None), (24, 0, 556.0, 855.0)]
    assert line.probe_firsts(probe, (500.0, 600.0)) == {500.0: 7, 600.0: 12}
