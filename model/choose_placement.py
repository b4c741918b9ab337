#!/usr/bin/env python3
"""Picks the placement and tracking parameters on the logic's mirror, around the model with the tracking element."""

import argparse
import dataclasses
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402
from model import cacsam_logic as logic  # noqa: E402
from model import cacsam_model as model  # noqa: E402

SETS = ("typical", "slow", "fast")
VIEWS = (False, True)
PERIODS_PS = (1e3 / 1.8, 500.0, 1e3 / 2.2)
LOGIC_CYCLES_PER_US = 500
LOCK_LIMIT_US = 3.0
HOLD_US = 1.0

BASELINE = logic.Parameters()
VARIATIONS = {
    "place_target": (448, 512, 576, 640),
    "place_step": (32, 48, 64, 96),
    "place_wait": (8, 16, 24),
    "track_cycles": (8, 16, 32),
    "settle_cycles": (90, 100, 128),
    "coarse_slew": (1, 2, 4),
}


@dataclasses.dataclass
class Run:
    name: str
    period_ps: float
    quasi_static: bool
    kind: str
    placement_ns: float | None = None
    lock_ns: float | None = None
    gated_cycles: int | None = None
    restarts: int = 0
    trk_range: tuple = (0, 0)
    lock_codes: tuple | None = None
    swing_lost: int = 0
    worst_error_ps: float | None = None

    @property
    def label(self):
        view = "quasi-static" if self.quasi_static else "NQS"
        return f"{self.name} {1e3 / self.period_ps:.1f} GHz {view} {self.kind}"


def first(trace, test, since=0):
    return next((row["cycle"] for row in trace[since:] if test(row)), None)


def restarts(trace):
    """Entries to the close state after the first search began."""
    begun = first(trace, lambda row: row["state"] == logic.SEARCH)
    if begun is None:
        return 0
    return sum(1 for before, row in zip(trace[begun:], trace[begun + 1:])
               if row["state"] == logic.CLOSE and before["state"] != logic.CLOSE)


def lock_run(entry, name, parameters, period_ps, quasi_static, preset=None):
    """From reset at one input period, or from a preset that carries its DAC code."""
    plant = logic_bench.model_plant(entry, period_ps, quasi_static=quasi_static)
    mirror = logic.LogicMirror(parameters)
    if preset is not None:
        mirror.preset_enable = True
        mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = preset
    mirror, trace = model.from_reset(plant, cycles=int(LOCK_LIMIT_US * LOGIC_CYCLES_PER_US), mirror=mirror)
    run = Run(name, period_ps, quasi_static, "preset" if preset else "reset")
    tracking = first(trace, lambda row: row["state"] == logic.TRACK)
    locked = first(trace, lambda row: row["locked"] and row["oe"] == 0xFF)
    cycle_ns = 4 * period_ps / 1e3
    run.placement_ns = None if tracking is None else tracking * cycle_ns
    run.lock_ns = None if locked is None else locked * cycle_ns
    run.restarts = restarts(trace)
    run.swing_lost = sum(1 for row in trace if any(error != error for error in row["errors"]))
    run.trk_range = (min(row["trk"] for row in trace), max(row["trk"] for row in trace))
    if locked is not None:
        row = trace[locked]
        run.lock_codes = (row["coarse"], row["fine"], row["trk"])
    return run


def drift_run(entry, name, parameters, quasi_static, from_preset):
    """Lock at 2.0 GHz, then the set's drift over 40 us and 1 us more, counting gated cycles."""
    plant = logic_bench.model_plant(entry, 500.0, quasi_static=quasi_static)
    mirror = logic.LogicMirror(parameters)
    if from_preset:
        mirror.preset_enable = True
        mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = model.preset_codes(plant, parameters.place_top)
    drift = model.Drift(**entry["drift"])
    start = {}

    def each(cycle, mirror, plant):
        if "cycle" not in start and mirror.locked and mirror.oe == 0xFF:
            start["cycle"] = cycle
        if "cycle" in start:
            plant.vdd_mv, plant.temp_c = drift.at((cycle - start["cycle"]) / LOGIC_CYCLES_PER_US)

    cycles = int((LOCK_LIMIT_US + drift.length_us + HOLD_US) * LOGIC_CYCLES_PER_US)
    mirror, trace = model.from_reset(plant, cycles=cycles, mirror=mirror, each=each)
    run = Run(name, 500.0, quasi_static, "drift from preset" if from_preset else "drift from search")
    run.restarts = restarts(trace)
    run.swing_lost = sum(1 for row in trace if any(error != error for error in row["errors"]))
    if "cycle" not in start:
        return run
    run.lock_ns = start["cycle"] * 2.0
    window = trace[start["cycle"]:start["cycle"] + int((drift.length_us + HOLD_US) * LOGIC_CYCLES_PER_US)]
    run.gated_cycles = sum(1 for row in window if row["oe"] != 0xFF)
    run.trk_range = (min(row["trk"] for row in window), max(row["trk"] for row in window))
    run.worst_error_ps = max(abs(error) for row in window for error in row["errors"])
    return run


def ceiling(entry, period_ps, quasi_static):
    """Highest DAC code that keeps the swing wherever tracking can take the DAC, at the set's own
    supply, or None when no coarse code lets it get there.

    Tracking raises the DAC only while the fine code sits near its top, with the line short of
    the period, so at a coarse code it can take vtrkp to where the line at fine 127 reaches T.
    A coarse code whose line at fine 127 is still short of T at its swing limit would be taken past
    it, and the ceiling must stay below that limit.
    """
    plant = logic_bench.model_plant(entry, period_ps, quasi_static=quasi_static)
    element = plant.element
    limits = []
    for coarse in range(model.COARSE_CODES):
        limit = element.swing_limit_v(coarse)
        if limit >= 1.0:
            continue
        if plant.delay_ps(coarse, model.FINE_CODES - 1) + element.added_ps(coarse, limit, swing=False) <= period_ps:
            limits.append(limit)
    if not limits:
        return None
    return int(min(limits) * logic.DAC_CODES / entry["vdd_v"])


def job(task):
    kind, name, parameters, period, view = task
    entry = logic_bench.load_parameters()[name]
    if kind == "lock":
        return lock_run(entry, name, parameters, period, view)
    return drift_run(entry, name, parameters, view, kind == "preset")


def evaluate(parameters, jobs=1, drift=True):
    tasks = [("lock", name, parameters, period, view) for name in SETS for period in PERIODS_PS for view in VIEWS]
    if drift:
        tasks += [(kind, name, parameters, 500.0, view) for kind in ("search", "preset") for name in SETS
                  for view in VIEWS]
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as pool:
            return list(pool.map(job, tasks))
    return [job(task) for task in tasks]


def score(runs):
    """Failures (no lock in time, a restart, a lost swing, a gated cycle in drift), the worst lock time
    and the largest phase error in the drift runs."""
    failures = sum(1 for run in runs if run.lock_ns is None or run.lock_ns > LOCK_LIMIT_US * 1e3 or run.restarts
                   or run.swing_lost or run.gated_cycles)
    errors = [run.worst_error_ps for run in runs if run.worst_error_ps is not None]
    return failures, max((run.lock_ns or 0.0) for run in runs), max(errors, default=0.0)


def describe(runs):
    for run in runs:
        gated = "" if run.gated_cycles is None else f", gated {run.gated_cycles}, tap 8 within {run.worst_error_ps:.2f} ps"
        codes = "" if run.lock_codes is None else f", locked at {run.lock_codes}"
        placed = "" if run.placement_ns is None else f"placed {run.placement_ns:.0f} ns, "
        lock = "no lock" if run.lock_ns is None else f"lock {run.lock_ns:.0f} ns"
        print(f"* {run.label}: {placed}{lock}{gated}, DAC {run.trk_range[0]} to {run.trk_range[1]}, "
              f"restarts {run.restarts}, cycles with a lost swing {run.swing_lost}{codes}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--sweep", action="store_true", help="vary one parameter at a time from the defaults")
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE",
                        help="parameters of the mirror in place of the RTL's defaults, for example place_step=48")
    args = parser.parse_args(argv)
    try:
        changes = {name: int(value) for name, value in (item.split("=") for item in args.set)}
        baseline = dataclasses.replace(BASELINE, **changes)
    except (ValueError, TypeError) as error:
        raise logic_bench.BenchError(f"bad --set: {error}") from None

    runs = evaluate(baseline, args.jobs)
    print(f"* parameters: {', '.join(f'{key} {getattr(baseline, key)}' for key in VARIATIONS)}")
    describe(runs)
    failures, worst, error = score(runs)
    print(f"failures = {failures}")
    print(f"worst_lock_ns = {worst:.0f}")
    print(f"drift_worst_error_ps = {error:.2f}")
    sets = logic_bench.load_parameters()
    for name in SETS:
        codes = [ceiling(sets[name], period, view) for period in PERIODS_PS for view in VIEWS]
        print(f"* {name}: highest DAC code that keeps the swing where tracking can take it, 1.8 to 2.2 GHz, NQS and quasi-static: "
              f"{' '.join('none' if code is None else str(code) for code in codes)}")
    for name in SETS:
        placed = [run.placement_ns for run in runs if run.name == name and run.kind == "reset" and run.placement_ns]
        print(f"placement_{name}_ns = {max(placed):.0f}" if placed else f"placement_{name}_ns = none")
    if not args.sweep:
        return 0 if failures == 0 else 1

    for key, values in VARIATIONS.items():
        for value in values:
            if value == getattr(baseline, key):
                continue
            trial = dataclasses.replace(baseline, **{key: value})
            failures, worst, error = score(evaluate(trial, args.jobs))
            print(f"* {key} {value}: failures {failures}, worst lock {worst:.0f} ns, drift within {error:.2f} ps",
                  flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic_bench.BenchError, model.TableError) as error:
        print(f"placement choice failed: {error}", file=sys.stderr)
        sys.exit(1)
