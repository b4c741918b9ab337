#!/usr/bin/env python3
"""Model bench: the loop model fitted to this corner's blocks, closed around the RTL and the logic's mirror."""

import argparse
import contextlib
import csv
import dataclasses
import io
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

# The model package is imported first, because this script has its name and the block benches
# put their own folder first on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model as model  # noqa: E402
from model import carry  # noqa: E402
from tb import cocotb_run  # noqa: E402

sys.path.insert(1, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import detector  # noqa: E402
import line  # noqa: E402
import loop  # noqa: E402
import sampler  # noqa: E402

ROOT = sim.ROOT
PERIOD_PS = sim.NOMINAL_PERIOD_PS
# The bands at both ends of the input range are measured at any input period, because the
# lock runs at 1.8 and 2.2 GHz need them.
EDGE_PERIODS_PS = (455.0, 556.0)
NOMINAL_FINE_CODES = (0, 32, 64, 96, 112, 127)
EDGE_FINE_CODES = (0, 64, 127)
DETECTOR_PROBE_PS = 20.0
DRIFT_SUPPLY = 0.05
DRIFT_TEMP_C = 40.0
TEMP_RANGE_C = (-40.0, 105.0)
JOBS = 3


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Fit:
    """What the model takes from this corner's blocks."""
    table_csv: Path
    table: model.LineTable
    detector_offset_ps: float
    sampler_offset_ps: float
    sensitivity: model.Sensitivity
    drift: model.Drift
    bands: dict
    measured_codes: int
    detector_sign: int
    sensitivity_code: tuple
    taus: model.TauTable
    band_rows: list
    vddl_cpu_minutes: float
    element_csv: Path
    element: object
    vdd: float
    element_cpu_minutes: float
    corner: str
    marks_csv: Path = None
    readings: list = dataclasses.field(default_factory=list)
    powerup: tuple = None
    marks_cpu_minutes: float = 0.0


# Runs side by side

def captured(function, args, kwargs):
    """One run in a worker: its value, what it printed and its CPU minutes."""
    before = sim.cpu_minutes()
    with contextlib.redirect_stdout(io.StringIO()) as out:
        value = function(*args, **kwargs)
    return value, out.getvalue(), sim.cpu_minutes() - before


class Later:
    """A run made when its value is first asked for, which is how a single job runs them: one after
    another in this process, in the order that the bench takes their values."""

    def __init__(self, function, args, kwargs):
        self.call = (function, args, kwargs)
        self.outcome = None

    def result(self):
        if self.outcome is None:
            try:
                self.outcome = (captured(*self.call), None)
            except Exception as error:
                self.outcome = (None, error)
        value, error = self.outcome
        if error is not None:
            raise error
        return value


class Workers:
    """Runs that don't depend on each other, side by side in forked worker processes, or as Later
    runs for a single job. What a run prints is held until its value is taken, so the output keeps
    the order in which the bench takes the values, whatever order the runs end in."""

    def __init__(self, jobs):
        if jobs < 1:
            raise BenchError(f"the bench needs one job or more, not {jobs}")
        self.pool = None
        self.runs = {}
        if jobs > 1:
            self.pool = ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork"))

    def submit(self, part, function, *args, **kwargs):
        """Starts function(*args, **kwargs) and returns its future; part names the share of the CPU
        time that the run counts in (outside_minutes)."""
        if self.pool is None:
            return Later(function, args, kwargs)
        # A forked worker inherits this process's unwritten output and would write it again.
        sys.stdout.flush()
        future = self.pool.submit(captured, function, args, kwargs)
        self.runs.setdefault(part, []).append(future)
        return future

    def outside_minutes(self, part):
        """CPU minutes of a part's ended runs in worker processes, which sim.cpu_minutes() of this
        process leaves out until the workers end."""
        return sum(run.result()[2] for run in self.runs.get(part, [])
                   if run.done() and not run.cancelled() and run.exception() is None)

    def __enter__(self):
        return self

    def __exit__(self, kind, *_):
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=kind is not None)


def taken(future):
    """The value of a run and its CPU minutes, after printing what the run printed."""
    value, text, minutes = future.result()
    print(text, end="")
    return value, minutes


def run_setup(setup, name):
    """A folder of its own for a run, because line runs side by side in one folder would write
    over each other's waveform files."""
    return sim.setup(setup.folder / name, setup.corner)


# Characterisation

def corner_temperature(setup):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(sim.corner_params(setup.corner)[2])


def drift_for(corner_temp):
    """The drift case's temperature move: 40 C toward the inside of the range."""
    towards_cold = corner_temp + DRIFT_TEMP_C > TEMP_RANGE_C[1]
    return -DRIFT_TEMP_C if towards_cold else DRIFT_TEMP_C


def write_table(path, corner, rows):
    with open(path, "w", newline="") as file:
        file.write(f"# line delay tap 0 to tap 8 at {corner}, transistors, benches/model.py\n")
        writer = csv.writer(file)
        writer.writerow(["coarse", "fine", "delay_ps"])
        for coarse, fine, delay in sorted(rows):
            writer.writerow([coarse, fine, f"{delay:.3f}"])


def detector_fit(setup):
    """Sign and offset of the detector. A detector that answers early to a late fb edge gets sign -1
    and no offset, so the model closes the loop the wrong way round, as the circuit would."""
    clock_delay = detector.CLOCK_DELAY_PS[setup.corner]
    answer, _, _ = detector.decide_run(setup, DETECTOR_PROBE_PS, clock_delay, "model_detector_sign",
                                       period_ps=PERIOD_PS)
    if answer == 0:
        raise BenchError(f"the detector gives no clean decision at {DETECTOR_PROBE_PS:g} ps")
    if answer < 0:
        print(f"* the detector answers early when fb is {DETECTOR_PROBE_PS:g} ps late: the model takes its sign reversed")
        return -1, 0.0
    offset, _, _ = detector.offset_grid(setup, PERIOD_PS, clock_delay, name="model_offset_grid")
    return 1, float(offset)


def lock_fine(table, coarse, period_ps):
    """First fine code whose delay reaches the period at this coarse code."""
    delays = [table.delay_ps(coarse, fine) for fine in range(model.FINE_CODES)]
    reached = [fine for fine, delay in enumerate(delays) if delay >= period_ps]
    if not reached:
        raise BenchError(f"coarse {coarse} does not reach {period_ps:g} ps")
    return reached[0]


# Tracking element. The added delay is measured at fine 64, where tracking starts after the
# placement, at DAC codes up to the ceiling, a code at a time from 0 V at each coarse code.
ELEMENT_CODES = (0, 256, 384, 448, 512, 576)
ELEMENT_FINE = 64
ELEMENT_LEVEL_CYCLES = 2
# Each coarse code's first level follows the level that ended the code before, where the line far
# longer than T can have lost its swing, so it runs longer to let the edges through again.
ELEMENT_FIRST_CYCLES = 8


def element_coarse_codes(bands):
    """Coarse codes of the element's table: coarse 0, where the placement ends at the slow corner,
    and the bands at the ends of the input range at DAC 0, between which the placement walks."""
    return sorted({0, min(bands.values()), max(bands.values())})


def element_rows(rows):
    """(coarse, vtrkp, added_ps) from element_sweep rows: the delay over that of the same coarse
    code at its lowest level, None from the first level that lost the swing on."""
    by_coarse = {}
    for row in rows:
        by_coarse.setdefault(row["coarse"], []).append(row)
    found = []
    for coarse, levels in sorted(by_coarse.items()):
        levels.sort(key=lambda row: row["vtrkp"])
        base = levels[0]["delay_ps"]
        if base is None:
            raise BenchError(f"the line at coarse {coarse} has no swing with the element at its lowest level")
        lost = False
        for row in levels:
            lost = lost or row["delay_ps"] is None
            found.append((coarse, round(row["vtrkp"], 4), None if lost else max(row["delay_ps"] - base, 0.0)))
    return found


def write_element_table(path, corner, rows):
    with open(path, "w", newline="") as file:
        file.write(f"# delay that the tracking element adds to the line at {corner}, out0 to out8 at fine "
                   f"{ELEMENT_FINE} over the table's own vtrkp of 0 V, transistors, benches/model.py\n")
        file.write("coarse,vtrkp_v,added_ps\n")
        for coarse, vtrkp, added in rows:
            file.write(f"{coarse},{vtrkp:g},{'lost' if added is None else f'{added:.3f}'}\n")


def measure_element(setup, coarse_codes, vdd, ceiling):
    """The element's table rows at this corner: one run with vtrkp and vtrkn at the ideal DAC's
    levels, each coarse code from its lowest level up to the ceiling."""
    codes = sorted({code for code in ELEMENT_CODES if code < ceiling} | {ceiling})
    steps = [(coarse, ELEMENT_FINE, PERIOD_PS, *loop.dac_levels(code, vdd),
              ELEMENT_FIRST_CYCLES if code == codes[0] else ELEMENT_LEVEL_CYCLES)
             for coarse in coarse_codes for code in codes]
    return element_rows(loop.element_sweep(setup, "model_element", steps))


# Lost and stopped codes: fine 0 at these coarse codes and then the slowest code, every period
# of the lock runs in one run, and the slowest code again with the DAC at its ceiling
MARK_COARSE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
SLOWEST_CODE = (63, 127)
# At ss and 500 ps a hold of two periods read the same codes lost and stopped as a hold of six,
# and a 1 followed by 0 at the same codes, with single bits apart at coarse 24 and 28.
MARK_CYCLES = 2
# A later period starts after codes that can have stopped tap 0, so its first code waits longer.
MARK_RESTART_CYCLES = 4


def mark_steps(periods):
    steps = []
    for index, period in enumerate(periods):
        codes = [(coarse, 0) for coarse in MARK_COARSE_CODES] + [SLOWEST_CODE]
        steps += [(coarse, fine, period, MARK_RESTART_CYCLES if index and not number else MARK_CYCLES)
                  for number, (coarse, fine) in enumerate(codes)]
    return steps


def mark_of(reading):
    if reading.taps is None:
        return "stopped"
    return "lost" if reading.delay_ps is None else "passed"


def write_marks(path, corner, readings):
    with open(path, "w", newline="") as file:
        file.write(f"# codes that lose tap 8's edge or stop tap 0 at {corner}, transistors, benches/model.py\n")
        writer = csv.writer(file)
        writer.writerow(["period_ps", "coarse", "fine", "dac", "mark", "taps", "delay_ps"])
        for reading in readings:
            delay = "" if reading.delay_ps is None else f"{reading.delay_ps:.3f}"
            writer.writerow([f"{reading.period_ps:g}", reading.coarse, reading.fine, reading.dac, mark_of(reading),
                             reading.taps or "", delay])


def probe_rows(readings):
    """Fine-0 delays for the band search, one a coarse code: at the nominal period where the code
    passed there, else at the first other period where it did, else None."""
    found = {}
    for reading in sorted(readings, key=lambda r: (r.period_ps != PERIOD_PS, r.period_ps)):
        if reading.fine or reading.dac:
            continue
        if reading.coarse not in found or (found[reading.coarse][1] is None and reading.delay_ps is not None):
            found[reading.coarse] = (reading.period_ps, reading.delay_ps)
    return [(coarse, 0, period, delay) for coarse, (period, delay) in sorted(found.items())]


def powerup_code(readings, ceiling):
    """The code that the code flops come up at: the stopped code at the nominal period with the
    highest DAC code, or the slowest code at the ceiling where none stopped tap 0. Returns
    ((coarse, fine, dac), stopped)."""
    stopped = [(r.dac, r.coarse, r.fine) for r in readings if r.period_ps == PERIOD_PS and mark_of(r) == "stopped"]
    if not stopped:
        return (*SLOWEST_CODE, ceiling), False
    dac, coarse, fine = max(stopped)
    return (coarse, fine, dac), True


def period_name(period_ps):
    return f"{1e3 / period_ps:.1f}".replace(".", "g")


def mark_figures(readings):
    """The first coarse code at fine 0 and DAC 0 that lost tap 8's edge and the first that stopped
    tap 0, at each period where one did."""
    found = []
    for period in sorted({reading.period_ps for reading in readings}):
        row = [r for r in readings if r.period_ps == period and r.fine == 0 and r.dac == 0]
        lost = [r.coarse for r in row if mark_of(r) != "passed"]
        stopped = [r.coarse for r in row if mark_of(r) == "stopped"]
        if lost:
            found.append((f"first_lost_coarse_{period_name(period)}", min(lost)))
        if stopped:
            found.append((f"first_stopped_coarse_{period_name(period)}", min(stopped)))
    return found


def print_marks(readings, out=print):
    for period in sorted({reading.period_ps for reading in readings}):
        row = [r for r in readings if r.period_ps == period]
        out(f"* codes at {period:g} ps (coarse fine dac, delay, snap1..snap8): " + "; ".join(
            f"{r.coarse} {r.fine} {r.dac} " + ("stopped" if r.taps is None else
                                                f"{'lost' if r.delay_ps is None else f'{r.delay_ps:.1f}'} {r.taps}")
            for r in row))


def bands_at(firsts, fine_codes):
    """The band of each period from its first code past the period, as characterise_bands finds it
    unless its run moves a first code."""
    return {period: line.band_steps(first, period, fine_codes[period])[0] for period, first in firsts.items()}


# First coarse code past 455, 500 and 556 ps at fine 0, as probe_firsts gives it from the marks of
# this bench's runs in the clean-clone sign-off at dc3e546, and the bands that those runs printed.
# The bands' first run starts on these codes beside the marks, and is kept only when the marks give
# the same codes. At tt the bands' second run moved the band at 455 ps, so the bands there are not
# all the first codes less two.
HINTED_FIRSTS = {
    "tt_0v70_25c": {455.0: 17, 500.0: 21, 556.0: 25},
    "ss_0v665_105c": {455.0: 5, 500.0: 7, 556.0: 10},
    "ff_0v735_m40c": {455.0: 39, 500.0: 46, 556.0: 54},
}
HINTED_BANDS = {
    "tt_0v70_25c": {455.0: 14, 500.0: 19, 556.0: 23},
    "ss_0v665_105c": {455.0: 3, 500.0: 5, 556.0: 8},
    "ff_0v735_m40c": {455.0: 37, 500.0: 44, 556.0: 52},
}


def hinted(corner, periods):
    """The hint's first codes and bands at this corner, or None where it has none for these periods."""
    firsts, bands = HINTED_FIRSTS.get(corner), HINTED_BANDS.get(corner)
    if firsts is None or bands is None or sorted(firsts) != sorted(periods) or sorted(bands) != sorted(periods):
        return None
    return dict(firsts), dict(bands)


def characterise(setup, workers, table_known=None):
    """Line table, detector and sampler offsets, the line's sensitivity, the codes that lose their
    edge and the tracking element's added delay at this corner.

    Every run has its own folder under the setup's. The runs that need nothing measured start
    together, with the marks first because the bands need their probe rows. At a corner with a
    hint the bands' first run starts beside the marks on the hinted first codes. vddl's time
    constants and the element need only the bands, which the hint or else the probe rows predict,
    so they start early too. Any run made on a guess is made again once the guess proves wrong.
    table_known(table, sign, offset, sampler_offset) is called as soon as the line table is known,
    ahead of the drift's runs."""
    periods = sorted({*EDGE_PERIODS_PS, PERIOD_PS})
    ceiling = loop.placement_rule().ceiling
    vdd = float(os.environ.get("SIGNOFF_VDD") or sim.corner_params(setup.corner)[1])
    fine_codes = {period: NOMINAL_FINE_CODES if period == PERIOD_PS else EDGE_FINE_CODES for period in periods}
    part = "characterisation"
    hint = hinted(setup.corner, periods)

    marks_run = workers.submit(part, line.read_codes, run_setup(setup, "marks"), "model_marks", mark_steps(periods))
    if hint is not None:
        ahead_steps = line.band_run_steps(hint[0], *line.band_codes(periods, fine_codes))
        ahead_run = workers.submit(part, line.band_run, run_setup(setup, "bands"), "model_bands", 0, ahead_steps)
    detector_run = workers.submit(part, detector_fit, run_setup(setup, "detector"))
    ceiling_run = workers.submit(part, line.read_codes, run_setup(setup, "marks_ceiling"), "model_marks_ceiling",
                                 [(*SLOWEST_CODE, PERIOD_PS, MARK_CYCLES)], dac=ceiling)
    sampler_run = workers.submit(part, sampler.rising_offset, run_setup(setup, "sampler"), PERIOD_PS,
                                 name="model_rising_grid")

    band_runs = {"vddl": {}, "element": {}}

    def start_band_runs(bands):
        """vddl's and the element's runs at these bands, each started unless one at the same codes was."""
        wanted = {"element": tuple(element_coarse_codes(bands)), "vddl": bands[PERIOD_PS]}
        for kind, codes in wanted.items():
            started = band_runs[kind]
            if codes in started:
                continue
            folder = f"{kind}_moved{len(started)}" if started else kind
            if kind == "vddl":
                started[codes] = workers.submit(part, line.vddl_time_constants, run_setup(setup, folder), codes,
                                                period_ps=PERIOD_PS, name="model_vddl")
            else:
                started[codes] = workers.submit(part, measure_element, run_setup(setup, folder), codes, vdd, ceiling)
        return {kind: band_runs[kind][codes] for kind, codes in wanted.items()}

    if hint is not None:
        start_band_runs(hint[1])

    (sign, offset), _ = taken(detector_run)
    readings, marks_minutes = taken(marks_run)
    at_ceiling, minutes = taken(ceiling_run)
    readings += at_ceiling
    marks_minutes += minutes
    marks_csv = setup.folder / "model_marks.csv"
    write_marks(marks_csv, setup.corner, readings)
    print_marks(readings)

    probe = probe_rows(readings)
    firsts = line.probe_firsts(probe, periods)
    first_run = None
    # A run ahead on a wrong hint is left to end on its own, and neither its output nor a failure counts.
    if hint is not None and firsts == hint[0]:
        first_run = (ahead_steps, taken(ahead_run)[0])
    folder = "bands_moved" if hint is not None and first_run is None else "bands"
    bands_run = workers.submit(part, line.characterise_bands, run_setup(setup, folder), periods, fine_codes,
                               name="model_bands", probe=probe, first_run=first_run)
    # Where the hint's first codes held, its bands are those that the same runs found before.
    if first_run is None:
        start_band_runs(bands_at(firsts, fine_codes))
    measured, _ = taken(bands_run)
    # A run made for a band that moved is left to end on its own, and its failure is no failure of the bench.
    chosen = start_band_runs(measured.bands)
    rows = [(coarse, fine, delay) for coarse, fine, delay, _ in measured.rows]
    table_csv = setup.folder / "model_line_codes.csv"
    write_table(table_csv, setup.corner, rows)
    table = model.LineTable(rows).filled()

    band = measured.bands[PERIOD_PS]
    fine = lock_fine(table, band, PERIOD_PS)
    supply_run = workers.submit(part, line.supply_drift, run_setup(setup, "drift_vdd"), band, fine, PERIOD_PS,
                                name="model_drift")
    warm_run = workers.submit(part, line.temperature_drift, run_setup(setup, "drift_temp"), band, fine, PERIOD_PS,
                              name="model_drift")
    (sampler_offset, _, _), _ = taken(sampler_run)
    if table_known is not None:
        table_known(table, sign, offset, float(sampler_offset))
    found = line.drift_sensitivity(taken(supply_run)[0], taken(warm_run)[0], line.temperature_move(setup.corner),
                                   band, fine, name="model_drift")
    drift = model.Drift(vdd_mv=-DRIFT_SUPPLY * vdd * 1e3, temp_c=drift_for(corner_temperature(setup)))

    taus, vddl_minutes = taken(chosen["vddl"])
    print(f"* line: {len(rows)} codes measured, the bands at {', '.join(f'{p:g}' for p in periods)} ps "
          "with their own input period")
    line.print_vddl_table(taus)

    codes = element_coarse_codes(measured.bands)
    element_found, element_minutes = taken(chosen["element"])
    element_csv = setup.folder / "model_element.csv"
    write_element_table(element_csv, setup.corner, element_found)
    element = model.ElementTable.from_csv(element_csv)
    print(f"* element: added delay at coarse {', '.join(map(str, codes))}, fine {ELEMENT_FINE}, vtrkp and vtrkn at the "
          f"ideal DAC's levels up to its ceiling, in {element_csv.name}")
    return Fit(table_csv, table, offset, float(sampler_offset),
               model.Sensitivity(found["ps_per_mv"], found["ps_per_c"], found["delay_ps"]), drift,
               dict(measured.bands), len(rows), sign, (band, fine), model.TauTable(taus), measured.rows, vddl_minutes,
               element_csv, element, vdd, element_minutes, setup.corner, marks_csv, readings,
               powerup_code(readings, ceiling), marks_minutes)


# Runs around the RTL

LOCK_LIMIT_US = 6.0
# Long enough to see the lock that only the reference monitor's clear of the codes lets start
POWERUP_LIMIT_US = 10.0
RELOCK_LIMIT_US = 3.0
HOLD_US = 1.0
LOSS_US = 1.0
CARRY_RAMP_US = 8.0
TOO_SLOW_MARGIN = 1.3
TOO_SLOW_RUN_US = 8.0
OTHER_PERIODS_PS = {"1g8": 1e3 / 1.8, "2g2": 1e3 / 2.2}
# The drift from a preset runs where the element holds the least below its lock point.
PRESET_DRIFT_CORNERS = ("ff_0v735_m40c",)


def write_filled(path, table):
    write_table(path, "filled", [(c, f, table.delay_ps(c, f))
                                 for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)])


def plant_config_values(fit):
    """The plant's parameters at this corner. The plant's offset is the detector's, negated."""
    return {"period_ps": PERIOD_PS, "offset_ps": -fit.detector_offset_ps, "sign": fit.detector_sign,
            "sampler_offset_ps": [fit.sampler_offset_ps] * 2, "sensitivity": dataclasses.asdict(fit.sensitivity),
            "vddl_tau": fit.taus.rows(), "element": str(fit.element_csv), "corner": fit.corner, "vdd_v": fit.vdd,
            "quasi_static": 1.0, "marks": str(fit.marks_csv) if fit.marks_csv else None}


def plant_config(fit, folder):
    filled = folder / "model_line_filled.csv"
    write_filled(filled, fit.table)
    return {"table": str(filled), **plant_config_values(fit)}


def drift_preset_codes(config):
    """The preset of the drift from a preset, as the logic bench makes it: fine 64, the DAC at the
    placement's target and the coarse code nearest the period there."""
    from tb.closed_loop import make_plant

    return model.preset_codes(make_plant(config), loop.placement_rule().top)


def around_rtl(fit, folder, workers):
    """The cocotb cases on cacsam_logic in Icarus, closed by the model fitted at this corner. The
    cases share the build and write only their own files, so they run side by side."""
    folder = folder / "rtl"
    runner = cocotb_run.build(folder)
    plant = plant_config(fit, folder)
    cases = {}

    def case(key, testcase, config, name=None):
        cases[key] = workers.submit("rtl", cocotb_run.run, runner, folder, "test_model_cases", testcase,
                                    {**plant, **config}, name=name)

    case("startup", "startup", {"lock_limit_us": LOCK_LIMIT_US, "relock_limit_us": RELOCK_LIMIT_US, "hold_us": HOLD_US,
                                "loss_us": LOSS_US, "drift": dataclasses.asdict(fit.drift)})
    for name, period in OTHER_PERIODS_PS.items():
        case(name, "lock_at", {"period_ps": period, "lock_limit_us": LOCK_LIMIT_US, "hold_us": HOLD_US},
             name=f"lock_{name}")
    band = fit.bands[PERIOD_PS]
    span = fit.table.delay_ps(band, model.FINE_CODES - 1) - fit.table.delay_ps(band, 0)
    case("carry", "carry", {"lock_limit_us": LOCK_LIMIT_US, "hold_us": HOLD_US, "span_ps": span,
                            "ramp_us": CARRY_RAMP_US})
    preset = None
    if fit.corner in PRESET_DRIFT_CORNERS:
        preset = drift_preset_codes(plant)
        case("drift_preset", "drift_preset", {"lock_limit_us": LOCK_LIMIT_US, "hold_us": HOLD_US,
                                              "drift": dataclasses.asdict(fit.drift), "preset": list(preset)})
    code, stopped = fit.powerup
    case("powerup", "powerup", {"lock_limit_us": POWERUP_LIMIT_US, "hold_us": HOLD_US, "powerup": list(code)})
    # An input slower than the whole line loses no edge anywhere, and no marks were measured there.
    longest = fit.table.delay_ps(model.COARSE_CODES - 1, model.FINE_CODES - 1)
    case("too_slow", "too_slow", {"marks": None, "period_ps": TOO_SLOW_MARGIN * longest, "run_us": TOO_SLOW_RUN_US})

    results = {key: taken(future)[0] for key, future in cases.items()}
    if preset is not None:
        results["drift_preset"]["preset"] = list(preset)
    results["powerup"].update(code=list(code), marked_stopped=int(stopped))
    results["too_slow"]["period_ps"] = TOO_SLOW_MARGIN * longest
    return results


def tracking(fit, results):
    """carry_excursion: tap 8 across the DAC's largest carry (511 to 512) and a step at the lock
    point, up and down apart, in the model with the DAC's lag and vddl's (model/carry.py), at the
    lock codes of the startup run when it locked."""
    lock = results["startup"].get("lock_codes")
    slow_ps, _ = model.dac_time_constants(fit.corner)
    return carry.tracking_figures(fit.table, fit.element, fit.taus, PERIOD_PS, fit.vdd,
                                  lock=tuple(lock) if lock else None, tau_ps=slow_ps)



def rtl_figures(results):
    """The printed figures of the runs around the RTL. A run without lock prints its held figure as 0,
    and a figure that a run could not make is left out."""
    startup, carry, slow = results["startup"], results["carry"], results["too_slow"]
    found = []
    if "lock_time_ns" in startup and startup["lock_time_ns"] is None:
        found.append(("lock_held", 0))
    if startup.get("lock_time_ns") is not None:
        found.append(("lock_time_us", startup["lock_time_ns"] / 1e3))
        if startup.get("lock_time_placement_ns") is not None:
            found.append(("placement_ns", startup["lock_time_placement_ns"]))
        found.append(("lock_held", startup["lock_held"]))
        found.append(("dither_codes_pp", startup["lock_dither_codes_pp"]))
        found.append(("mean_error_ps", startup["lock_mean_error_ps"]))
    if startup.get("relock_ns") is not None:
        found.append(("relock_ns", startup["relock_ns"]))
        found.append(("relock_held", startup["relock_held"]))
    preset = results.get("drift_preset")
    if "drift_gated_cycles" in startup and (preset is None or "drift_gated_cycles" in preset):
        found.append(("drift_gated_cycles", startup["drift_gated_cycles"] + (preset or {}).get("drift_gated_cycles", 0)))
    if "drift_gated_cycles" in startup:
        found.append(("drift_search_gated_cycles", startup["drift_gated_cycles"]))
        found.append(("drift_carries_up", startup["drift_carries_up"]))
        found.append(("drift_carries_down", startup["drift_carries_down"]))
    if "drift_dac_steps" in startup:
        found.append(("drift_dac_steps_up", startup["drift_dac_steps"][0]))
        found.append(("drift_dac_steps_down", startup["drift_dac_steps"][1]))
    if "drift_dac_span" in startup:
        found.append(("drift_dac_low", startup["drift_dac_span"][0]))
        found.append(("drift_dac_high", startup["drift_dac_span"][1]))
    if preset is not None:
        found += [(f"drift_preset_{name}", value) for name, value in zip(("coarse", "fine", "dac"), preset["preset"])]
        found.append(("drift_preset_locked", int(preset.get("lock_time_ns") is not None)))
        if preset.get("lock_time_ns") is not None:
            found.append(("drift_preset_lock_time_us", preset["lock_time_ns"] / 1e3))
        if "searched" in preset:
            found.append(("drift_preset_searched", preset["searched"]))
        if "drift_gated_cycles" in preset:
            found.append(("drift_preset_gated_cycles", preset["drift_gated_cycles"]))
            found.append(("drift_preset_dac_low", preset["drift_dac_span"][0]))
            found.append(("drift_preset_dac_high", preset["drift_dac_span"][1]))
    if startup.get("lock_codes"):
        found += [(f"lock_{name}", value) for name, value in zip(("coarse", "fine", "dac"), startup["lock_codes"])]
    for name in OTHER_PERIODS_PS:
        if "lock_time_ns" in results[name] and results[name]["lock_time_ns"] is None:
            found.append((f"lock_{name}_held", 0))
        if results[name].get("lock_time_ns") is not None:
            found.append((f"lock_{name}_time_us", results[name]["lock_time_ns"] / 1e3))
            if results[name].get("lock_time_placement_ns") is not None:
                found.append((f"lock_{name}_placement_ns", results[name]["lock_time_placement_ns"]))
            found.append((f"lock_{name}_held", results[name]["lock_held"]))
    if "carry_gated_cycles" in carry:
        found.append(("carry_gated_cycles", carry["carry_gated_cycles"]))
        found.append(("carries_up", carry["carries_up"]))
        found.append(("carries_down", carry["carries_down"]))
        traced = carry["carry_excursions_ps"] + startup.get("carry_excursions_ps", [])
        if traced:
            found.append(("carry_excursion_trace_ps", max(traced)))
        if "dac_steps" in carry:
            found.append(("carry_dac_steps_up", carry["dac_steps"][0]))
            found.append(("carry_dac_steps_down", carry["dac_steps"][1]))
    if "too_slow" in slow:
        found.append(("too_slow_flagged", slow["too_slow"]))
        found.append(("too_slow_open_cycles", slow["open_cycles"]))
    powerup = results.get("powerup")
    if powerup is not None:
        found += [(f"powerup_{name}", value) for name, value in zip(("coarse", "fine", "dac"), powerup["code"])]
        found.append(("powerup_marked_stopped", powerup["marked_stopped"]))
        if "tap0_stopped" in powerup:
            found.append(("powerup_tap0_stopped", powerup["tap0_stopped"]))
        if powerup.get("lock_time_ns") is None:
            found.append(("powerup_held", 0))
        else:
            found.append(("powerup_lock_time_us", powerup["lock_time_ns"] / 1e3))
            found.append(("powerup_held", powerup["lock_held"]))
    return found


# Preset sweep on the mirror

SWEEP_LIMIT_CYCLES = 8192


def searching(mirror):
    from model import cacsam_logic

    return mirror.state == cacsam_logic.SEARCH


def sweep_part(plant, codes):
    from model import cacsam_logic
    from model import preset_sweep

    return preset_sweep.sweep(cacsam_logic.LogicMirror, plant, SWEEP_LIMIT_CYCLES, codes=codes, searching=searching)


def sweep_plant(table, sign, offset, sampler_offset):
    """The noiseless plant of the preset sweep at the input period. The sweep looks each code's
    answer up in a table, which a plant with a memory can't give, so its plant holds the fine code
    for a cycle instead of taking vddl's lag. The plant's offset is the detector's, negated."""
    return model.Plant(table, PERIOD_PS, offset_ps=-offset, sign=sign, sampler_offset_ps=(sampler_offset,) * 2)


def start_sweep(workers, plant, parts, codes=None):
    """Every preset code on the logic's mirror (or the codes given), in parts that take every
    parts-th code. Each preset's run depends on its own code alone, so the parts can run side by side."""
    codes = codes or [(c, f) for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)]
    return [workers.submit("sweep", sweep_part, plant, codes[k::parts]) for k in range(min(parts, len(codes)))]


def joined(parts):
    """Outcomes of the parts of start_sweep in the order of the codes."""
    count = sum(len(part) for part in parts)
    return [parts[k % len(parts)][k // len(parts)] for k in range(count)]


def sweep_figures(outcomes):
    kinds = [outcome.kind(PERIOD_PS) for outcome in outcomes]
    cycles = [outcome.cycles for outcome in outcomes if outcome.delay_ps is not None]
    return {"harmonic": kinds.count("harmonic"), "none": kinds.count("none"), "lock": kinds.count("lock"),
            "slowest_cycles": max(cycles) if cycles else None,
            "examples": [(o.coarse, o.fine, o.delay_ps) for o, kind in zip(outcomes, kinds) if kind != "lock"][:4]}


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--out", type=Path)
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs side by side (default {JOBS})")
    sim.add_period_option(parser)
    args = parser.parse_args(argv)
    global PERIOD_PS
    PERIOD_PS = args.period_ps
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "model" / corner)
    setup = sim.setup(folder, corner)

    with Workers(args.jobs) as workers:
        sweep = []
        fit = characterise(setup, workers, lambda *known: sweep.extend(start_sweep(workers, sweep_plant(*known),
                                                                                     args.jobs)))
        print(f"* characterisation on transistors at {setup.corner} (schematic), through the line, detector and "
              "sampler benches")
        figures = [
            ("detector_sign", fit.detector_sign),
            ("detector_offset_ps", fit.detector_offset_ps),
            ("sampler_offset_ps", fit.sampler_offset_ps),
            ("line_ps_per_mv", fit.sensitivity.ps_per_mv),
            ("line_ps_per_c", fit.sensitivity.ps_per_c),
            ("line_sensitivity_delay_ps", fit.sensitivity.delay_ps),
            ("line_sensitivity_coarse", fit.sensitivity_code[0]),
            ("line_sensitivity_fine", fit.sensitivity_code[1]),
            ("characterisation_cpu_minutes", sim.cpu_minutes() + workers.outside_minutes("characterisation")),
            ("vddl_cpu_minutes", fit.vddl_cpu_minutes),
            ("element_cpu_minutes", fit.element_cpu_minutes),
            ("marks_cpu_minutes", fit.marks_cpu_minutes),
        ]
        figures += mark_figures(fit.readings)
        figures += [(f"band_{period:g}ps", band) for period, band in fit.bands.items()]
        figures += list(line.vddl_figures(fit.taus.rows()).items())
        print_figures(figures)

        results = around_rtl(fit, setup.folder, workers)
        print(f"* model at {setup.corner} around the RTL: cacsam_logic in Icarus under cocotb, line and detector from "
              f"the model, the fine code through vddl's lag, the codes marked lost or stopped in {fit.marks_csv.name}")
        code, stopped = fit.powerup
        print(f"* powerup: the code flops come up at coarse {code[0]}, fine {code[1]}, DAC {code[2]}, which "
              + (f"stopped tap 0 at {PERIOD_PS:g} ps on transistors" if stopped
                 else f"is the slowest code, since no code read at {PERIOD_PS:g} ps stopped tap 0 on transistors"))
        for name, result in results.items():
            if result.get("test_failed"):
                print(f"* the {name} run ended with a failed check, see {setup.folder / 'rtl'}")
        print_figures(rtl_figures(results))
        print("* carry_excursion: tap 8 across the DAC's 511 to 512 carry and a code step at the lock point, up and "
              "down,")
        print("*   in the model with the element's table above, the DAC's slow lag and vddl's, the loop at its fastest")
        print("*   and slowest; the coarse code no longer carries")
        print_figures(tracking(fit, results))

        found = sweep_figures(joined([taken(part)[0] for part in sweep]))
        print(f"* model at {setup.corner} on the logic's Python mirror: every preset code, coarse 0 to 63 by fine 0 "
              f"to 127, at {1e3 / PERIOD_PS:.1f} GHz; a run that never locks counts as a harmonic lock")
        for coarse, fine, delay in found["examples"]:
            print(f"* preset coarse {coarse} fine {fine} ends "
                  + (f"locked at {delay:.0f} ps" if delay else "without lock"))
        print_figures([("harmonic_locks", found["harmonic"] + found["none"]), ("preset_runs_locked_at_t", found["lock"]),
                       ("preset_runs_without_lock", found["none"])]
                      + ([("preset_slowest_lock_cycles", found["slowest_cycles"])] if found["slowest_cycles"] else []))
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


FAILURES = (sim.SimError, line.MeasureError, detector.MeasureError, model.TableError, cocotb_run.RunError,
            carry.CarryError, BenchError, loop.BenchError, loop.lm.MeasureError, BrokenProcessPool)


def run(argv=None):
    try:
        return main(argv)
    except FAILURES as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
