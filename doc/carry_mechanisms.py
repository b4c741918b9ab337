#!/usr/bin/env python3
"""Tap 8 across a carry for four carry mechanisms, in the model with vddl's lag."""

import argparse
import bisect
import csv
import dataclasses
import json
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402
from model import carry  # noqa: E402

STAGES = carry.STAGES
EDGES_PER_CYCLE = model.REF_PER_LOGIC
START_CYCLE = 3
SETTLE_CYCLES = 24
SEEN_EDGES = 2
STAGED_WAIT_CYCLES = 4
CODE_DELAY_SHARES = (0.0, 0.25, 0.5, 0.75)
MOVE_ERRORS = (0, -1, 1, -2, 2)
SHAPE_RATIOS = (0.5, 0.7, 1.0, 1.4, 2.0)
TRACK_TAUS_NS = (10.0, 30.0, 100.0)
TRACK_STEPS_PS = (1.0, 2.0, 3.0, 5.0)
SLOW_LOOP_CYCLES = (4, 16)

CORNERS = {
    "tt_0v70_25c": "tests/cases/loop_step_tt.json",
    "ss_0v665_105c": "tests/cases/loop_step_ss.json",
    "ff_0v735_m40c": "tests/cases/loop_step_ff.json",
}
TAU_FILE = "model/vddl_time_constants.csv"


class StudyError(ValueError):
    pass


# Inputs

@dataclasses.dataclass
class Corner:
    name: str
    grid: list
    taus: model.TauTable
    band: int
    rows: list


def read_taus(path, corner):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no vddl time constants at {path}")
    rows = []
    with open(path, newline="") as file:
        lines = (line for line in file if line.strip() and not line.lstrip().startswith("#"))
        reader = csv.DictReader(lines)
        if reader.fieldnames is None or not {"corner", "coarse", "fine", "direction", "tau_ps"} <= set(reader.fieldnames):
            raise StudyError(f"{path} needs the columns corner, coarse, fine, direction, tau_ps")
        for number, row in enumerate(reader, start=2):
            if row["corner"] != corner:
                continue
            try:
                rows.append((int(row["coarse"]), int(row["fine"]), int(row["direction"]), float(row["tau_ps"])))
            except (TypeError, ValueError) as error:
                raise StudyError(f"{path} row {number}: {error}") from None
    if not rows:
        raise StudyError(f"{path} has no time constants at {corner}")
    try:
        return model.TauTable(rows)
    except model.TableError as error:
        raise StudyError(f"{path}: {error}") from None


def read_line(path):
    """Line table rows (coarse, fine, delay) and the lock band of a loop bench step record."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no line table at {path}")
    try:
        record = json.loads(path.read_text())
        rows = [(int(c), int(f), float(d)) for c, f, d in record["table"]]
        band = int(record["coarse"])
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: not a line table ({error})") from None
    return rows, band


def load_corner(name, line_path=None, tau_path=None):
    line_path = Path(line_path) if line_path else ROOT / CORNERS.get(name, f"tests/cases/loop_step_{name}.json")
    rows, band = read_line(line_path)
    taus = read_taus(tau_path or ROOT / TAU_FILE, name)
    try:
        grid = model.LineTable(rows).filled().grid()
    except model.TableError as error:
        raise StudyError(f"{line_path}: {error}") from None
    return Corner(name, grid, taus, band, rows)


# Line with a stage-by-stage bank and a shared vddl

@dataclasses.dataclass(frozen=True)
class Step:
    """A change of size from time_ps, at once or as a first-order edge of time constant tau_ps."""
    time_ps: float
    size: float
    tau_ps: float = 0.0

    def at(self, time_ps):
        if time_ps < self.time_ps:
            return 0.0
        if self.tau_ps <= 0:
            return self.size
        return self.size * (1 - math.exp(-(time_ps - self.time_ps) / self.tau_ps))


class Vddl:
    """vddl kept as the delay it gives when settled, in one coarse code's row.

    Every new fine code starts a relaxation toward its own delay with the time constant at that
    code in the move's direction, from wherever the last one had got to.
    """

    def __init__(self, row, taus, coarse, fine):
        self.row, self.taus, self.coarse = row, taus, coarse
        self.code = fine
        self.times = [-math.inf]
        self.segments = [(row[fine], row[fine], 1.0)]

    def delay_at(self, time_ps):
        index = bisect.bisect_right(self.times, time_ps) - 1
        start, target, tau = self.segments[index]
        if start == target:
            return target
        return target + (start - target) * math.exp(-(time_ps - self.times[index]) / tau)

    def fine_at(self, time_ps):
        return model.row_fine(self.row, self.delay_at(time_ps))

    def command(self, time_ps, fine):
        fine = min(max(int(fine), 0), model.FINE_CODES - 1)
        if fine == self.code:
            return
        if time_ps < self.times[-1]:
            raise StudyError("fine codes must be given in time order")
        tau = self.taus.tau_ps(self.coarse, fine, 1 if fine > self.code else -1)
        self.segments.append((self.delay_at(time_ps), self.row[fine], tau))
        self.times.append(time_ps)
        self.code = fine


class Line:
    """Eight counted stages, each at a coarse code of its own (fractional while a shaped edge is
    under way), all on one vddl, with an optional tracking element that adds delay to every
    stage alike."""

    def __init__(self, grid, taus, coarse, fine, reference_coarse=None):
        self.grid = grid
        self.coarse = coarse
        reference = coarse if reference_coarse is None else reference_coarse
        self.vddl = Vddl(grid[reference], taus, reference, fine)
        self.bank = [[] for _ in range(STAGES)]
        self.tracking = []

    def stage_ps(self, stage, time_ps):
        fine = self.vddl.fine_at(time_ps)
        code = self.coarse + sum(step.at(time_ps) for step in self.bank[stage])
        low = min(max(int(math.floor(code)), 0), model.COARSE_CODES - 1)
        part = code - low
        delay = model.row_delay(self.grid[low], fine)
        if part > 0 and low + 1 < model.COARSE_CODES:
            delay += part * (model.row_delay(self.grid[low + 1], fine) - delay)
        delay += sum(step.at(time_ps) for step in self.tracking)
        return delay / STAGES

    def arrival_ps(self, launch_ps):
        """As model/carry.py: each stage takes the line's state at the middle of the edge's pass."""
        time = launch_ps
        for stage in range(STAGES):
            guess = self.stage_ps(stage, time)
            time += self.stage_ps(stage, time + guess / 2)
        return time


# Loop

def fine_step_ps(row, fine, direction):
    fine = min(max(fine, 0), model.FINE_CODES - 1)
    other = min(max(fine + direction, 0), model.FINE_CODES - 1)
    return abs(row[other] - row[fine])


def loop_move(row, fine, error_ps, pending=0):
    """One fine code a logic cycle toward lock, and none while a code would not bring tap 8
    nearer.

    error_ps is seen two cycles late, so the codes that the loop itself moved in between
    (pending, signed) are taken off it first. Without that the loop overshoots by the latency
    and swings by two codes, and we leave the bang-bang loop's dither out on purpose, so that
    what remains is the carry's own excursion.
    """
    for _ in range(abs(pending)):
        sign = 1 if pending > 0 else -1
        error_ps -= sign * fine_step_ps(row, fine - sign, sign)
        fine -= sign
    fine += pending
    direction = 1 if error_ps > 0 else -1
    step = fine_step_ps(row, fine, direction)
    return direction if step > 0 and abs(error_ps) > step / 2 else 0


# Mechanisms

@dataclasses.dataclass(frozen=True)
class CarrySpec:
    """A carry from (coarse, fine) whose coarse half moves by direction (+1 adds delay)."""
    name: str
    direction: int
    coarse: int
    fine: int


def exact_move(grid, spec, added_ps=None):
    """The whole fine move (codes, positive) that best cancels the coarse unit, or added_ps of
    delay from a tracking element when given."""
    start = grid[spec.coarse][spec.fine]
    row = grid[spec.coarse] if added_ps is not None else grid[spec.coarse + spec.direction]
    added = added_ps if added_ps is not None else 0.0
    moves = range(model.FINE_CODES)
    reachable = [move for move in moves if 0 <= spec.fine - spec.direction * move < model.FINE_CODES]
    return min(reachable, key=lambda move: (abs(row[spec.fine - spec.direction * move] + added - start), move))


def rounded(value):
    return int(math.floor(value + 0.5))


def staged_targets(grid, spec, total, error, split):
    """Fine move (codes, from the start) after each of the eight steps of a staged carry.

    split "delay" takes for every step the code that holds the line's delay with that many
    stages moved, plus that step's share of the move error. split "code" moves an eighth of the
    learned move in codes, which the fine curve's bend turns into unequal eighths of delay.
    """
    if split == "code":
        return [rounded(step * total / STAGES) for step in range(STAGES + 1)]
    start = grid[spec.coarse][spec.fine]
    before, after = grid[spec.coarse], grid[spec.coarse + spec.direction]
    targets = [0]
    for moved in range(1, STAGES + 1):
        def miss(move):
            fine = spec.fine - spec.direction * move
            return abs((moved * after[fine] + (STAGES - moved) * before[fine]) / STAGES - start)
        reachable = [move for move in range(model.FINE_CODES) if 0 <= spec.fine - spec.direction * move < model.FINE_CODES]
        targets.append(min(reachable, key=lambda move: (miss(move), move)) + rounded(moved * error / STAGES))
    return targets


@dataclasses.dataclass(frozen=True)
class Mechanism:
    """kind is "together" (a), "staged" (b), "shaped" (c) or "tracking" (d)."""
    kind: str
    wait_cycles: int = STAGED_WAIT_CYCLES
    shape_ratio: float = 1.0
    track_tau_ns: float = 30.0
    track_ps: float = 1.0
    spread: bool = True
    loop_every: int = 1
    split: str = "delay"

    def label(self):
        slower = f", loop a code every {self.loop_every} cycles" if self.loop_every > 1 else ""
        if self.kind == "together":
            return "a, both halves on one edge"
        if self.kind == "staged":
            split = ", eighths of the move in codes" if self.split == "code" else ""
            return f"b, staged, {self.wait_cycles} cycles a step{split}{slower}"
        if self.kind == "shaped":
            return f"c, shaped edge, τ_shape/τ_vddl {self.shape_ratio:g}"
        spread = "fine move along the exponential" if self.spread else "no fine move"
        return f"d, tracking {self.track_ps:g} ps, τ {self.track_tau_ns:g} ns, {spread}{slower}"


def validate(mechanism):
    if mechanism.kind not in ("together", "staged", "shaped", "tracking"):
        raise StudyError(f"unknown mechanism {mechanism.kind}")
    if mechanism.loop_every < 1:
        raise StudyError(f"the loop must act every cycle or less often, not every {mechanism.loop_every}")
    if mechanism.split not in ("delay", "code"):
        raise StudyError(f"unknown split of a staged move: {mechanism.split}")
    if mechanism.kind == "staged" and mechanism.wait_cycles < 1:
        raise StudyError(f"a staged carry needs a wait of a cycle or more, not {mechanism.wait_cycles}")
    if mechanism.kind == "shaped" and not (math.isfinite(mechanism.shape_ratio) and mechanism.shape_ratio > 0):
        raise StudyError(f"bad shaping ratio {mechanism.shape_ratio}")
    if mechanism.kind == "tracking":
        if not (math.isfinite(mechanism.track_tau_ns) and mechanism.track_tau_ns > 0):
            raise StudyError(f"bad tracking time constant {mechanism.track_tau_ns} ns")
        if not (math.isfinite(mechanism.track_ps) and mechanism.track_ps > 0):
            raise StudyError(f"bad tracking step {mechanism.track_ps} ps")


def plan(mechanism, corner, spec, error, period_ps, share):
    """The line, the fine moves by logic cycle {cycle: codes, signed} and the run's length in
    cycles. error adds codes to the learned move, positive when it overshoots."""
    validate(mechanism)
    grid, taus = corner.grid, corner.taus
    start = START_CYCLE
    moves = {}

    def when(cycle):
        return (cycle * EDGES_PER_CYCLE + share) * period_ps

    if mechanism.kind == "tracking":
        line = Line(grid, taus, spec.coarse, spec.fine)
        line.tracking.append(Step(when(start), spec.direction * mechanism.track_ps, mechanism.track_tau_ns * 1e3))
        length = start + math.ceil(8 * mechanism.track_tau_ns * 1e3 / (EDGES_PER_CYCLE * period_ps)) + SETTLE_CYCLES
        if mechanism.spread:
            total = exact_move(grid, spec, spec.direction * mechanism.track_ps) + error
            done = 0
            for cycle in range(start, length):
                middle = (cycle - start + 0.5) * EDGES_PER_CYCLE * period_ps
                wanted = rounded(total * (1 - math.exp(-middle / (mechanism.track_tau_ns * 1e3))))
                if cycle == length - SETTLE_CYCLES:
                    wanted = total
                if wanted != done:
                    moves[cycle] = -spec.direction * (wanted - done)
                    done = wanted
        return line, moves, length

    after = spec.coarse + spec.direction
    if not 0 <= after < model.COARSE_CODES:
        raise StudyError(f"no coarse code beyond {spec.coarse}")
    total = exact_move(grid, spec) + error
    line = Line(grid, taus, spec.coarse, spec.fine, reference_coarse=after)

    if mechanism.kind == "staged":
        targets = staged_targets(grid, spec, total, error, mechanism.split)
        for stage in range(STAGES):
            cycle = start + stage * mechanism.wait_cycles
            line.bank[stage].append(Step(when(cycle), spec.direction))
            share_of_move = targets[stage + 1] - targets[stage]
            if share_of_move:
                moves[cycle] = -spec.direction * share_of_move
        return line, moves, start + STAGES * mechanism.wait_cycles + SETTLE_CYCLES

    shape = 0.0
    if mechanism.kind == "shaped":
        target = min(max(spec.fine - spec.direction * total, 0), model.FINE_CODES - 1)
        shape = mechanism.shape_ratio * taus.tau_ps(after, target, -spec.direction)
    for stage in range(STAGES):
        line.bank[stage].append(Step(when(start), spec.direction, shape))
    moves[start] = -spec.direction * total
    return line, moves, start + SETTLE_CYCLES


def run(mechanism, corner, spec, error=0, share=0.0, loop=True, period_ps=None):
    """Signed worst excursion (ps) of tap 8 across the carry, positive when tap 8 is early, and
    the edges [(arrival, error)].

    The line is locked at the carry's first codes, so the period is their delay unless given.
    Every change falls share of a period after the first tap 0 edge of its logic cycle. The
    loop acts from cycle to cycle on the mean error of the last SEEN_EDGES edges of the cycle
    before last, which vddl's lag has mostly left. It holds in a cycle with a planned fine move
    and in the cycle after, whose decisions were made before the move.
    """
    if not 0 <= spec.fine < model.FINE_CODES or not 0 <= spec.coarse < model.COARSE_CODES:
        raise StudyError(f"codes out of range: coarse {spec.coarse} fine {spec.fine}")
    period = corner.grid[spec.coarse][spec.fine] if period_ps is None else period_ps
    line, moves, length = plan(mechanism, corner, spec, error, period, share)
    change = (START_CYCLE * EDGES_PER_CYCLE + share) * period
    fine = spec.fine
    by_cycle = {}
    loop_moves = {}
    edges = []

    for cycle in range(length):
        time = (cycle * EDGES_PER_CYCLE + share) * period
        step = moves.get(cycle, 0)
        planned = cycle in moves or cycle - 1 in moves
        if loop and not planned and cycle - 2 in by_cycle and cycle % mechanism.loop_every == 0:
            seen = sum(by_cycle[cycle - 2][-SEEN_EDGES:]) / SEEN_EDGES
            loop_moves[cycle] = loop_move(line.vddl.row, fine + step, seen, loop_moves.get(cycle - 1, 0))
            step += loop_moves[cycle]
        if step:
            fine = min(max(fine + step, 0), model.FINE_CODES - 1)
            line.vddl.command(time, fine)
        if cycle >= 1:
            errors = []
            for launch in range((cycle - 1) * EDGES_PER_CYCLE, cycle * EDGES_PER_CYCLE):
                arrival = line.arrival_ps(launch * period)
                errors.append(round(arrival / period) * period - arrival)
                edges.append((arrival, errors[-1]))
            by_cycle[cycle - 1] = errors

    ahead = [value for arrival, value in edges if arrival < change]
    following = [value for arrival, value in edges if arrival >= change]
    if len(ahead) < 2 or not following:
        raise StudyError("too few tap 8 edges on one side of the carry")
    mean = sum(ahead) / len(ahead)
    return max((value - mean for value in following), key=abs), edges


# Carries of the study

BIT_MARGIN = 4


def lock_bands(grid, periods_ps=(1e3 / 2.2, 1e3 / 1.8)):
    """Lowest and highest coarse code whose fine range holds a period of the input's range."""
    codes = [c for c in range(model.COARSE_CODES) for period in periods_ps if grid[c][0] <= period <= grid[c][-1]]
    if not codes:
        raise StudyError("no coarse code holds the 1.8 to 2.2 GHz periods")
    return min(codes), max(codes)


def largest_boundary(grid):
    """The coarse code just below the largest bit boundary within BIT_MARGIN codes of the
    1.8 to 2.2 GHz lock bands."""
    low, high = lock_bands(grid)
    codes = range(max(low - BIT_MARGIN, 1), min(high + BIT_MARGIN, model.COARSE_CODES - 1) + 1)
    upper = max(codes, key=lambda code: ((code & -code), -code))
    return upper - 1


# The glitch bench's carries as they stood when the study ran, kept here since the bench no
# longer carries: four carries from codes whose delay at the carry's fine code is nearest T, and
# the logic's first fine move after a carry (16 codes up, 64 down).
STUDY_PERIOD_PS = 500.0
BOOT_FINE = 64
CARRY_MOVE_UP = 16
CARRY_MOVE_DOWN = 64


@dataclasses.dataclass(frozen=True)
class GlitchCarry:
    direction: str
    fine: int
    code_delay_ps: int
    coarse: int = None
    period_ps: float = STUDY_PERIOD_PS

    @property
    def name(self):
        return f"carry_{self.direction}_{self.code_delay_ps}"


GLITCH_CARRIES = [GlitchCarry("up", 124, 0), GlitchCarry("down", 3, 125), GlitchCarry("up", 124, 250),
                  GlitchCarry("down", 3, 375)]


def glitch_presets(corner, period_ps=STUDY_PERIOD_PS):
    """Coarse codes for the carries up and down and for the boot: the delay at the carry's fine
    code nearest T, a coarse step taken from the fine 0 delays past the band."""
    rows = corner.rows
    band = corner.band
    curve = sorted((fine, delay) for coarse, fine, delay in rows if coarse == band)
    zeros = {coarse: delay for coarse, fine, delay in rows if fine == 0}
    if len(curve) < 3:
        raise StudyError(f"the band {band} has {len(curve)} fine codes measured")
    steps = [zeros[c + 1] - zeros[c] for c in sorted(zeros) if c + 1 in zeros and c >= band]
    if not steps:
        raise StudyError("no coarse step measured near the band")
    fines = [fine for fine, _ in curve]
    delays = [delay for _, delay in curve]
    chosen = {}
    for direction, end in (("up", 124), ("down", 3), ("lock", BOOT_FINE)):
        delay = interpolate(end, fines, delays)
        shift = round((period_ps - delay) / steps[0])
        chosen[direction] = band + min(max(shift, -band), 62 - band)
    return chosen


def interpolate(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x)
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])


def predicted_codes(planned, coarse):
    """Codes before and after a carry, with the logic's first fine move in its direction."""
    if planned.direction == "up":
        return (coarse, planned.fine), (coarse + 1, planned.fine - CARRY_MOVE_UP)
    return (coarse, planned.fine), (coarse - 1, planned.fine + CARRY_MOVE_DOWN)


def study_carries(corner):
    """The glitch bench's carries (up from fine 124, down from fine 3 at its preset codes), the
    ends of the logic's carry margin and the largest bit boundary near the lock bands."""
    chosen = glitch_presets(corner)
    boundary = largest_boundary(corner.grid)
    return [
        CarrySpec(f"glitch up, coarse {chosen['up']}", 1, chosen["up"], 124),
        CarrySpec(f"glitch down, coarse {chosen['down']}", -1, chosen["down"], 3),
        CarrySpec("margin up, fine 119", 1, chosen["up"], 119),
        CarrySpec("margin up, fine 127", 1, chosen["up"], 127),
        CarrySpec("margin down, fine 8", -1, chosen["down"], 8),
        CarrySpec("margin down, fine 0", -1, chosen["down"], 0),
        CarrySpec(f"boundary up, {boundary} to {boundary + 1}", 1, boundary, 124),
        CarrySpec(f"boundary down, {boundary + 1} to {boundary}", -1, boundary + 1, 3),
    ]


def study_mechanisms():
    found = [Mechanism("together"), Mechanism("staged", wait_cycles=1), Mechanism("staged")]
    found += [Mechanism("staged", split="code")]
    found += [Mechanism("staged", wait_cycles=wait, loop_every=16) for wait in (4, 16)]
    found += [Mechanism("shaped", shape_ratio=ratio) for ratio in SHAPE_RATIOS]
    found += [Mechanism("tracking", track_tau_ns=tau, track_ps=step, spread=spread)
              for spread in (False, True) for tau in TRACK_TAUS_NS for step in TRACK_STEPS_PS]
    found += [Mechanism("tracking", track_tau_ns=tau, track_ps=step, spread=False, loop_every=every)
              for every in SLOW_LOOP_CYCLES for tau in TRACK_TAUS_NS[1:] for step in (2.0, 5.0)]
    return found


# Study

def largest(values):
    return max(values, key=abs)


def worst(corner, mechanism, specs):
    """Signed worst excursion by direction and move error group: {(direction, group): ps},
    group 0 for the exact move, 1 for one code either way and 2 for two."""
    shares = (0.0,) if mechanism.kind == "tracking" else CODE_DELAY_SHARES
    errors = (0,) if mechanism.kind == "tracking" and not mechanism.spread else MOVE_ERRORS
    found = {}
    for spec in specs:
        for error in errors:
            for share in shares:
                excursion, _ = run(mechanism, corner, spec, error, share)
                found.setdefault((spec.direction, abs(error)), []).append(excursion)
    result = {key: largest(values) for key, values in found.items()}
    for direction in (1, -1):
        for group in (1, 2):
            result.setdefault((direction, group), result[(direction, 0)])
    return result


def study_one(job):
    corner_name, mechanism = job
    corner = load_corner(corner_name)
    return corner_name, mechanism, worst(corner, mechanism, study_carries(corner))


def model_bench_check(corner):
    """Mechanism a through model/carry.py at the glitch bench's carries with the logic's first
    moves, as the model bench computed its glitch_*_model_excursion_ps figures."""
    chosen = glitch_presets(corner)
    table = model.LineTable([(c, f, corner.grid[c][f]) for c in range(model.COARSE_CODES)
                             for f in range(model.FINE_CODES)])
    found = []
    for planned in GLITCH_CARRIES:
        before, after = predicted_codes(planned, chosen[planned.direction])
        excursion, _ = carry.carry_excursion(table, corner.taus, planned.period_ps, before, after,
                                             planned.code_delay_ps, planned.code_delay_ps)
        found.append((planned.name, before, after, excursion))
    return found


def cell(values):
    return " / ".join(f"{value:+.2f}" for value in values)


def markdown(results, corners, groups=(0, 1, 2)):
    """One row a mechanism, one column a corner and direction, with the worst in size over all
    of them last. groups picks the move errors shown in each cell."""
    head = ("| Mechanism | " + " | ".join(f"{name.split('_')[0]} {way}" for name in corners for way in ("up", "down"))
            + " | worst |")
    lines = [head, "|---" * (2 + 2 * len(corners)) + "|"]
    for mechanism, by_corner in results:
        cells = [cell([by_corner[name][(direction, group)] for group in groups])
                 for name in corners for direction in (1, -1)]
        overall = cell([largest([by_corner[name][(direction, group)] for name in corners for direction in (1, -1)])
                        for group in groups])
        lines.append(f"| {mechanism.label()} | " + " | ".join(cells) + f" | {overall} |")
    return "\n".join(lines)


def revision():
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True)
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--quick", action="store_true", help="mechanisms a to c only")
    args = parser.parse_args(argv)

    corners = {name: load_corner(name) for name in args.corners}
    for name, corner in corners.items():
        low, high = lock_bands(corner.grid)
        print(f"* {name}: lock bands {low} to {high} for 1.8 to 2.2 GHz, largest bit boundary "
              f"{largest_boundary(corner.grid)} to {largest_boundary(corner.grid) + 1}")
        for spec in study_carries(corner):
            move = exact_move(corner.grid, spec)
            print(f"*   {spec.name}: from coarse {spec.coarse} fine {spec.fine}, T {corner.grid[spec.coarse][spec.fine]:.1f} ps, "
                  f"exact move {move} codes")
        for event, before, after, excursion in model_bench_check(corner):
            print(f"* check, mechanism a through model/carry.py: {event} {before} to {after}: {excursion:+.2f} ps")

    mechanisms = study_mechanisms()
    if args.quick:
        mechanisms = [m for m in mechanisms if m.kind != "tracking"]
    jobs = [(name, mechanism) for mechanism in mechanisms for name in corners]
    if args.jobs > 1:
        with ProcessPoolExecutor(args.jobs) as pool:
            done = list(pool.map(study_one, jobs))
    else:
        done = [study_one(job) for job in jobs]
    results = []
    for mechanism in mechanisms:
        results.append((mechanism, {name: found for name, m, found in done if m == mechanism}))
    names = list(corners)
    print(f"* generated by python3 model/carry_mechanisms.py at {revision()}, from the model")
    print("* tap 8 excursion (ps, positive early), worst over the carries and code delays, "
          "with the fine move exact / off by up to one code / off by up to two")
    print(markdown([r for r in results if r[0].kind != "tracking"], names))
    print("* slow tracking element, no fine move: the loop takes it, so the learning has no part")
    print(markdown([r for r in results if r[0].kind == "tracking" and not r[0].spread], names, groups=(0,)))
    print("* slow tracking element with the fine move spread along its exponential, exact / one code / two")
    print(markdown([r for r in results if r[0].kind == "tracking" and r[0].spread], names))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"carry study failed: {error}", file=sys.stderr)
        sys.exit(1)
