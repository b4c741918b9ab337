"""Lint, reset test, the settling loop around cacsam_logic, and the sequencer's cases on its mirror."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tb.loop_settle import settle  # noqa: E402
from tb.reset import run_reset  # noqa: E402
from model import cacsam_logic as logic  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "line_codes_nominal.csv"
BUILD = ROOT / "build" / "logic" / "tests"


def test_lint_is_clean():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "cacsam_logic",
                           *map(str, run_reset.SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr and "%Error" not in done.stderr


def test_reset_leaves_no_unknown_output():
    figures = run_reset.run(BUILD / "reset")
    assert figures == {"unknown_outputs": 0, "reset_errors": 0, "exit_code": 0}


def test_reset_test_counts_an_unknown_read_back(tmp_path):
    # a copy of the RTL whose read mux drives x on an unmapped address
    sources = []
    for source in run_reset.SOURCES:
        text = source.read_text()
        if source.name == "cacsam_regs.sv":
            assert "        prdata = '0;" in text
            text = text.replace("        prdata = '0;", "        prdata = 'x;")
        sources.append(tmp_path / source.name)
        sources[-1].write_text(text)
    figures = run_reset.run(tmp_path / "run", sources)
    assert figures["unknown_outputs"] > 0 and figures["exit_code"] != 0


def test_reset_log_without_figures_fails():
    with pytest.raises(run_reset.ResetTestError):
        run_reset.parse("unknown_outputs = 0\n")


@pytest.fixture(scope="module")
def nominal_run():
    # 2.0 GHz, preset 29 ps short of lock, so the loop must add delay
    return settle(NOMINAL, 0.0, 500.0, 20, 2, 600, seed=1, folder=BUILD / "nominal", checks=True)


def test_loop_locks_and_holds(nominal_run):
    assert nominal_run["locked"]
    assert nominal_run["lock_time_ns"] < 1000.0
    assert nominal_run["trajectory"]["locked"][-1] == 1


def test_first_correction_adds_delay(nominal_run):
    fine = np.asarray(nominal_run["trajectory"]["fine"])
    moved = fine[fine != fine[0]]
    assert nominal_run["trajectory"]["phase_error_ps"][0] < -25.0
    assert moved.size and moved[0] > fine[0]


def test_rtl_matches_the_model(nominal_run):
    assert nominal_run["model_agreement"] == 1
    reference = nominal_run["model"]
    assert nominal_run["phase_error_ps"] == pytest.approx(abs(reference["phase_error_ps"]))
    assert nominal_run["dither_codes_pp"] == reference["dither_codes_pp"]
    assert nominal_run["phase_error_ps"] < 1.0
    assert nominal_run["dither_codes_pp"] <= 2


def test_settle_fails_on_a_bad_table():
    with pytest.raises(ValueError):
        settle(ROOT / "tests" / "cases" / "line_codes_garbled.csv", 0.0, 500.0, 20, 2, 10, folder=BUILD / "garbled")


def test_loop_with_jitter_matches_the_model():
    run = settle(NOMINAL, 0.3, 500.0, 20, 127, 400, seed=7, jitter_ps=0.4, folder=BUILD / "jitter")
    assert run["model_agreement"] == 1
    assert run["locked"] == run["model"]["locked"]


# Sequencer, lock detector and modes on the bit-exact mirror of the clk_logic domain

class Line:
    """A straight line of delay per code, read by an ideal sampler at a given duty cycle."""

    def __init__(self, period=500.0, duty=0.5, base=300.0, coarse_step=5.0, fine_step=0.3):
        self.period, self.duty = period, duty
        self.base, self.coarse_step, self.fine_step = base, coarse_step, fine_step

    def delay(self, coarse, fine):
        return self.base + self.coarse_step * coarse + self.fine_step * fine

    def snap(self, delay):
        return sum(int((-k * delay / 8) % self.period < self.duty * self.period) << (k - 1) for k in range(1, 9))

    def first_band(self):
        return next(band for band in range(64) if self.delay(band, 0) > self.period)


def run(mirror, line, cycles, each=None):
    """Closes the mirror around the line, with the codes of the previous cycle on the line."""
    trace = []
    for cycle in range(cycles):
        if each:
            each(cycle, mirror, line)
        delay = line.delay(mirror.coarse, mirror.fine)
        mirror.clock(delay < line.period, delay >= line.period, line.snap(delay))
        trace.append((mirror.state, mirror.coarse, mirror.fine, mirror.oe, mirror.locked, mirror.events,
                      int(mirror.too_fast_status) | int(mirror.too_slow_status) << 1))
    return trace


def events_in(trace):
    return {name for k, name in enumerate(logic.EVENT_NAMES) if any(row[5] >> k & 1 for row in trace)}


# Straight lines from the line bench's shortest delays at tt, ss and ff. The coarse step is
# the 20.8 ps measured at ss, 2.7 times smaller at ff and in between at tt, and the fine
# range is about 2 bands at ss and 5 at ff.
LINES = {"typical": (210.0, 12.0, 0.3), "slow": (301.0, 20.8, 0.35), "fast": (151.0, 7.7, 0.29)}


@pytest.mark.parametrize("line_name", sorted(LINES))
@pytest.mark.parametrize("period", [455.0, 556.0])
@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_search_steps_back_two_bands_and_locks(period, duty, line_name):
    line = Line(period, duty, *LINES[line_name])
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 1500)
    states = [row[0] for row in trace]
    start = states.index(logic.TRACK)
    assert trace[start][1:3] == (line.first_band() - 2, 64)
    assert start <= 4 + 7 * 8 + 1
    lock = next(n for n, row in enumerate(trace) if row[4])
    assert lock * 2.0 < 3000.0
    assert all(row[3] == 0xFF for row in trace[lock + 1:])
    assert abs(line.delay(mirror.coarse, mirror.fine) - period) < 1.0


def test_input_too_fast_keeps_the_outputs_gated():
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=250.0), 300)
    assert trace[-1][:4] == (logic.TOO_FAST, 0, 0, 0)
    assert events_in(trace) == {"too_fast"}
    assert all(row[3] == 0 for row in trace)


def test_input_too_slow_keeps_the_outputs_gated():
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=900.0), 300)
    assert trace[-1][:4] == (logic.TOO_SLOW, 63, 127, 0)
    assert events_in(trace) == {"too_slow"}
    assert all(row[3] == 0 for row in trace)


# STATUS.too_fast is bit 0 and too_slow bit 1 of the last column
@pytest.mark.parametrize("period, state, flag", [(250.0, logic.TOO_FAST, 1), (900.0, logic.TOO_SLOW, 2)])
def test_out_of_range_status_holds_through_the_retry_searches(period, state, flag):
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=period), 3500)
    first = next(n for n, row in enumerate(trace) if row[0] == state)
    retries = [row for row in trace[first:] if row[0] != state]
    assert len({row[0] for row in retries}) >= 2 and len(retries) > 20
    assert all(row[6] == 0 for row in trace[:first])
    assert all(row[6] == flag for row in trace[first:])


def test_out_of_range_status_clears_when_a_search_finds_a_band():
    line = Line(period=900.0)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 1200)
    retry = next(n for n, row in enumerate(trace) if n and trace[n - 1][0] == logic.TOO_SLOW != row[0])
    mirror = logic.LogicMirror()
    run(mirror, line, retry + 1)
    assert mirror.state == logic.CLOSE and mirror.too_slow_status

    # the input comes into range as the retry starts
    line.period = 500.0
    trace = run(mirror, line, 600)
    start = next(n for n, row in enumerate(trace) if row[0] == logic.TRACK)
    assert all(row[6] == 2 for row in trace[:start])
    assert all(row[6] == 0 for row in trace[start:])
    assert trace[-1][4]


@pytest.mark.parametrize("change", ["restart", "bypass", "disable"])
def test_out_of_range_status_clears_on_a_change_of_mode(change):
    line = Line(period=900.0)
    mirror = logic.LogicMirror()
    run(mirror, line, 200)
    assert mirror.state == logic.TOO_SLOW and mirror.too_slow_status

    def request(cycle, mirror, line):
        mirror.restart = change == "restart" and cycle == 0
        mirror.bypass = change == "bypass"
        mirror.enable = change != "disable"

    trace = run(mirror, line, 12, request)
    assert trace[-1][6] == 0
    if change == "restart":
        assert trace[0][6] == 0


def test_band_63_with_room_in_the_fine_code_tracks():
    line = Line(period=300.0 + 5.0 * 63 + 10.0)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 1500)
    assert logic.SLOW_CHECK in [row[0] for row in trace]
    assert trace[-1][4] and abs(line.delay(mirror.coarse, mirror.fine) - line.period) < 1.0


@pytest.mark.parametrize("harmonic", [2, 3])
def test_preset_at_a_harmonic_restarts_the_search(harmonic):
    line = Line(period=200.0, base=150.0, coarse_step=7.0)
    mirror = logic.LogicMirror()
    mirror.preset_enable = True
    mirror.preset_coarse = round((harmonic * line.period - line.base) / line.coarse_step)
    mirror.preset_fine = 0
    trace = run(mirror, line, 2500)
    assert trace[0][0] == logic.TRACK and trace[0][1] == mirror.preset_coarse
    assert "wrong_pattern" in events_in(trace)
    assert not any(row[4] for row in trace if line.delay(row[1], row[2]) > 1.5 * line.period)
    assert trace[-1][4] and abs(line.delay(mirror.coarse, mirror.fine) - line.period) < 1.0


def test_three_wrong_snapshots_are_tolerated_four_restart():
    line = Line()
    mirror = logic.LogicMirror()
    run(mirror, line, 400)
    assert mirror.locked

    def wrong(count):
        def each(cycle, mirror, line):
            line.duty = 0.05 if cycle < count else 0.5
        return each

    trace = run(mirror, line, 10, wrong(3))
    assert all(row[0] == logic.TRACK and row[4] for row in trace)
    trace = run(mirror, line, 10, wrong(4))
    assert trace[3][0] == logic.CLOSE and events_in(trace) == {"wrong_pattern", "lock_lost"}


def test_fine_end_stop_with_no_carry_left_restarts():
    line = Line(period=290.0)
    mirror = logic.LogicMirror()
    mirror.preset_enable, mirror.preset_coarse, mirror.preset_fine = True, 0, 40
    trace = run(mirror, line, 400)
    assert "end_stop" in events_in(trace)
    assert trace[-1][0] == logic.TOO_FAST


def test_no_lock_in_1024_cycles_restarts():
    line = Line()
    mirror = logic.LogicMirror()
    mirror.preset_enable, mirror.preset_coarse, mirror.preset_fine = True, 39, 64

    # runs of sixteen decisions each way keep abs(a2) above the lock limit
    def runs(cycle, mirror, line):
        line.period = line.delay(mirror.coarse, mirror.fine) + (1.0 if cycle // 16 % 2 else -1.0)

    trace = run(mirror, line, 1100, runs)
    assert not any(row[4] for row in trace)
    restart = next(n for n, row in enumerate(trace) if row[0] == logic.CLOSE)
    assert restart == 1024 and "lock_timeout" in events_in(trace)


@pytest.mark.parametrize("drift", [0.002, -0.002])
def test_carry_follows_drift_with_the_outputs_open(drift):
    line = Line(fine_step=0.1)
    mirror = logic.LogicMirror(logic.Parameters(carry_move_up=30, carry_move_down=70))
    run(mirror, line, 600)
    assert mirror.locked and mirror.oe == 0xFF

    def drifting(cycle, mirror, line):
        line.period += drift

    before = (mirror.coarse, mirror.fine)
    trace = run(mirror, line, 20000, drifting)
    steps = [(row[1] - previous[1], row[2] - previous[2]) for previous, row in zip([(0,) + before] + trace, trace)]
    carries = [step for step in steps if step[0]]
    assert all(row[3] == 0xFF and row[0] == logic.TRACK for row in trace)
    assert len(carries) >= 3 and all(abs(step[0]) == 1 and step[0] * step[1] < 0 for step in carries)
    assert all(abs(step[1]) <= 1 for step in steps if not step[0])
    learned = mirror.move_up if drift > 0 else mirror.move_down
    assert abs(learned - 50) <= 2


# A drift of 10 ps/us, which made the first learning rule learn 8 codes against 16.7
# (failure note: Learned carry move under a fast drift)
@pytest.mark.parametrize("drift", [0.02, -0.02])
def test_carry_learns_the_move_under_fast_drift(drift):
    line = Line()
    mirror = logic.LogicMirror(logic.Parameters(carry_move_up=30, carry_move_down=5))
    run(mirror, line, 400)

    def drifting(cycle, mirror, line):
        line.period += drift

    trace = run(mirror, line, 4000, drifting)
    assert all(row[3] == 0xFF for row in trace)
    learned = mirror.move_up if drift > 0 else mirror.move_down
    assert abs(learned - 5.0 / 0.3) <= 2


def lock_then(mode=None):
    line = Line()
    mirror = logic.LogicMirror()
    run(mirror, line, 400)
    assert mirror.locked and mirror.oe == 0xFF
    if mode:
        setattr(mirror, mode, True)
        if mode == "bypass":
            mirror.manual_coarse, mirror.manual_fine = mirror.coarse, mirror.fine
        run(mirror, line, 4)
    return mirror, line


def test_loss_in_tracking_resumes_from_the_held_codes_and_relocks():
    mirror, line = lock_then()
    held = (mirror.coarse, mirror.fine)
    mirror.reference_lost = True
    trace = run(mirror, line, 20)
    assert trace[0][0] == logic.LOST and all(row[1:4] == held + (0,) for row in trace)
    assert events_in(trace) == {"lock_lost"}
    mirror.reference_lost = False
    trace = run(mirror, line, 100)
    assert trace[0][0] == logic.TRACK
    opened = next(n for n, row in enumerate(trace) if row[3])
    assert opened == 32 + 1
    assert abs(line.delay(mirror.coarse, mirror.fine) - line.period) < 1.0


@pytest.mark.parametrize("mode", ["hold", "bypass"])
def test_loss_in_hold_or_bypass_reopens_on_the_return(mode):
    mirror, line = lock_then(mode)
    held = (mirror.coarse, mirror.fine)
    mirror.reference_lost = True
    trace = run(mirror, line, 20)
    assert all(row[0] == logic.LOST and row[3] == 0 for row in trace)
    mirror.reference_lost = False
    trace = run(mirror, line, 5)
    assert trace[0][3] == 0 and all(row[3] == 0xFF for row in trace[1:]) and trace[-1][1:3] == held


def test_hold_freezes_the_codes_with_the_outputs_open():
    mirror, line = lock_then("hold")
    held = (mirror.coarse, mirror.fine)
    line.period += 10.0
    trace = run(mirror, line, 100)
    assert all(row[0] == logic.HOLD and row[1:4] == held + (0xFF,) for row in trace)
    mirror.hold = False
    trace = run(mirror, line, 200)
    assert trace[-1][0] == logic.TRACK and all(row[3] == 0xFF for row in trace)


def test_bypass_slews_the_fine_code_and_gates_a_coarse_change():
    mirror, line = lock_then("bypass")
    start = mirror.fine
    mirror.manual_fine = 0
    trace = run(mirror, line, start + 5)
    assert all(row[0] == logic.BYPASS and row[3] == 0xFF for row in trace)
    assert [row[2] for row in trace[:start]] == list(range(start - 1, -1, -1))

    mirror.manual_coarse = mirror.coarse + 3
    mirror.manual_fine = 100
    trace = run(mirror, line, 12)
    change = next(n for n, row in enumerate(trace) if row[1] == mirror.manual_coarse)
    assert trace[0][3] == 0 and all(row[3] == 0 for row in trace[:change + 1])
    assert change == 5 and trace[change][2] == 100 and trace[change + 1][3] == 0xFF

    mirror.bypass = False
    trace = run(mirror, line, 600)
    assert trace[0][3] == 0 and logic.SEARCH in [row[0] for row in trace] and trace[-1][4]


def test_restart_and_disable_gate_first_and_move_codes_four_cycles_later():
    for setting in ("restart", "enable"):
        mirror, line = lock_then()
        held = (mirror.coarse, mirror.fine)
        setattr(mirror, setting, setting == "restart")
        trace = run(mirror, line, 1)
        mirror.restart = False
        trace += run(mirror, line, 6)
        assert [row[3] for row in trace] == [0] * 7
        assert all(row[1:3] == held for row in trace[:5]) and trace[5][1:3] == (0, 0)
        assert trace[5][0] == (logic.SEARCH if setting == "restart" else logic.DISABLED)


def test_mirror_rejects_nothing_silently_on_a_bad_snapshot_word():
    mirror = logic.LogicMirror()
    with pytest.raises(TypeError):
        mirror.clock(True, False, None)
