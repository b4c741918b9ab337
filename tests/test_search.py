"""The search bench's plant, read-ahead, endings and figures, on a fake line."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import line  # noqa: E402
import search  # noqa: E402
from model import cacsam_logic as logic  # noqa: E402


def taps_at(delay_ps, period_ps):
    """Taps 1 to 8 at a ref edge, tap k rising k/8 of the delay after ref and high for half a period."""
    return "".join("1" if (-k * delay_ps / 8) % period_ps < period_ps / 2 else "0" for k in range(1, 9))


class FakeLine:
    """A line of base_ps plus step_ps a coarse code and 0.5 ps a fine code. From lost_from up no edge
    reaches tap 8 and the taps read lost_taps, or early_taps when the hold is shorter than the
    bench's hold for such codes; from stop_from up tap 0 stops."""

    def __init__(self, base_ps=375.0, step_ps=20.0, lost_from=None, stop_from=None, lost_taps="01111111",
                 early_taps=None, lost_ratio=None):
        self.base_ps, self.step_ps = base_ps, step_ps
        self.lost_from, self.stop_from, self.lost_taps = lost_from, stop_from, lost_taps
        self.early_taps = early_taps or lost_taps
        self.lost_ratio = lost_ratio
        self.calls, self.holds, self.periods = [], [], []

    def delay(self, coarse, fine):
        return self.base_ps + self.step_ps * coarse + 0.5 * fine

    def __call__(self, steps):
        self.calls.append([coarse for coarse, *_ in steps])
        self.holds.append(steps[0][4])
        self.periods.append([period_ps for *_, period_ps, _ in steps])
        found = []
        for coarse, fine, dac, period_ps, hold in steps:
            if self.stop_from is not None and coarse >= self.stop_from:
                delay, taps = None, None
            elif ((self.lost_from is not None and coarse >= self.lost_from)
                  or (self.lost_ratio is not None and self.delay(coarse, fine) > self.lost_ratio * period_ps)):
                delay = None
                taps = self.lost_taps if hold >= search.LOST_HOLD_CYCLES else self.early_taps
            else:
                delay = self.delay(coarse, fine)
                taps = taps_at(delay, period_ps)
            found.append(line.CodeReading(coarse, fine, dac, period_ps, delay, taps))
        return found

    def read(self, codes, period_ps, hold=search.HOLD_CYCLES):
        return self([(*code, period_ps, hold) for code in codes])

    def first_past(self, period_ps):
        return next(code for code in range(64) if self.delay(code, 0) > period_ps)


# Stand-in sequencers, so that the bench's plant is tested on both kinds of search whatever the
# RTL holds. Each waits WAIT cycles at a probe and slews two codes a cycle.

class StandIn:
    WAIT = 3

    def __init__(self, parameters=None):
        self.state = logic.CLOSE
        self.coarse = self.coarse_target = self.fine = self.trk = 0
        self.timer = 0

    def clock(self, early, late, snap):
        if self.state == logic.CLOSE:
            self.state = logic.SEARCH
            self.start()
            return
        if self.state != logic.SEARCH:
            return
        if self.coarse != self.coarse_target:
            step = max(-2, min(2, self.coarse_target - self.coarse))
            self.coarse += step
            return
        self.timer += 1
        if self.timer >= self.WAIT:
            self.timer = 0
            self.decide(bool(snap & ~(snap >> 1) & 0x7F))

    def place(self, band):
        self.state, self.coarse_target = logic.PLACE, band


class BinaryStandIn(StandIn):
    def start(self):
        self.bit, self.base = 64, 0

    def decide(self, long):
        if self.bit == 64:
            if long:
                self.state = logic.TOO_FAST
                return
            self.bit, self.coarse_target = 32, 32
            return
        if not long:
            self.base = self.coarse
        if self.bit == 1 and self.base == 63:
            self.state = logic.TOO_SLOW
        elif self.bit == 1:
            self.place(self.base + 1)
        else:
            self.bit >>= 1
            self.coarse_target = self.base | self.bit


class ClimbStandIn(StandIn):
    def start(self):
        self.refining = False

    def decide(self, long):
        code = self.coarse
        if not self.refining:
            if long and code == 0:
                self.state = logic.TOO_FAST
            elif long:
                self.refining, self.top, self.coarse_target = True, code, code - 2
            elif code + 4 > 63:
                self.state = logic.TOO_SLOW
            else:
                self.coarse_target = code + 4
            return
        if code == self.top - 2:
            self.coarse_target = code - 1 if long else code + 1
        elif code == self.top - 3:
            self.place(code if long else code + 1)
        else:
            self.place(code if long else self.top)


@pytest.fixture
def stand_in(monkeypatch):
    def use(kind):
        monkeypatch.setattr(search.logic, "LogicMirror", kind)
    return use


# known paths

def test_binary_search_path_and_read_ahead(stand_in):
    stand_in(BinaryStandIn)
    fake = FakeLine()
    case = search.run_case(fake, 500.0, None)
    assert [probe.coarse for probe in case.probes] == [0, 32, 16, 8, 4, 6, 7]
    assert (case.end, case.band) == ("place", 7)
    # the first run climbs as far as a short line would take the search, and the later ones as far
    # as the measured delays say that it will climb
    assert fake.calls == [[0, 32, 48, 56], [16], [8], [4, 6, 7]]
    assert (case.runs, case.codes_read, case.lost_probes, case.tap0_stops) == (4, 9, 0, 0)
    assert set(fake.holds) == {search.HOLD_CYCLES}


def test_climb_path_and_read_ahead(stand_in):
    stand_in(ClimbStandIn)
    fake = FakeLine()
    case = search.run_case(fake, 500.0, None)
    assert [probe.coarse for probe in case.probes] == [0, 4, 8, 6, 7]
    assert (case.end, case.band) == ("place", 7)
    assert fake.calls == [[0, 4, 8, 12], [6, 7]]


def test_climb_path_ending_below_the_step(stand_in):
    stand_in(ClimbStandIn)
    fake = FakeLine(base_ps=375.0, step_ps=30.0)
    case = search.run_case(fake, 500.0, None)
    assert [probe.coarse for probe in case.probes] == [0, 4, 8, 6, 5]
    assert (case.end, case.band) == ("place", 5)
    assert case.band == fake.first_past(500.0) == search.first_past(case.probes, 500.0)
    assert fake.calls == [[0, 4, 8, 12], [6], [5]]


def test_each_code_is_read_once(stand_in):
    stand_in(ClimbStandIn)
    fake = FakeLine(step_ps=5.0)
    case = search.run_case(fake, 555.6, None)
    read = [code for call in fake.calls for code in call]
    assert len(read) == len(set(read))
    assert [len(call) for call in fake.calls] == [search.FIRST_READ_AHEAD, 7, 1, 1]
    assert fake.calls[1] == list(range(16, 41, 4))
    assert case.band == fake.first_past(555.6) == 37


def test_input_too_fast_ends_the_search(stand_in):
    stand_in(BinaryStandIn)
    case = search.run_case(FakeLine(base_ps=520.0), 500.0, None)
    assert (case.end, case.band, [probe.coarse for probe in case.probes]) == ("too_fast", None, [0])


def test_the_mirror_finds_the_first_code_past_the_period():
    parameters = logic.Parameters.from_rtl()
    for period in search.PERIODS_PS.values():
        fake = FakeLine()
        case = search.run_case(fake, period, parameters)
        assert (case.end, case.band) == ("place", fake.first_past(period))
        read = [code for call in fake.calls for code in call]
        assert len(read) == len(set(read))
        assert all(probe.fine == 0 and probe.dac == 0 for probe in case.probes)


def test_the_snapshot_reaches_the_mirror_a_cycle_after_its_code(stand_in):
    # with no wait after the slew the decision at 32 takes the snapshot of 30, which stood on the
    # line during the cycle before
    class Hasty(BinaryStandIn):
        WAIT = 1

    stand_in(Hasty)
    case = search.run_case(FakeLine(), 500.0, None)
    assert [probe.coarse for probe in case.probes][:2] == [0, 30]


# periods side by side

PERIODS = {"1g8": 555.6, "2g0": 500.0, "2g2": 454.5}


def test_cases_share_runs_in_ascending_codes(stand_in):
    stand_in(ClimbStandIn)
    fake = FakeLine()
    cases, runs = search.run_cases(fake, PERIODS, None)
    assert fake.calls == [[0] * 3 + [4] * 3 + [8] * 3 + [12] * 3, [2, 3, 6, 7, 10], [9]]
    assert fake.periods[0] == [555.6, 500.0, 454.5] * 4
    assert fake.periods[1] == [454.5, 454.5, 500.0, 500.0, 555.6]
    assert (runs, sum(case.runs for case in cases.values())) == (3, 7)
    assert [(tag, case.band) for tag, case in cases.items()] == [(tag, fake.first_past(period))
                                                                 for tag, period in PERIODS.items()]
    assert list(search.figures(cases)) == ["search_lost_probes", "search_tap0_stops", "search_ended_in_place",
                                           "search_band_1g8", "search_band_2g0", "search_band_2g2"]


def test_a_lost_step_drops_the_later_steps_of_every_case(stand_in):
    # 8 loses its edge at 2.2 GHz alone, so 12 is read again for 1.8 GHz, and 8 is never asked for there
    stand_in(ClimbStandIn)
    fake = FakeLine(lost_ratio=1.15)
    cases, _ = search.run_cases(fake, {"1g8": 555.6, "2g2": 454.5}, None)
    assert fake.calls[0] == [0, 0, 4, 4, 8, 8, 12, 12]
    assert 12 in fake.calls[1]
    assert [probe.coarse for probe in cases["1g8"].probes] == [0, 4, 8, 12, 10, 9]
    assert (cases["1g8"].band, cases["2g2"].band) == (10, 4)
    assert cases["1g8"].lost_probes == cases["2g2"].lost_probes == 0


def test_a_lost_code_is_read_alone(stand_in):
    stand_in(BinaryStandIn)
    fake = FakeLine(lost_from=24)
    search.run_cases(fake, PERIODS, None)
    assert all(len(call) == 1 for call, hold in zip(fake.calls, fake.holds) if hold == search.LOST_HOLD_CYCLES)
    assert search.LOST_HOLD_CYCLES in fake.holds


# lost edges and stops

def test_lost_probe_counted(stand_in):
    # 32 loses its edge but reads as a short line, as at ss and 2.0 GHz
    stand_in(BinaryStandIn)
    fake = FakeLine(lost_from=24, lost_taps="01111111")
    case = search.run_case(fake, 500.0, None)
    assert [probe.coarse for probe in case.probes] == [0, 32, 48, 56, 60, 62, 63]
    assert (case.end, case.lost_probes, case.tap0_stops) == ("too_slow", 6, 0)


def test_lost_code_is_read_again_with_the_longer_hold(stand_in):
    # three periods after the step 32 still reads a long line; settled, it reads a short one
    stand_in(BinaryStandIn)
    fake = FakeLine(lost_from=24, lost_taps="01111111", early_taps="01110000")
    case = search.run_case(fake, 500.0, None)
    assert fake.calls[:2] == [[0, 32, 48, 56], [32]]
    assert fake.holds[:2] == [search.HOLD_CYCLES, search.LOST_HOLD_CYCLES]
    assert [probe.coarse for probe in case.probes][:3] == [0, 32, 48]
    long_reads = [call[0] for call, hold in zip(fake.calls, fake.holds) if hold == search.LOST_HOLD_CYCLES]
    assert all(len(call) == 1 for call, hold in zip(fake.calls, fake.holds) if hold == search.LOST_HOLD_CYCLES)
    assert long_reads == [probe.coarse for probe in case.probes if search.lost(probe)]


def test_codes_after_a_lost_one_are_not_kept(stand_in):
    # 12 is read ahead, loses its edge and is never asked for; the line is never read at it again
    stand_in(ClimbStandIn)
    fake = FakeLine(lost_from=10)
    case = search.run_case(fake, 500.0, None)
    assert fake.calls == [[0, 4, 8, 12], [6, 7]]
    assert (case.band, case.lost_probes) == (7, 0)


def test_stopped_tap_0_ends_the_case(stand_in):
    stand_in(BinaryStandIn)
    fake = FakeLine(lost_from=24, stop_from=52)
    case = search.run_case(fake, 500.0, None)
    assert [probe.coarse for probe in case.probes] == [0, 32, 48, 56]
    assert (case.end, case.band, case.tap0_stops, case.lost_probes) == ("tap0_stop", None, 1, 3)
    # every code above 32, which lost its edge, is read alone with the longer hold
    assert fake.calls == [[0, 32, 48, 56], [32], [48], [56]]
    assert fake.holds == [search.HOLD_CYCLES] + [search.LOST_HOLD_CYCLES] * 3


def test_figures_add_up_over_the_periods(stand_in):
    stand_in(BinaryStandIn)
    cases = {"1g8": search.run_case(FakeLine(), 555.6, None),
             "2g0": search.run_case(FakeLine(lost_from=24, stop_from=52), 500.0, None),
             "2g2": search.run_case(FakeLine(lost_from=20), 454.5, None)}
    found = search.figures(cases)
    assert found["search_tap0_stops"] == 1
    assert found["search_lost_probes"] == 3 + cases["2g2"].lost_probes
    assert found["search_ended_in_place"] == sum(case.end == "place" for case in cases.values())
    assert found["search_band_1g8"] == FakeLine().first_past(555.6)
    assert "search_band_2g0" not in found


# missing and garbled readings

def garbled(change):
    fake = FakeLine()

    def read(steps):
        return change(fake(steps))
    return read


@pytest.mark.parametrize("change", [
    lambda found: found[:-1],
    lambda found: [None] + found[1:],
    lambda found: found[::-1] if len(found) > 1 else [line.CodeReading(9, 0, 0, 500.0, 400.0, "00000111")],
    lambda found: [line.CodeReading(r.coarse, r.fine, r.dac, r.period_ps, r.delay_ps, "0101") for r in found],
    lambda found: [line.CodeReading(r.coarse, r.fine, r.dac, r.period_ps, r.delay_ps, "0000x111") for r in found],
    lambda found: [line.CodeReading(r.coarse, r.fine, r.dac, r.period_ps, float("nan"), r.taps) for r in found],
    lambda found: [line.CodeReading(r.coarse, r.fine, r.dac, 454.5, r.delay_ps, r.taps) for r in found],
])
def test_missing_or_garbled_readings_fail(stand_in, change):
    stand_in(BinaryStandIn)
    with pytest.raises(line.MeasureError):
        search.run_case(garbled(change), 500.0, None)


def test_decisions_fed_to_the_search_fail(stand_in):
    class Deciding(BinaryStandIn):
        def clock(self, early, late, snap):
            self.timer += int(early)
            super().clock(early, late, snap)

    stand_in(Deciding)
    with pytest.raises(line.MeasureError):
        search.run_case(FakeLine(), 500.0, None)


# guesses for the read-ahead

def test_predicted_delay_interpolates_and_extends():
    known = {(code, 0, 0): reading for code, reading in
             zip((0, 4, 8), FakeLine().read([(code, 0, 0) for code in (0, 4, 8)], 500.0))}
    assert search.predicted_delay((6, 0, 0), known) == pytest.approx(495.0)
    assert search.predicted_delay((12, 0, 0), known) == pytest.approx(615.0)
    assert search.predicted_delay((6, 127, 0), known) is None
    assert search.predicted_delay((6, 0, 64), known) is None


def test_ideal_taps_agree_with_the_transistor_readings():
    # coarse 0 and 8 at ss and 2.0 GHz read 00000111 and 00011110 on transistors
    assert search.ideal_taps(374.7, 500.0) == "00000111"
    assert search.edge_inside(search.ideal_taps(533.6, 500.0))
    assert not search.edge_inside(search.ideal_taps(490.0, 500.0))


# first code past the period

def test_first_past_from_neighbouring_codes():
    probes = FakeLine().read([(code, 0, 0) for code in (0, 4, 8, 6, 7)], 500.0)
    assert search.first_past(probes, 500.0) == 7
    assert search.first_past(probes[:3], 500.0) is None
    assert search.first_past(FakeLine(base_ps=510.0).read([(0, 0, 0)], 500.0), 500.0) == 0
    assert search.first_past(FakeLine().read([(0, 0, 0)], 500.0), 500.0) is None


def test_first_past_leaves_out_lost_codes_and_other_fine_codes():
    fake = FakeLine(lost_from=7)
    probes = fake.read([(0, 0, 0), (6, 0, 0), (7, 0, 0), (6, 127, 0)], 500.0)
    assert search.first_past(probes, 500.0) is None


# the transistor reader

def test_line_reader_holds_every_code_and_one_dac(monkeypatch):
    calls = []

    def read_codes(setup, name, steps, dac=0, start_cycles=0):
        calls.append((name, steps, dac, start_cycles))
        return []

    monkeypatch.setattr(search.line, "read_codes", read_codes)
    read = search.line_reader(None, hold_scale=2.0, start=2)
    read([(0, 0, 0, 555.6, 3), (4, 0, 0, 500.0, 12)])
    assert calls == [("search_1", [(0, 0, 555.6, 6), (4, 0, 500.0, 24)], 0, 2)]
    with pytest.raises(line.MeasureError):
        read([(0, 0, 0, 500.0, 3), (4, 0, 64, 500.0, 3)])
