#!/usr/bin/env python3
"""Search bench: the band search from reset on the logic's mirror, fed by the line on transistors."""

import argparse
import copy
import dataclasses
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line  # noqa: E402
from line import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as logic  # noqa: E402

PERIODS_PS = {"1g8": 1e3 / 1.8, "2g0": 500.0, "2g2": 1e3 / 2.2}
GHZ = {"1g8": "1.8", "2g0": "2.0", "2g2": "2.2"}

# Three periods a code read the same taps as eight at every code that passed its edge (ss, 2.0
# GHz, coarse 0 to 20 in steps of 4), with the delays 0.9 ps apart up to 16 and 3.2 ps at 20,
# next to the codes that lose their edge. With the three periods in turn at each code of one run
# the taps were those of the runs at one period and the delays within 0.9 ps. A run's first code
# gets the line bench's six periods of start on top, because after two it read coarse 4 at 2.2
# GHz as a long line.
HOLD_CYCLES = 3
START_CYCLES = line.BAND_START_CYCLES
# A code that loses its edge settles later. At ss coarse 32 read 01110000 three periods after a
# step from 0, and kept 01111111 from the fourth period to the fortieth at 2.0 GHz and 01111011
# from the sixth at 1.8 GHz. Such a code is read again on its own, held this long, and the codes
# after it in its run are dropped. A code above one that lost its edge is read that way at once.
LOST_HOLD_CYCLES = 12
# codes read ahead in one run, before any delay is known and after
FIRST_READ_AHEAD = 4
READ_AHEAD = 8
CYCLE_LIMIT = 2000
TAPS = 8
ENDS = {logic.PLACE: "place", logic.TOO_FAST: "too_fast", logic.TOO_SLOW: "too_slow"}
# The first run has no reading to go by, so its read-ahead takes the line as short
SHORT_GUESS = "00000111"


def word(taps):
    """The snapshot word of a reading, tap k at bit k - 1."""
    return sum(int(bit) << k for k, bit in enumerate(taps))


def edge_inside(taps):
    """A 1 followed by a 0 toward tap 8: the previous input edge is still inside the line."""
    value = word(taps)
    return bool(value & ~(value >> 1) & 0x7F)


def checked(readings, steps):
    """The readings of one run, one for each (coarse, fine, dac, period_ps, hold) step in order,
    or MeasureError for one that is missing, belongs to another step or is garbled."""
    if len(readings) != len(steps):
        raise MeasureError(f"{len(readings)} readings came back for {len(steps)} codes")
    for reading, (coarse, fine, dac, period_ps, _) in zip(readings, steps):
        if reading is None:
            raise MeasureError(f"no reading came back for coarse {coarse}, fine {fine}, DAC {dac}")
        if ((reading.coarse, reading.fine, reading.dac) != (coarse, fine, dac)
                or not math.isclose(reading.period_ps, period_ps, abs_tol=1e-6)):
            raise MeasureError(f"a reading of coarse {reading.coarse}, fine {reading.fine}, DAC {reading.dac} at "
                               f"{reading.period_ps} ps came back for coarse {coarse}, fine {fine}, DAC {dac} at "
                               f"{period_ps} ps")
        taps = reading.taps
        if taps is not None and (not isinstance(taps, str) or len(taps) != TAPS or set(taps) - {"0", "1"}):
            raise MeasureError(f"coarse {coarse}: the taps read {taps!r}, not {TAPS} bits")
        delay = reading.delay_ps
        if delay is not None and (not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0):
            raise MeasureError(f"coarse {coarse}: the delay reads {delay!r}")
    return readings


def lost(reading):
    return reading.delay_ps is None or reading.taps is None


def lost_below(code, known, slow):
    """True when a lower coarse code at the same fine and DAC codes lost its edge."""
    coarse, fine, dac = code
    lower = [c for c, reading in known.items() if lost(reading)] + list(slow)
    return any((f, d) == (fine, dac) and c < coarse for c, f, d in lower)


def ideal_taps(delay_ps, period_ps):
    """Taps 1 to 8 at a ref edge for equal stages and half-period pulses."""
    return "".join("1" if (-k * delay_ps / TAPS) % period_ps < period_ps / 2 else "0" for k in range(1, TAPS + 1))


def predicted_delay(code, known):
    """Delay at (coarse, fine, dac) from the measured coarse codes at the same fine and DAC codes,
    interpolated or extended along the nearest pair; None with fewer than two."""
    coarse, fine, dac = code
    points = sorted((c, reading.delay_ps) for (c, f, d), reading in known.items()
                    if (f, d) == (fine, dac) and reading.delay_ps is not None)
    if len(points) < 2:
        return None
    if coarse <= points[0][0]:
        (low, low_delay), (high, high_delay) = points[:2]
    elif coarse >= points[-1][0]:
        (low, low_delay), (high, high_delay) = points[-2:]
    else:
        (low, low_delay), (high, high_delay) = next(pair for pair in zip(points, points[1:]) if pair[1][0] >= coarse)
    return low_delay + (high_delay - low_delay) * (coarse - low) / (high - low)


# Plant

class Search:
    """The mirror from reset, with the code that stood on the line in the cycle before.

    A snapshot reaches the logic on the edge after the cycle whose tap 0 edge took it, as in the
    model's plant. Detector decisions play no part in the search, and none are fed.
    """

    def __init__(self, parameters):
        self.mirror = logic.LogicMirror(parameters)
        self.pending = None
        self.cycle = 0

    def asks(self):
        """The code whose reading the next edge takes, or None when that edge does the same with
        every snapshot word."""
        if self.pending is None:
            return None
        first = None
        for snap in range(1 << TAPS):
            trial = copy.copy(self.mirror)
            trial.clock(False, False, snap)
            if first is None:
                first = vars(trial)
            elif vars(trial) != first:
                return self.pending
        return None

    def check_decisions(self):
        outcomes = []
        for early, late in ((False, False), (True, False), (False, True)):
            trial = copy.copy(self.mirror)
            trial.clock(early, late, 0)
            outcomes.append(vars(trial))
        if any(outcome != outcomes[0] for outcome in outcomes[1:]):
            raise MeasureError(f"the mirror in state {logic.STATE_NAMES[self.mirror.state]} takes the detector's "
                               "decisions, which this bench does not feed")

    def clock(self, snap):
        on_line = (self.mirror.coarse, self.mirror.fine, self.mirror.trk)
        self.mirror.clock(False, False, snap)
        self.pending = on_line
        self.cycle += 1

    @property
    def end(self):
        return ENDS.get(self.mirror.state)


def ahead(search, first, known, slow, fallback, period_ps, count, limit):
    """The codes that the search would ask for from first on, as long as they climb at one DAC
    code and stay below any code that lost its edge, at most count of them. A reading not made
    yet is guessed from the measured delays, or taken as fallback where they give no guess."""
    def guess(code):
        delay = predicted_delay(code, known)
        return fallback if delay is None else ideal_taps(delay, period_ps)

    trial = copy.deepcopy(search)
    assumed = {code: reading.taps for code, reading in known.items()}
    assumed[first] = guess(first)
    codes = [first]
    while len(codes) < count and trial.cycle < limit and trial.end is None:
        code = trial.asks()
        snap = 0
        if code is not None:
            if code not in assumed:
                if code[2] != first[2] or code[:2] <= codes[-1][:2] or lost_below(code, known, slow):
                    break
                codes.append(code)
                assumed[code] = guess(code)
            if assumed[code] is None:
                break
            snap = word(assumed[code])
        trial.clock(snap)
    return codes


@dataclasses.dataclass
class Case:
    period_ps: float
    probes: list
    end: str
    band: int | None
    cycles: int
    runs: int
    codes_read: int

    @property
    def lost_probes(self):
        return sum(lost(probe) for probe in self.probes)

    @property
    def tap0_stops(self):
        return sum(probe.taps is None for probe in self.probes)


def search_case(period_ps, parameters, limit=CYCLE_LIMIT):
    """The search from reset at one input period, as a generator. It yields (codes, hold), the
    (coarse, fine, dac) codes to read in one run with each held hold periods, takes back their
    readings in order, fewer where the run dropped the codes after a lost one, and returns the Case.

    A code is read once, with the codes that the search would climb to next, and a reading joins
    the probes when the mirror asks for it. A code that loses its edge is read again alone with
    the longer hold, and so is any code above it. The case ends when the mirror leaves the
    search, at a probe that stopped tap 0, or after limit logic cycles.
    """
    search = Search(parameters)
    known, probes, slow = {}, [], set()
    runs = read_count = 0
    while search.cycle < limit:
        search.check_decisions()
        code = search.asks()
        snap = 0
        if code is not None:
            while code not in known:
                if code in slow or lost_below(code, known, slow):
                    codes, hold = [code], LOST_HOLD_CYCLES
                else:
                    count = FIRST_READ_AHEAD if predicted_delay(code, known) is None else READ_AHEAD
                    fallback = probes[-1].taps if probes else SHORT_GUESS
                    codes, hold = ahead(search, code, known, slow, fallback, period_ps, count, limit), HOLD_CYCLES
                readings = yield codes, hold
                runs += 1
                read_count += len(readings)
                for each, reading in zip(codes, readings):
                    if lost(reading) and hold < LOST_HOLD_CYCLES:
                        slow.add(each)
                        break
                    known[each] = reading
            reading = known[code]
            probes.append(reading)
            if reading.taps is None:
                return Case(period_ps, probes, "tap0_stop", None, search.cycle, runs, read_count)
            snap = word(reading.taps)
        search.clock(snap)
        if search.end is not None:
            band = search.mirror.coarse_target if search.end == "place" else None
            return Case(period_ps, probes, search.end, band, search.cycle, runs, read_count)
    return Case(period_ps, probes, "cycle_limit", None, search.cycle, runs, read_count)


def run_cases(read, periods, parameters, limit=CYCLE_LIMIT):
    """The searches at the periods {tag: period_ps} side by side, closed by read(steps), which
    returns a reading for each (coarse, fine, dac, period_ps, hold) step of one run. Returns the
    cases {tag: Case} and the count of runs.

    In each round the requests of every case share one run in ascending codes, at one DAC code,
    and the readings after the first step that lost its edge are dropped, because the line may
    not have recovered. A request held for a lost code runs on its own.
    """
    cases, waiting = {}, {}
    generators = {tag: search_case(period, parameters, limit) for tag, period in periods.items()}

    def advance(tag, readings):
        try:
            waiting[tag] = generators[tag].send(readings)
        except StopIteration as stop:
            cases[tag] = stop.value
            waiting.pop(tag, None)

    for tag in generators:
        advance(tag, None)
    runs = 0
    while waiting:
        alone = [tag for tag, (_, hold) in waiting.items() if hold == LOST_HOLD_CYCLES]
        dac = next(iter(waiting.values()))[0][0][2]
        group = alone[:1] or [tag for tag, (codes, _) in waiting.items() if codes[0][2] == dac]
        # the longer period first at a code, as in the check of the hold
        steps = sorted((((*code, periods[tag], waiting[tag][1]), tag) for tag in group for code in waiting[tag][0]),
                       key=lambda step: (step[0][0], step[0][1], -step[0][3]))
        plain = [step for step, _ in steps]
        readings = checked(read(plain), plain)
        runs += 1
        kept = {tag: [] for tag in group}
        for (_, tag), reading in zip(steps, readings):
            kept[tag].append(reading)
            if lost(reading):
                break
        for tag in group:
            advance(tag, kept[tag])
    return {tag: cases[tag] for tag in periods}, runs


def run_case(read, period_ps, parameters, limit=CYCLE_LIMIT):
    """One search alone, with read(steps) as for run_cases."""
    cases, _ = run_cases(read, {"alone": period_ps}, parameters, limit)
    return cases["alone"]


def first_past(probes, period_ps):
    """The first coarse code at fine 0 and DAC 0 whose delay exceeds the period, where the probes'
    own delays settle it: code 0 past the period, or a code past it with the code below measured
    short of it. None otherwise."""
    delays = {probe.coarse: probe.delay_ps for probe in probes
              if probe.fine == 0 and probe.dac == 0 and probe.delay_ps is not None}
    past = sorted(code for code, delay in delays.items() if delay > period_ps)
    if not past:
        return None
    if past[0] == 0 or past[0] - 1 in delays:
        return past[0]
    return None


def figures(cases):
    """The bench's figures from the cases, {tag: Case}, of every period."""
    result = {
        "search_lost_probes": sum(case.lost_probes for case in cases.values()),
        "search_tap0_stops": sum(case.tap0_stops for case in cases.values()),
        "search_ended_in_place": sum(case.end == "place" for case in cases.values()),
    }
    for tag, case in cases.items():
        if case.band is not None:
            result[f"search_band_{tag}"] = case.band
    return result


def report(tag, case, out=print):
    period = case.period_ps
    out(f"* {GHZ[tag]} GHz ({period:.1f} ps), probes in order")
    out("*   coarse fine  DAC  delay_ps  taps 1-8  reading")
    for probe in case.probes:
        delay = "lost" if probe.delay_ps is None else f"{probe.delay_ps:.1f}"
        if probe.taps is None:
            taps, reading = "-", "tap 0 stopped"
        else:
            taps, reading = probe.taps, "1 then 0 (long)" if edge_inside(probe.taps) else "no 1 then 0 (short)"
        out(f"*   {probe.coarse:6d} {probe.fine:4d} {probe.dac:4d} {delay:>9}  {taps:>8}  {reading}")
    band = "no band" if case.band is None else f"band {case.band}"
    out(f"* {GHZ[tag]} GHz: ended in {case.end} after {case.cycles} logic cycles, {band}")
    first = first_past(case.probes, period)
    if first is None:
        out(f"* {GHZ[tag]} GHz: the probes' delays do not settle the first code past {period:.1f} ps")
    else:
        agrees = "" if case.band is None else (", as the band" if first == case.band else ", not the band")
        out(f"* {GHZ[tag]} GHz: first code past {period:.1f} ps from the probes' delays: {first}{agrees}")
    out(f"* {GHZ[tag]} GHz: {len(case.probes)} probes, {case.lost_probes} lost, {case.tap0_stops} with tap 0 "
        f"stopped, {case.codes_read} codes read in {case.runs} runs")


# Transistor reader

def line_reader(setup, hold_scale=1.0, start=START_CYCLES):
    """read for run_cases: one line run a call, from steps (coarse, fine, dac, period_ps, hold).
    The probe codes are applied directly, so the codes that the coarse slew passes between them
    are not simulated. hold_scale lengthens every hold, to check the counts."""
    runs = []

    def read(steps):
        dacs = {dac for _, _, dac, _, _ in steps}
        if len(dacs) != 1:
            raise MeasureError(f"one run holds one DAC code, not {sorted(dacs)}")
        runs.append(steps)
        cycles = [(coarse, fine, period_ps, round(hold * hold_scale)) for coarse, fine, _, period_ps, hold in steps]
        return line.read_codes(setup, f"search_{len(runs)}", cycles, dac=dacs.pop(), start_cycles=start)

    return read


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--hold-scale", type=float, default=1.0,
                        help="every hold this many times as long, to check the counts")
    parser.add_argument("--only", choices=sorted(PERIODS_PS), action="append", help="one input period alone")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "search" / args.corner)
    setup = sim.setup(folder.resolve(), args.corner)
    try:
        parameters = logic.Parameters.from_rtl()
    except ValueError as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        return 1
    if args.hold_scale != 1.0:
        print(f"* every hold {args.hold_scale:g} times as long as the bench's own")
    print(f"* corner {setup.corner}; the probe codes are applied directly, not through the coarse slew of "
          f"{parameters.coarse_slew} codes a logic cycle")

    periods = {tag: PERIODS_PS[tag] for tag in args.only or PERIODS_PS}
    try:
        cases, runs = run_cases(line_reader(setup, args.hold_scale), periods, parameters)
    except (sim.SimError, MeasureError) as error:
        print(f"search bench failed: {error}", file=sys.stderr)
        return 1
    for tag in periods:
        report(tag, cases[tag])
    print(f"* {runs} line runs in all")
    for name, value in figures(cases).items():
        print(f"{name} = {value}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
