"""The glitch bench's clk_logic figures across a coarse step, the element's drift and the tracking
step in two parts, on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sim_fakes import FakeSetup  # noqa: E402
from test_glitch import VDD, pulses  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import glitch  # noqa: E402
import outbuf  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.cacsam_logic import rtl_defaults  # noqa: E402

T = 454.545e-12


def divided(tap_rises, delay=80e-12, skip=(), extra=()):
    """clk_logic rises: every fourth tap 0 rise plus delay, less the rises at the indices in skip
    (counted in tap 0 rises), with a rise added after each tap 0 rise in extra."""
    picks = [k for k in range(0, len(tap_rises), 4) if k not in skip] + list(extra)
    return np.sort(np.asarray(tap_rises)[picks] + delay)


def clock_case(shift=-30e-12, change=5.2e-9, skip=(), extra=(), end=12e-9):
    """tap 0 at T with its rises from change on moved by shift, and clk_logic from it."""
    t = np.arange(0, end, 0.5e-12)
    rises = np.arange(0.1e-9, end - T, T)
    rises = np.where(rises >= change, rises + shift, rises)
    clock_rises = divided(rises, skip=skip, extra=extra)
    return t, pulses(t, rises, T / 2), pulses(t, clock_rises, 2 * T)


@pytest.mark.parametrize("shift", [-30e-12, -60e-12])
def test_a_step_that_moves_tap_0_early_shortens_one_cycle(shift):
    t, tap0, clock = clock_case(shift)
    cycle, tap_cycle, slips = glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 5.2e-9, T)
    assert cycle == pytest.approx(4 * T * 1e12 + shift * 1e12, abs=0.1)
    assert tap_cycle == pytest.approx(T * 1e12 + shift * 1e12, abs=0.1)
    assert slips == 0


def test_a_step_that_moves_tap_0_late_leaves_four_periods():
    t, tap0, clock = clock_case(+40e-12)
    cycle, tap_cycle, slips = glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 5.2e-9, T)
    assert cycle == pytest.approx(4 * T * 1e12, abs=0.1)
    assert tap_cycle == pytest.approx(T * 1e12, abs=0.1)
    assert slips == 0


def test_cycles_before_the_step_do_not_count():
    # tap 0 moves early at 2.0 ns, which shortens the cycle that ends at 3.7 ns
    t, tap0, clock = clock_case(-50e-12, change=2.0e-9)
    with pytest.raises(outbuf.MeasureError, match="not four periods"):
        glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 3.9e-9, T)
    cycle, _, _ = glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 8.0e-9, T)
    assert cycle == pytest.approx(4 * T * 1e12, abs=0.1)


def test_divider_slips_count_missing_and_extra_edges():
    t, tap0, clock = clock_case(skip=(16,))
    assert glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 5.2e-9, T)[2] == 4
    t, tap0, clock = clock_case(extra=(14,))
    assert glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 5.2e-9, T)[2] == 4
    # a divider that stops: tap 0 runs on past the last clk_logic edge
    t, tap0, clock = clock_case(skip=(20, 24))
    assert glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 5.2e-9, T)[2] >= 4


def test_a_clock_case_without_a_step_or_edges_fails():
    t, tap0, clock = clock_case()
    with pytest.raises(outbuf.MeasureError):
        glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, None, T)
    with pytest.raises(outbuf.MeasureError):
        glitch.logic_clock_figures(t, tap0, np.zeros_like(t), VDD, 0.5e-9, 5.2e-9, T)
    with pytest.raises(outbuf.MeasureError):
        glitch.logic_clock_figures(t, tap0, clock, VDD, 0.05e-9, 11.0e-9, T)


def test_the_row_limit_is_the_flow_period_less_its_uncertainty():
    assert glitch.clock_row_limit() == pytest.approx(1768.2, abs=0.1)


# The search and the reset at a corner

CURVE = [(c, 250.0 + 10.0 * c) for c in (0, 8, 16, 24, 32, 40, 48, 56, 63)]


def test_the_search_follows_the_sequencer():
    # 454.5 ps lies between codes 20 and 21 of the curve, 620 ps just past 37
    assert glitch.search_targets(CURVE, 454.5, 4) == [0, 4, 8, 12, 16, 20, 24, 22, 21]
    assert glitch.search_targets(CURVE, 620.0, 4) == [0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 38, 37, 38]
    assert glitch.search_targets(CURVE, 454.5, 8) == [0, 8, 16, 24, 20, 22, 21]
    # a climb of 32 is the plain binary search
    assert glitch.search_targets(CURVE, 454.5, 32) == [0, 32, 16, 24, 20, 22, 21]
    assert glitch.search_targets(CURVE, 620.0, 32) == [0, 32, 48, 40, 36, 38, 37, 38]
    # no code passes: the climb stops at 60, then 62 and 63
    assert glitch.search_targets(CURVE, 900.0, 4)[-4:] == [56, 60, 62, 63]
    assert glitch.search_targets([(0, 500.0), (8, 600.0)], 454.5, 4) == [0]
    with pytest.raises(glitch.BenchError):
        glitch.search_targets([(0, 300.0), (8, 290.0)], 454.5, 4)
    for climb in (0, 3, 64):
        with pytest.raises(glitch.BenchError):
            glitch.search_targets(CURVE, 454.5, climb)


def test_slewed_steps_and_the_largest_step_down():
    assert glitch.slewed([0, 32, 16]) == [(0, 32), (32, 16)]
    assert glitch.slewed([32, 26], 2) == [(32, 30), (30, 28), (28, 26)]
    assert glitch.slewed([4, 7], 2) == [(4, 6), (6, 7)]
    # 32 to 30 turns on 30 codes of bank, the most of any step down
    for order in ([(34, 32), (32, 30), (30, 28)], [(30, 28), (32, 30), (34, 32)]):
        assert glitch.largest_down(order) == (32, 30)
    assert glitch.largest_down([(54, 0)]) == (54, 0)
    assert glitch.largest_down([(0, 32)]) is None


def test_clock_steps_at_a_corner():
    search = glitch.ClockCase("s", glitch.SEARCH_STEP)
    reset = glitch.ClockCase("r", glitch.RESET_STEP)
    # the climb's largest step down is half a climb
    assert glitch.clock_step(search, CURVE, 4) == (24, 22, 22)
    assert glitch.clock_step(search, CURVE, 4, 2) == (24, 22, 22)
    assert glitch.clock_step(search, CURVE, 8, 2) == (24, 22, 20)
    assert glitch.clock_step(search, CURVE, 32) == (32, 16, 16)
    assert glitch.clock_step(search, CURVE, 32, 2) == (32, 30, 16)
    # a short line climbs to 48 and then comes down to 46
    short = [(c, 300.0 + 3.3 * c) for c in (0, 16, 32, 48, 63)]
    assert glitch.search_targets(short, 454.5, 4)[-4:] == [44, 48, 46, 47]
    assert glitch.clock_step(search, short, 4, 2) == (48, 46, 46)
    assert glitch.clock_step(search, short, 4) == (48, 46, 46)
    # 555.6 ps first passes at code 31, so the loop holds bands up to 30
    assert glitch.highest_band(CURVE) == 30
    assert glitch.clock_step(reset, CURVE, 4) == (30, 0, 0)
    assert glitch.clock_step(reset, CURVE, 4, 2) == (16, 14, 0)
    with pytest.raises(glitch.BenchError):
        glitch.clock_step(reset, [(0, 560.0), (8, 640.0)], 4)


def test_the_sequencer_slew_is_read_from_the_rtl(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module m #(\n    parameter int unsigned SEARCH_WAIT = 8,\n    parameter int unsigned COARSE_SLEW   = 2\n);")
    assert glitch.coarse_slew(path) == 2
    path.write_text("module m #(parameter int unsigned SEARCH_WAIT = 8);")
    assert glitch.coarse_slew(path) is None


def test_the_search_climb_is_read_from_the_rtl(tmp_path):
    assert glitch.climb_step() == rtl_defaults()["CLIMB_STEP"]
    path = tmp_path / "logic.sv"
    path.write_text("module m #(\n    parameter int unsigned CLIMB_STEP      = 8,\n    parameter int unsigned COARSE_SLEW = 2\n);")
    assert glitch.climb_step(path) == 8
    path.write_text("module m #(parameter int unsigned SEARCH_WAIT = 8);")
    with pytest.raises(glitch.BenchError):
        glitch.climb_step(path)


# The element's drift

def test_period_means_and_drift():
    t = np.arange(0, 10e-9, 1e-12)
    ripple = 0.01 * np.sin(2 * np.pi * t / 500e-12)
    ramp = 0.3 + 1e-3 * t / 1e-9
    ends, means = glitch.period_means(t, ramp + ripple, 500e-12, 1e-9, 9e-9)
    assert len(means) == 16
    assert means[0] == pytest.approx(0.30125, abs=1e-6)
    assert glitch.node_drift(t, ramp + ripple, 500e-12, 1e-9, 9e-9) == pytest.approx(7.5e-3, abs=1e-6)
    assert glitch.node_drift(t, -ramp, 500e-12, 1e-9, 9e-9) == pytest.approx(-7.5e-3, abs=1e-6)
    with pytest.raises(outbuf.MeasureError):
        glitch.node_drift(t, ramp, 500e-12, 1e-9, 1.7e-9)


def test_tap8_drift_follows_both_nodes_and_leaves_out_a_step():
    # vtrkp up 1 mV and vtrkn down 1 mV at 1000 ps/V move tap 8 by 1 ps
    assert glitch.tap8_drift(1e-3, -1e-3, 1000.0) == pytest.approx(1.0)
    assert glitch.tap8_drift(-1e-3, 1e-3, 1000.0) == pytest.approx(-1.0)
    assert glitch.tap8_drift(1e-3, 1e-3, 1000.0) == pytest.approx(0.0)
    assert glitch.tap8_drift(0.5e-3, -0.5e-3, 1000.0, 0.5e-3) == pytest.approx(0.0)
    share = glitch.step_share(0.7e-3, 1e-9, 1e-9 + glitch.DAC_TAU_PS * 1e-12)
    assert share == pytest.approx(0.7e-3 * (1 - np.exp(-1)))
    assert glitch.step_share(-0.7e-3, 1e-9, 1e-9 + glitch.DAC_TAU_PS * 1e-12) == pytest.approx(-share)
    assert glitch.step_share(0.7e-3, None, 5e-9) == 0.0
    assert glitch.step_share(0.7e-3, 6e-9, 5e-9) == 0.0


def test_drift_limits():
    assert glitch.drift_limit_ps(glitch.TRACK_STEP, 500.0) == 0.3
    assert glitch.drift_limit_ps(glitch.STOP, 500.0) == pytest.approx(20.0)


# The tracking step in two parts

LEVELS = [0.33, 0.335, 0.34, 0.345, 0.35]


def quadratic(level):
    return 500.0 + 1000.0 * (level - 0.34) + 20000.0 * (level - 0.34) ** 2


def test_the_delay_and_slope_between_swept_levels():
    delays = [quadratic(v) for v in LEVELS]
    assert glitch.delay_at(LEVELS, delays, 0.3412) == pytest.approx(quadratic(0.3412), abs=1e-6)
    assert glitch.slope_at(LEVELS, delays, 0.345) == pytest.approx(1200.0, rel=1e-4)
    with pytest.raises(outbuf.MeasureError):
        glitch.delay_at(LEVELS, delays, 0.40)
    with pytest.raises(outbuf.MeasureError):
        glitch.delay_at(LEVELS[:2], delays[:2], 0.332)
    with pytest.raises(outbuf.MeasureError):
        glitch.delay_at(LEVELS, [None, None, None, 500.0, 505.0], 0.34)


def test_sweep_levels_around_each_code():
    # codes a step apart share their levels
    levels = glitch.sweep_levels([511, 512], 0.7)
    assert levels == [pytest.approx(code * 0.7 / 1024, abs=1e-6) for code in (503, 511, 519)]
    assert len(glitch.sweep_levels([400, 511], 0.7)) == 6
    assert glitch.sweep_levels([0], 0.7) == [0.0, pytest.approx(8 * 0.7 / 1024, abs=1e-6),
                                             pytest.approx(16 * 0.7 / 1024, abs=1e-6)]


def dac_step(tau=20e-9, size=0.7e-3, glitch_size=0.0, drift=0.0, period=500e-12):
    """Effective vtrkp of a step at 0 (first order, tau) from 0.34 V, with a glitch of glitch_size
    for 200 ps at the step, and a common drift (V/s) that the held run shows too."""
    time = np.arange(-5e-9, 20e-9, 1e-12)
    common = 0.34 + drift * (time + 5e-9)
    step = np.where(time >= 0, size * (1 - np.exp(-np.clip(time, 0, None) / tau)), 0.0)
    spike = np.where((time >= 0) & (time < 200e-12), glitch_size, 0.0)
    return time, common + step + spike, time[::3], common[::3]


@pytest.mark.parametrize("size", [0.7e-3, -0.7e-3])
def test_step_moves_follow_the_level_and_its_sign(size):
    time, level, held_time, held = dac_step(size=size, drift=0.1e3)
    delays = [quadratic(v) for v in LEVELS]
    moves = glitch.step_moves(time, level, held_time, held, 500e-12, 0.34, LEVELS, delays)
    assert len(moves) == 39
    reached = size * (1 - np.exp(-19.25e-9 / 20e-9))
    assert moves[-1] == pytest.approx(quadratic(0.34 + reached) - quadratic(0.34), rel=0.01)
    assert np.sign(moves[-1]) == np.sign(size)
    assert glitch.largest_move(moves, 1000.0 * size) == pytest.approx(1000.0 * size, rel=1e-3)


def test_a_feed_through_glitch_is_the_largest_move():
    time, level, held_time, held = dac_step(glitch_size=-10e-3)
    delays = [quadratic(v) for v in LEVELS]
    moves = glitch.step_moves(time, level, held_time, held, 500e-12, 0.34, LEVELS, delays)
    # 10 mV for 200 ps is 4 mV over the first period, so about -3.7 ps on the curve
    expected = quadratic(0.34 - 4e-3) - quadratic(0.34)
    for first in (moves, moves[::-1]):
        assert glitch.largest_move(first, 0.7) == pytest.approx(expected, abs=0.05)


def test_a_dac_run_too_short_fails():
    time, level, held_time, held = dac_step()
    keep = time < 0.8e-9
    with pytest.raises(outbuf.MeasureError):
        glitch.step_moves(time[keep], level[keep], held_time, held, 500e-12, 0.34, LEVELS, [quadratic(v) for v in LEVELS])


def test_tracking_steps_are_the_carry_and_the_lock_point_each_way():
    assert glitch.tracking_steps((511, 512), 400) == [(511, 512), (512, 511), (400, 401), (401, 400)]
    assert glitch.tracking_steps((511, 512), 511) == [(511, 512), (512, 511)]


def test_dac_runs_hold_each_first_code_once():
    steps = glitch.tracking_steps((511, 512), 512)
    assert glitch.dac_pairs(steps) == [(511, 511), (512, 512), (513, 513), (511, 512), (512, 511), (512, 513),
                                       (513, 512)]
    assert glitch.dac_pairs([(511, 512)]) == [(511, 511), (511, 512)]


def test_dac_results_pair_each_step_with_its_held_run():
    steps = [(511, 512), (512, 511)]
    waves = {pair: (f"time {pair}", f"level {pair}", 1.5) for pair in glitch.dac_pairs(steps)}
    runs, held = glitch.dac_results(steps, waves)
    assert runs == {(511, 512): ("time (511, 512)", "level (511, 512)"),
                    (512, 511): ("time (512, 511)", "level (512, 511)")}
    assert held == {511: ("time (511, 511)", "level (511, 511)"), 512: ("time (512, 512)", "level (512, 512)")}
    del waves[(512, 512)]
    with pytest.raises(glitch.BenchError, match="512, 512"):
        glitch.dac_results(steps, waves)


def test_a_dac_run_is_one_run_with_no_hold_of_its_own(tmp_path, monkeypatch):
    import track_dac

    calls = []

    def step_waveforms(setup, start, end, duration_ns, **options):
        calls.append((setup.folder.name, start, end, duration_ns, options))
        return np.array([-1e-9, 0.0, 1e-9]), np.array([0.3, 0.3, 0.302]), np.array([0.4, 0.4, 0.399])

    monkeypatch.setattr(glitch.cacsam_sim, "setup", lambda folder, corner: FakeSetup(Path(folder)))
    monkeypatch.setattr(track_dac, "step_waveforms", step_waveforms)
    time, level, _ = glitch.dac_wave("ss_0v665_105c", tmp_path, 511, 512, 0.7)
    glitch.dac_wave("ss_0v665_105c", tmp_path, 511, 511, 0.7)
    # the effective level of vtrkp with vtrkn at vdd less vtrkp
    assert level == pytest.approx([0.3, 0.3, 0.3015])
    assert [call[:4] for call in calls] == [("glitch_dac_511_512", 511, 512, glitch.DAC_STEP_DURATION_NS),
                                            ("glitch_dac_hold_511", 511, 511, glitch.DAC_STEP_DURATION_NS)]
    for call in calls:
        assert call[4]["reference"] is False
        assert (call[4]["preroll_ns"], call[4]["max_step_ps"]) == (glitch.DAC_PREROLL_NS, glitch.DAC_STEP_PS)


def test_the_dac_time_constant_is_the_model_s():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import cacsam_model

    slowest = max(cacsam_model.dac_time_constants(corner)[0] for corner in
                  ("tt_0v70_25c", "ss_0v665_105c", "ff_0v735_m40c"))
    assert glitch.DAC_TAU_PS == slowest == 52060.0


def test_dac_levels_from_the_log():
    text = "noise\nglitch_dac_level 511 0.34900 0.35030\nglitch_dac_level 512 0.34965 0.34965\n"
    assert glitch.parse_dac_levels(text, [511, 512]) == {511: (0.349, 0.3503), 512: (0.34965, 0.34965)}
    with pytest.raises(glitch.BenchError, match="513"):
        glitch.parse_dac_levels(text, [511, 513])
    deck = glitch.dac_levels_deck([511], 0.7)
    assert "alter vb9 dc = 0" in deck and "alter vb8 dc = 0.7" in deck and "echo glitch_dac_level 511" in deck


def test_tracking_figures_from_both_parts():
    time, level, held_time, held = dac_step(size=0.7e-3)
    delays = [quadratic(v) for v in LEVELS]
    static = {511: (0.34, 0.36), 512: (0.3407, 0.3593)}
    found = glitch.tracking_figures({(511, 512): (time, level)}, {511: (held_time, held)}, static, (LEVELS, delays),
                                    0.7)
    largest, settled, count = found[(511, 512)]
    assert settled == pytest.approx(quadratic(0.3407) - quadratic(0.34), abs=1e-6)
    assert largest == pytest.approx(settled)
    assert count == 39


# The boot's codes

def test_boot_codes_take_the_code_nearest_t_at_the_boot_fine_code():
    # the band at coarse 18: 480 ps at fine 0 to 520 ps at fine 127, 11 ps a coarse code
    rows = [(18, f, 480.0 + 40.0 * f / 127) for f in (0, 64, 110, 127)] + [(19, 0, 491.0), (20, 0, 502.0)]
    coarse, step = glitch.boot_codes(rows, 18, 500.0)
    assert step == pytest.approx(11.0)
    assert coarse == 17
    assert glitch.boot_codes(rows, 18, 540.0)[0] == 20
    with pytest.raises(glitch.BenchError):
        glitch.boot_codes(rows[:2], 18, 500.0)


def test_coarse_zero_is_long_only_where_its_fine_curve_passes_t():
    rows = [(0, f, 496.0 + 24.0 * f / 110) for f in (0, 64, 110, 127)] + [(1, 0, 515.0), (1, 110, 540.0)]
    assert glitch.long_at_coarse_zero(rows, 500.0)
    assert not glitch.long_at_coarse_zero(rows, 521.0)
    assert glitch.long_at_coarse_zero(rows, 497.0, fine=16)
    assert not glitch.long_at_coarse_zero([(1, f, 540.0) for f in (0, 64, 110)], 500.0)


def ramp(code):
    # 300 ps at code 0, 400 ps at code 500, 0.4 ps a code there
    return 300.0 + 0.0004 * code * code


def test_dac_crossing_from_the_nearest_codes_in_any_order():
    codes = [512, 384, 456, 472, 464, 640]
    code, slope = glitch.dac_crossing(codes, [ramp(c) for c in codes], 400.0)
    assert code == pytest.approx(500.0, abs=1e-6)
    assert slope == pytest.approx(0.4, rel=1e-6)
    code, _ = glitch.dac_crossing(codes[::-1], [ramp(c) for c in codes[::-1]], 400.0)
    assert code == pytest.approx(500.0, abs=1e-6)


def test_dac_crossing_drops_lost_edges_and_fails_off_the_codes():
    codes = [384, 456, 472, 512, 640]
    delays = [ramp(c) for c in codes[:-1]] + [None]
    assert glitch.dac_crossing(codes, delays, 400.0)[0] == pytest.approx(500.0, abs=1e-6)
    with pytest.raises(glitch.BenchError):
        glitch.dac_crossing(codes, delays, 450.0)
    with pytest.raises(glitch.BenchError):
        glitch.dac_crossing(codes[:2], delays[:2], 360.0)
    with pytest.raises(glitch.BenchError):
        glitch.dac_crossing(codes[:4], [-d for d in delays[:4]], -400.0)


def test_dac_correction_moves_toward_t_by_the_slope():
    # tap 8 late by 24.3 ps at 0.65 ps a code: 37 codes down
    assert glitch.dac_correction(-24.3, 0.65) == -37
    assert glitch.dac_correction(24.3, 0.65) == 37
    assert glitch.dac_correction(24.3, -0.65) == -37
    assert glitch.dac_correction(1.9, 0.65) == 0
    assert glitch.dac_correction(-2.1, 5.0) == -1
    assert glitch.dac_correction(-10.0, 0.0) == 0


def fake_line(delay):
    """A line_run that gives delay(coarse, fine, vtrkp) for each segment, and records the runs."""
    runs = []

    def run(setup, name, segments, start_cycles=None):
        runs.append((name, segments))
        return [(*segment[:4], delay(*segment[:3])) for segment in segments]
    return run, runs


def ss_line(coarse, fine, vtrkp):
    # coarse 0 at DAC 511 runs 480 ps at fine 0 and 502 ps at fine 110, 19 ps a coarse code,
    # 1 ps a mV of vtrkp, and loses its edges past 0.55 V
    if vtrkp > 0.55:
        return None
    return 480.0 + 19.0 * coarse + 0.2 * fine + 1000.0 * (vtrkp - 0.3319)


def test_tracked_lock_sits_where_coarse_0_crosses_t_at_the_eighth_edge(monkeypatch):
    run, runs = fake_line(ss_line)
    monkeypatch.setattr(glitch, "line_run", run)
    code, slope = glitch.tracked_lock(None, 0.665, 500.0, 896)
    expected = (0.3319 + (500.0 - 480.0 - 0.2 * 16) / 1000.0) * 1024 / 0.665
    assert code == round(expected)
    assert slope == pytest.approx(1000.0 * 0.665 / 1024, rel=1e-3)
    assert all(fine == 16 and coarse == 0 for _, segments in runs for coarse, fine, *_ in segments)
    with pytest.raises(glitch.BenchError):
        glitch.tracked_lock(None, 0.665, 100.0, 896)


def test_lock_point_at_ss_tracks_and_keeps_the_carry_boot(monkeypatch):
    run, runs = fake_line(ss_line)
    monkeypatch.setattr(glitch, "line_run", run)
    lock = glitch.lock_point(None, 0.665, 500.0, 511, top=896)
    assert (lock.coarse, lock.fine, lock.tracked) == (0, 16, True)
    assert abs(ss_line(0, 16, glitch.dac_level(lock.dac, 0.665)) - 500.0) < 0.5
    assert (lock.carry.coarse, lock.carry.fine, lock.carry.dac) == (0, glitch.BOOT_FINE, 511)


def test_lock_point_in_a_band_boots_once_at_the_boot_dac(monkeypatch):
    run, runs = fake_line(lambda coarse, fine, vtrkp: ss_line(coarse, fine, vtrkp) - 20.0 if coarse < 40 else None)
    monkeypatch.setattr(glitch, "line_run", run)
    lock = glitch.lock_point(None, 0.665, 500.0, 511, top=896)
    assert (lock.fine, lock.dac, lock.tracked, lock.carry) == (glitch.BOOT_FINE, 511, False, None)
    # 482 ps at coarse 0 and 501 ps at coarse 1, both at fine 110
    assert lock.coarse == 1


def test_only_the_dac_step_event_starts_from_the_carry_boot():
    carry = glitch.LockPoint(0, glitch.BOOT_FINE, 511, [], 0.0, "carry")
    step, stop = glitch.EVENTS[0], glitch.EVENTS[3]
    assert (step.name, stop.name) == ("dac_step", "stop_high")
    assert glitch.boot_source(step, carry) == "boot_carry"
    assert glitch.boot_source(stop, carry) == "boot"
    assert glitch.boot_source(step, None) == "boot"
