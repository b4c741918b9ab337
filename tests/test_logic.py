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


@pytest.mark.parametrize("climb, passes", [(1, False), (2, True), (3, False), (32, True), (64, False)])
def test_the_rtl_takes_only_a_climb_that_is_a_power_of_two_from_2_to_32(climb, passes):
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "cacsam_logic", f"-GCLIMB_STEP={climb}",
                           *map(str, run_reset.SOURCES)], capture_output=True, text=True)
    assert (done.returncode == 0) == passes, done.stderr
    assert ("CLIMB_STEP must be a power of two" in done.stderr) != passes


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

# taps 1 and 2 low and every tap behind them high, as the slow corner reads at high codes
STUCK_TAPS = 0b1111_1100


class Line:
    """A straight line of delay per code, read by an ideal sampler at a given duty cycle. The
    tracking element adds dac_step a DAC code, and above DAC code lost_above the taps pass no
    edge. From coarse code stuck_from on no edge reaches tap 8 and the taps read STUCK_TAPS."""

    def __init__(self, period=500.0, duty=0.5, base=300.0, coarse_step=5.0, fine_step=0.3, dac_step=0.0,
                 lost_above=None, stuck_from=None):
        self.period, self.duty = period, duty
        self.base, self.coarse_step, self.fine_step, self.dac_step = base, coarse_step, fine_step, dac_step
        self.lost_above = lost_above
        self.stuck_from = stuck_from

    def delay(self, coarse, fine, trk=0):
        return self.base + self.coarse_step * coarse + self.fine_step * fine + self.dac_step * trk

    def snap(self, delay):
        return sum(int((-k * delay / 8) % self.period < self.duty * self.period) << (k - 1) for k in range(1, 9))

    def first_band(self, trk=0):
        return next(band for band in range(64) if self.delay(band, 0, trk) > self.period)


STATE, COARSE, FINE, OE, LOCKED, EVENTS, STATUS, TRK, FAST = range(9)


def run(mirror, line, cycles, each=None):
    """Closes the mirror around the line, with the codes of the previous cycle on the line."""
    trace = []
    for cycle in range(cycles):
        if each:
            each(cycle, mirror, line)
        if line.lost_above is not None and mirror.trk > line.lost_above:
            mirror.clock(False, False, 0)
        elif line.stuck_from is not None and mirror.coarse >= line.stuck_from:
            mirror.clock(False, False, STUCK_TAPS)
        else:
            delay = line.delay(mirror.coarse, mirror.fine, mirror.trk)
            mirror.clock(delay < line.period, delay >= line.period, line.snap(delay))
        trace.append((mirror.state, mirror.coarse, mirror.fine, mirror.oe, mirror.locked, mirror.events,
                      int(mirror.too_fast_status) | int(mirror.too_slow_status) << 1, mirror.trk,
                      int(mirror.trk_fast)))
    check_gates(trace)
    return trace


def check_gates(trace):
    """The coarse code moves only with every output gated in the cycle before and after, by at most
    COARSE_SLEW codes, the DAC's fast path is closed only while every output is gated, and after
    its release every output stays gated for SETTLE_CYCLES and the cycle that leaves the wait."""
    parameters = logic.Parameters()
    for before, row in zip(trace, trace[1:]):
        if row[COARSE] != before[COARSE]:
            assert before[OE] == 0 and row[OE] == 0, f"coarse {before[COARSE]} to {row[COARSE]} with an output open"
            assert abs(row[COARSE] - before[COARSE]) <= parameters.coarse_slew
        if row[OE]:
            assert not row[FAST] and not before[FAST], "the fast path was closed with an output open"
    for n in range(1, len(trace)):
        if trace[n - 1][FAST] and not trace[n][FAST]:
            assert all(row[OE] == 0 for row in trace[n:n + parameters.settle_cycles + 1]), \
                f"an output opened within {parameters.settle_cycles} cycles of the fast path's release"
    assert all(row[TRK] <= parameters.dac_ceiling for row in trace)


def events_in(trace):
    return {name for k, name in enumerate(logic.EVENT_NAMES) if any(row[EVENTS] >> k & 1 for row in trace)}


def runs_of(trace, column=STATE):
    found = []
    for row in trace:
        if not found or found[-1][0] != row[column]:
            found.append([row[column], 0])
        found[-1][1] += 1
    return [tuple(item) for item in found]


# Straight lines from the line bench's shortest delays at tt, ss and ff. The coarse step is
# the 20.8 ps measured at ss, 2.7 times smaller at ff and in between at tt, and the fine
# range is about 2 bands at ss and 5 at ff.
LINES = {"typical": (210.0, 12.0, 0.3), "slow": (301.0, 20.8, 0.35), "fast": (151.0, 7.7, 0.29)}
PLACE_CYCLES = 700


@pytest.mark.parametrize("line_name", sorted(LINES))
@pytest.mark.parametrize("period", [455.0, 556.0])
@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_search_places_the_element_steps_back_two_bands_and_locks(period, duty, line_name):
    line = Line(period, duty, *LINES[line_name], dac_step=0.02)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 2000)
    top = logic.Parameters().place_top
    start = next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    assert trace[start][TRK] == top and trace[start][FINE] == 64
    assert trace[start][COARSE] == max(line.first_band(top) - 2, 0)
    assert start <= PLACE_CYCLES and logic.PLACE in [row[STATE] for row in trace[:start]]
    lock = next(n for n, row in enumerate(trace) if row[LOCKED])
    assert lock * 2.0 < 3000.0
    assert all(row[OE] == 0xFF for row in trace[lock + 1:])
    assert abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - period) < 1.0


def test_placement_walks_the_coarse_code_down_as_the_dac_rises():
    # 48 codes of DAC add 9.6 ps, about two bands
    line = Line(dac_step=0.2)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 1500)
    placing = [row for row in trace if row[STATE] == logic.PLACE]
    assert placing[0][COARSE] == line.first_band() and all(row[FAST] for row in placing)
    raises = sorted({row[TRK] for row in placing})
    step, top = logic.Parameters().place_step, logic.Parameters().place_top
    assert raises == [step * k for k in range(1, -(-top // step))] + [top]
    start = next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    assert trace[start][COARSE] == line.first_band(top) - 2 and not trace[start][FAST]
    assert trace[-1][LOCKED] and abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


def test_placement_stops_at_coarse_0():
    # the line at coarse 0 reaches the period with 150 DAC codes
    line = Line(period=330.0, dac_step=0.2)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 2500)
    start = next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    assert trace[start][COARSE] == 0 and trace[start][TRK] == 192
    assert trace[-1][LOCKED] and abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


def test_lost_edges_in_placement_restart_from_minimum_delay():
    line = Line(dac_step=0.05, lost_above=200)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 900)
    assert "edges_lost" in events_in(trace)
    lost = next(n for n, row in enumerate(trace) if row[EVENTS] >> 6 & 1)
    assert trace[lost - 1][STATE] == logic.PLACE and trace[lost - 1][TRK] > 200
    assert trace[lost][STATE] == logic.CLOSE and trace[lost + 1][STATE] == logic.SEARCH
    assert trace[lost + 1][TRK] == 0 and all(row[OE] == 0 for row in trace)


def search_probes(line, parameters=logic.Parameters(), cycles=600):
    """The coarse codes that the band search waits at, in order, and the trace."""
    probes = []

    def each(cycle, mirror, line):
        if mirror.state == logic.SEARCH and (not probes or probes[-1] != mirror.coarse_target):
            probes.append(mirror.coarse_target)

    trace = run(logic.LogicMirror(parameters), line, cycles, each)
    return probes, trace


def test_the_search_climbs_and_halves_its_last_step():
    # 300 ps plus 5 ps a band first passes 502 ps at band 41
    line = Line(period=502.0)
    probes, trace = search_probes(line)
    assert probes == list(range(0, 48, 4)) + [42, 41]
    placing = [row for row in trace if row[STATE] == logic.PLACE]
    assert placing[0][COARSE] == line.first_band() == 41


@pytest.mark.parametrize("first, tail", [(60, [60, 58, 59]), (61, [60, 62, 61]), (62, [60, 62, 61]),
                                         (63, [60, 62, 63])])
def test_the_climb_ends_at_60_and_searches_the_last_codes(first, tail):
    line = Line(period=300.0 + 5.0 * first - 1.0)
    probes, trace = search_probes(line)
    assert probes == list(range(0, 60, 4)) + tail
    placing = [row for row in trace if row[STATE] in (logic.PLACE, logic.SLOW_CHECK)]
    assert line.first_band() == first and max(row[COARSE] for row in placing) == first


@pytest.mark.parametrize("period", [500.0, 454.5])
def test_the_search_finds_the_band_below_codes_whose_taps_stick_high(period):
    # the slow line: 376 ps at band 0 and 22.76 ps a band, with no edge at tap 8 from band 29 on
    line = Line(period, base=376.0, coarse_step=22.76, fine_step=0.35, dac_step=0.02, stuck_from=29)
    probes, trace = search_probes(line, cycles=2500)
    assert max(probes) < 29
    top = logic.Parameters().place_top
    start = next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    assert trace[start][COARSE] == max(line.first_band(top) - 2, 0)
    assert trace[-1][LOCKED] and abs(line.delay(trace[-1][COARSE], trace[-1][FINE], trace[-1][TRK]) - period) < 1.0
    assert "too_slow" not in events_in(trace)


@pytest.mark.parametrize("climb", [2, 4, 8, 16, 32])
def test_no_probe_lies_more_than_a_climb_above_a_short_code(climb):
    parameters = logic.Parameters(climb_step=climb)
    for first in range(1, 64):
        line = Line(period=300.0 + 5.0 * first - 1.0)
        probes, _ = search_probes(line, parameters, cycles=400)
        short = [code for code in probes if code < first]
        assert all(code - max(c for c in short if c < code) <= climb for code in probes[1:]), (first, probes)
        downs = [a - b for a, b in zip(probes, probes[1:]) if b < a]
        assert max(downs, default=0) <= climb // 2


def test_a_climb_of_32_is_the_binary_search():
    probes, _ = search_probes(Line(period=502.0), logic.Parameters(climb_step=32))
    assert probes == [0, 32, 48, 40, 44, 42, 41]


@pytest.mark.parametrize("climb", [0, 1, 3, 12, 64])
def test_a_climb_that_is_not_a_power_of_two_from_2_to_32_fails(climb):
    with pytest.raises(ValueError):
        logic.Parameters(climb_step=climb)


def test_input_too_fast_keeps_the_outputs_gated():
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=250.0), 300)
    assert trace[-1][:4] == (logic.TOO_FAST, 0, 0, 0)
    assert events_in(trace) == {"too_fast"}
    assert all(row[OE] == 0 for row in trace)


def test_input_too_slow_keeps_the_outputs_gated():
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=900.0), 300)
    assert trace[-1][:4] == (logic.TOO_SLOW, 63, 127, 0)
    assert events_in(trace) == {"too_slow"}
    assert all(row[OE] == 0 for row in trace)


# STATUS.too_fast is bit 0 and too_slow bit 1 of the status column
@pytest.mark.parametrize("period, state, flag", [(250.0, logic.TOO_FAST, 1), (900.0, logic.TOO_SLOW, 2)])
def test_out_of_range_status_holds_through_the_retry_searches(period, state, flag):
    mirror = logic.LogicMirror()
    trace = run(mirror, Line(period=period), 3500)
    first = next(n for n, row in enumerate(trace) if row[STATE] == state)
    retries = [row for row in trace[first:] if row[STATE] != state]
    assert len({row[STATE] for row in retries}) >= 2 and len(retries) > 20
    assert all(row[STATUS] == 0 for row in trace[:first])
    assert all(row[STATUS] == flag for row in trace[first:])


def test_out_of_range_status_clears_when_a_placement_ends():
    line = Line(period=900.0)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 1500)
    retry = next(n for n, row in enumerate(trace) if n and trace[n - 1][STATE] == logic.TOO_SLOW != row[STATE])
    mirror = logic.LogicMirror()
    run(mirror, line, retry + 1)
    assert mirror.state == logic.CLOSE and mirror.too_slow_status

    # the input comes into range as the retry starts
    line.period = 500.0
    trace = run(mirror, line, 1200)
    end = next(n for n, row in enumerate(trace) if row[STATE] == logic.SETTLE)
    assert trace[end - 1][STATE] == logic.PLACE
    assert all(row[STATUS] == 2 for row in trace[:end])
    assert all(row[STATUS] == 0 for row in trace[end:])
    assert trace[-1][LOCKED]


# bypass passes the gated load and the release wait first, while a restart searches again
@pytest.mark.parametrize("change, cycles", [("restart", 60), ("bypass", 200), ("disable", 60)])
def test_out_of_range_status_clears_on_a_change_of_mode(change, cycles):
    line = Line(period=900.0)
    mirror = logic.LogicMirror()
    run(mirror, line, 200)
    assert mirror.state == logic.TOO_SLOW and mirror.too_slow_status

    def request(cycle, mirror, line):
        mirror.restart = change == "restart" and cycle == 0
        mirror.bypass = change == "bypass"
        mirror.enable = change != "disable"

    trace = run(mirror, line, cycles, request)
    assert trace[-1][STATUS] == 0
    if change == "restart":
        assert trace[0][STATUS] == 0


def test_band_63_with_room_in_the_fine_code_places_and_tracks():
    line = Line(period=300.0 + 5.0 * 63 + 10.0, dac_step=0.02)
    mirror = logic.LogicMirror()
    trace = run(mirror, line, 2500)
    assert logic.SLOW_CHECK in [row[STATE] for row in trace] and logic.PLACE in [row[STATE] for row in trace]
    assert trace[-1][LOCKED] and abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


@pytest.mark.parametrize("harmonic", [2, 3])
def test_preset_at_a_harmonic_restarts_the_search(harmonic):
    line = Line(period=200.0, base=150.0, coarse_step=7.0)
    mirror = logic.LogicMirror()
    mirror.preset_enable = True
    mirror.preset_coarse = round((harmonic * line.period - line.base) / line.coarse_step)
    mirror.preset_fine = 0
    trace = run(mirror, line, 3000)
    states = [state for state, _ in runs_of(trace)]
    assert states[:3] == [logic.LOAD, logic.SETTLE, logic.TRACK]
    start = states and next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    assert trace[start][COARSE] == mirror.preset_coarse
    assert "wrong_pattern" in events_in(trace)
    assert not any(row[LOCKED] for row in trace if line.delay(row[COARSE], row[FINE]) > 1.5 * line.period)
    assert trace[-1][LOCKED] and abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


def test_preset_loads_its_dac_code_with_the_fast_path_and_waits_out_the_release():
    line = Line(dac_step=0.05)
    parameters = logic.Parameters()
    mirror = logic.LogicMirror()
    mirror.preset_enable = True
    # a preset code above the ceiling
    mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = 30, 64, parameters.dac_ceiling + 1
    trace = run(mirror, line, 250)
    assert [state for state, _ in runs_of(trace)][:3] == [logic.LOAD, logic.SETTLE, logic.TRACK]

    # the ceiling through the fast path while the coarse code climbs, then PLACE_WAIT more
    load = [row for row in trace if row[STATE] == logic.LOAD]
    arrived = next(n for n, row in enumerate(load) if row[COARSE] == 30)
    assert all(row[TRK] == parameters.dac_ceiling and row[FAST] for row in load)
    assert len(load) - arrived == parameters.place_wait

    # released on the edge that enters the wait, with every code held and every output gated
    settle = [row for row in trace if row[STATE] == logic.SETTLE]
    assert len(settle) == parameters.settle_cycles == 100
    assert all(row[COARSE:FINE + 1] == (30, 64) and row[TRK] == parameters.dac_ceiling for row in settle)
    assert all(not row[FAST] and row[OE] == 0 for row in settle)
    start = next(row for row in trace if row[STATE] == logic.TRACK)
    assert start[COARSE:FINE + 1] == (30, 64) and not start[FAST]


def lock_then(mode=None, line=None):
    line = line or Line()
    mirror = logic.LogicMirror()
    run(mirror, line, 1500)
    assert mirror.locked and mirror.oe == 0xFF
    if mode:
        setattr(mirror, mode, True)
        if mode == "bypass":
            mirror.manual_coarse, mirror.manual_fine, mirror.manual_trk = mirror.coarse, mirror.fine, mirror.trk
        run(mirror, line, 4)
    return mirror, line


def test_three_wrong_snapshots_are_tolerated_four_restart():
    mirror, line = lock_then()

    def wrong(count):
        def each(cycle, mirror, line):
            line.duty = 0.05 if cycle < count else 0.5
        return each

    trace = run(mirror, line, 10, wrong(3))
    assert all(row[STATE] == logic.TRACK and row[LOCKED] for row in trace)
    trace = run(mirror, line, 10, wrong(4))
    assert trace[3][STATE] == logic.CLOSE and events_in(trace) == {"wrong_pattern", "lock_lost"}


def test_fine_and_dac_at_their_low_ends_restart():
    line = Line(period=290.0)
    mirror = logic.LogicMirror()
    mirror.preset_enable, mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = True, 0, 40, 3
    trace = run(mirror, line, 400)
    stop = next(n for n, row in enumerate(trace) if row[EVENTS] >> 2 & 1)
    assert trace[stop - 1][FINE] == 0 and trace[stop - 1][TRK] == 0
    assert all(row[TRK] == 0 and row[FINE] == 0 for row in trace[stop - 64:stop])
    assert trace[-1][STATE] == logic.TOO_FAST


def test_fine_at_its_top_and_dac_at_the_ceiling_restart():
    # a line too short by far: the DAC climbs to the ceiling and stops there
    line = Line(period=420.0, dac_step=0.01)
    mirror = logic.LogicMirror()
    ceiling = logic.Parameters().dac_ceiling
    mirror.preset_enable, mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = True, 10, 100, ceiling - 40
    trace = run(mirror, line, 800)
    stop = next(n for n, row in enumerate(trace) if row[EVENTS] >> 2 & 1)
    assert all(row[TRK] == ceiling and row[FINE] == 127 for row in trace[stop - 64:stop])
    assert max(row[TRK] for row in trace) == ceiling


def test_no_lock_in_1024_cycles_restarts():
    line = Line()
    mirror = logic.LogicMirror()
    mirror.preset_enable, mirror.preset_coarse, mirror.preset_fine = True, 39, 64

    # runs of sixteen decisions each way keep abs(a2) above the lock limit
    def runs(cycle, mirror, line):
        line.period = line.delay(mirror.coarse, mirror.fine) + (1.0 if cycle // 16 % 2 else -1.0)

    trace = run(mirror, line, 1200, runs)
    assert not any(row[LOCKED] for row in trace)
    start = next(n for n, row in enumerate(trace) if row[STATE] == logic.TRACK)
    restart = next(n for n, row in enumerate(trace) if n > start and row[STATE] == logic.CLOSE)
    assert restart - start == 1024 and "lock_timeout" in events_in(trace)


@pytest.mark.parametrize("drift", [0.001, -0.001])
def test_dac_follows_drift_with_the_outputs_open(drift):
    line = Line(fine_step=0.1, dac_step=0.2)
    mirror, line = lock_then(line=line)
    before = (mirror.coarse, mirror.trk)

    def drifting(cycle, mirror, line):
        line.period += drift

    trace = run(mirror, line, 20000, drifting)
    assert all(row[OE] == 0xFF and row[STATE] == logic.TRACK and row[COARSE] == before[0] for row in trace)
    steps = [row[TRK] - previous[TRK] for previous, row in zip(trace, trace[1:]) if row[TRK] != previous[TRK]]
    assert len(steps) > 50 and set(steps) == {1 if drift > 0 else -1}
    # 20 ps of drift, of which the fine range holds part
    assert abs(trace[-1][TRK] - before[1]) * 0.2 > 10.0
    assert all(previous[FINE] >= 112 or previous[FINE] <= 15 for previous, row in zip(trace, trace[1:])
               if row[TRK] != previous[TRK])


def test_dac_steps_wait_track_cycles_in_an_end_eighth():
    mirror, line = lock_then(line=Line(dac_step=0.05))
    line.period -= 30.0
    trace = run(mirror, line, 300)
    changes = [n for n in range(1, len(trace)) if trace[n][TRK] != trace[n - 1][TRK]]
    gaps = {b - a for a, b in zip(changes, changes[1:])}
    assert changes and gaps == {logic.Parameters().track_cycles}


def test_loss_in_tracking_resumes_from_the_held_codes_and_relocks():
    mirror, line = lock_then(line=Line(dac_step=0.05))
    held = (mirror.coarse, mirror.fine)
    trk = mirror.trk
    mirror.reference_lost = True
    trace = run(mirror, line, 20)
    assert trace[0][STATE] == logic.LOST and all(row[1:4] == held + (0,) and row[TRK] == trk for row in trace)
    assert events_in(trace) == {"lock_lost"}
    mirror.reference_lost = False
    trace = run(mirror, line, 100)
    assert trace[0][STATE] == logic.TRACK and not any(row[FAST] for row in trace)
    opened = next(n for n, row in enumerate(trace) if row[OE])
    assert opened == 32 + 1
    assert abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


def test_long_loss_clears_the_codes_and_searches_on_the_return():
    mirror, line = lock_then(line=Line(dac_step=0.05))
    mirror.reference_lost = True
    run(mirror, line, 3)
    mirror.clear()
    assert (mirror.coarse, mirror.fine, mirror.trk, mirror.trk_fast, mirror.m, mirror.u) == (0, 0, 0, True, 0, 0)
    trace = run(mirror, line, 3)
    assert all(row[STATE] == logic.LOST and row[COARSE:FINE + 1] == (0, 0) and row[TRK] == 0 for row in trace)
    mirror.reference_lost = mirror.codes_cleared = False
    trace = run(mirror, line, 1500)
    assert trace[0][STATE] == logic.CLOSE and trace[1][STATE] == logic.SEARCH
    assert trace[-1][LOCKED] and abs(line.delay(mirror.coarse, mirror.fine, mirror.trk) - line.period) < 1.0


@pytest.mark.parametrize("mode", ["hold", "bypass"])
def test_loss_in_hold_or_bypass_reopens_on_the_return(mode):
    mirror, line = lock_then(mode)
    held = (mirror.coarse, mirror.fine, mirror.trk)
    mirror.reference_lost = True
    trace = run(mirror, line, 20)
    assert all(row[STATE] == logic.LOST and row[OE] == 0 for row in trace)
    mirror.reference_lost = False
    trace = run(mirror, line, 5)
    assert trace[0][OE] == 0 and all(row[OE] == 0xFF for row in trace[1:])
    assert trace[-1][1:3] + (trace[-1][TRK],) == held


def test_hold_freezes_every_code_with_the_outputs_open():
    mirror, line = lock_then("hold", Line(dac_step=0.05))
    held = (mirror.coarse, mirror.fine)
    trk = mirror.trk
    line.period += 10.0
    trace = run(mirror, line, 100)
    assert all(row[STATE] == logic.HOLD and row[1:4] == held + (0xFF,) and row[TRK] == trk for row in trace)
    mirror.hold = False
    trace = run(mirror, line, 200)
    assert trace[-1][STATE] == logic.TRACK and all(row[OE] == 0xFF for row in trace)


def test_bypass_slews_the_fine_and_dac_codes_and_gates_a_coarse_change():
    mirror, line = lock_then("bypass")
    start = mirror.fine
    trk = mirror.trk
    mirror.manual_fine, mirror.manual_trk = 0, trk + 5
    every = logic.Parameters().track_cycles
    trace = run(mirror, line, max(start, 6 * every))
    assert all(row[STATE] == logic.BYPASS and row[OE] == 0xFF for row in trace)
    assert [row[FINE] for row in trace[:start]] == list(range(start - 1, -1, -1))
    assert [row[TRK] for row in trace[every - 1::every]][:6] == list(range(trk + 1, trk + 6)) + [trk + 5]

    # a manual DAC code above the ceiling stops at the ceiling
    mirror.manual_trk = 1023
    trace = run(mirror, line, 4000)
    assert trace[-1][TRK] == logic.Parameters().dac_ceiling

    mirror.manual_coarse = mirror.coarse + 3
    mirror.manual_fine, mirror.manual_trk = 100, 200
    trace = run(mirror, line, 200)
    change = next(n for n, row in enumerate(trace) if row[COARSE] != trace[0][COARSE])
    assert all(row[OE] == 0 for row in trace[:change + 1]) and change == 6
    assert trace[change - 1][FINE] == 100 and trace[change - 1][TRK] == 200 and trace[change - 1][FAST]
    opened = next(n for n, row in enumerate(trace) if row[OE])
    assert trace[opened - 1][STATE] == logic.BYPASS and not trace[opened - 1][FAST]
    released = next(n for n, row in enumerate(trace) if row[STATE] == logic.SETTLE)
    assert released - change == 1 + logic.Parameters().place_wait and not trace[released][FAST]
    assert opened - released == logic.Parameters().settle_cycles + 1

    mirror.bypass = False
    trace = run(mirror, line, 1500)
    assert trace[0][OE] == 0 and logic.SEARCH in [row[STATE] for row in trace] and trace[-1][LOCKED]


def test_restart_and_disable_gate_first_and_move_codes_four_cycles_later():
    for setting in ("restart", "enable"):
        mirror, line = lock_then(line=Line(dac_step=0.05))
        held = (mirror.coarse, mirror.fine)
        trk = mirror.trk
        setattr(mirror, setting, setting == "restart")
        trace = run(mirror, line, 1)
        mirror.restart = False
        trace += run(mirror, line, 40)
        assert all(row[OE] == 0 for row in trace)
        assert all(row[1:3] == held and row[TRK] == trk for row in trace[:5])
        assert trace[5][FINE] == 0 and trace[5][TRK] == 0 and trace[5][FAST]
        assert trace[5][STATE] == (logic.SEARCH if setting == "restart" else logic.DISABLED)
        coarse = [row[COARSE] for row in trace[5:]]
        coarse = coarse[:coarse.index(0) + 1]
        assert len(coarse) > 1 and all(0 < a - b <= 2 for a, b in zip(coarse, coarse[1:]))


def test_mirror_rejects_nothing_silently_on_a_bad_snapshot_word():
    mirror = logic.LogicMirror()
    with pytest.raises(TypeError):
        mirror.clock(True, False, None)


def test_a_mirror_taken_to_tracking_from_a_preset():
    parameters = logic.Parameters()
    mirror, edges = logic.LogicMirror.tracking_from_preset(22, 90, parameters.dac_ceiling + 1)
    assert (mirror.state, mirror.coarse, mirror.fine, mirror.trk) == (logic.TRACK, 22, 90, parameters.dac_ceiling)
    # the mirror starts with the gates closed: one edge to load, eleven steps of two codes, the
    # fast path's wait and the release wait
    assert edges == 1 + 11 + parameters.place_wait + parameters.settle_cycles == 128


def test_the_mirror_takes_its_defaults_from_the_rtl(tmp_path):
    assert logic.Parameters() == logic.Parameters.from_rtl()
    assert set(logic.Parameters().rtl()) == set(logic.rtl_defaults())
    text = logic.RTL_TOP.read_text()
    assert "    parameter int unsigned DAC_CEILING     = 1022," in text
    changed = tmp_path / "cacsam_logic.sv"
    changed.write_text(text.replace("DAC_CEILING     = 1022,", "DAC_CEILING     = 700,"))
    assert logic.Parameters.from_rtl(changed).dac_ceiling == 700
    assert logic.rtl_defaults(changed)["SETTLE_CYCLES"] == 100


def test_rtl_defaults_that_are_missing_or_garbled_fail(tmp_path):
    text = logic.RTL_TOP.read_text()
    with pytest.raises(ValueError):
        logic.rtl_defaults(tmp_path / "none.sv")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text.replace("SETTLE_CYCLES   = 100,", "SETTLE_CYCLES   = 10'd100,"))
    with pytest.raises(ValueError):
        logic.rtl_defaults(garbled)
    short = tmp_path / "short.sv"
    short.write_text(text.replace("    parameter int unsigned LOSS_CLEAR      = 256\n", ""))
    with pytest.raises(ValueError):
        logic.Parameters.from_rtl(short)
