#!/usr/bin/env python3
"""Model bench: the loop model fitted to this corner's blocks, closed around the RTL and the logic's mirror."""

import argparse
import csv
import dataclasses
import os
import sys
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


def characterise(setup):
    """Line table, detector and sampler offsets and the line's sensitivity at this corner."""
    sign, offset = detector_fit(setup)
    periods = sorted({*EDGE_PERIODS_PS, PERIOD_PS})
    fine_codes = {period: NOMINAL_FINE_CODES if period == PERIOD_PS else EDGE_FINE_CODES for period in periods}
    measured = line.characterise_bands(setup, periods, fine_codes, name="model_bands")
    rows = [(coarse, fine, delay) for coarse, fine, delay, _ in measured.rows]
    table_csv = setup.folder / "model_line_codes.csv"
    write_table(table_csv, setup.corner, rows)
    table = model.LineTable(rows).filled()

    band = measured.bands[PERIOD_PS]
    fine = lock_fine(table, band, PERIOD_PS)
    found = line.delay_sensitivity(setup, band, fine, PERIOD_PS, name="model_drift")
    vdd = float(os.environ.get("SIGNOFF_VDD") or sim.corner_params(setup.corner)[1])
    drift = model.Drift(vdd_mv=-DRIFT_SUPPLY * vdd * 1e3, temp_c=drift_for(corner_temperature(setup)))

    sampler_offset, _, _ = sampler.rising_offset(setup, PERIOD_PS, name="model_rising_grid")
    before = sim.cpu_minutes()
    taus = line.vddl_time_constants(setup, band, period_ps=PERIOD_PS, name="model_vddl")
    vddl_minutes = sim.cpu_minutes() - before
    print(f"* line: {len(rows)} codes measured, the bands at {', '.join(f'{p:g}' for p in periods)} ps "
          "with their own input period")
    line.print_vddl_table(taus)
    return Fit(table_csv, table, offset, float(sampler_offset),
               model.Sensitivity(found["ps_per_mv"], found["ps_per_c"], found["delay_ps"]), drift,
               dict(measured.bands), len(rows), sign, (band, fine), model.TauTable(taus), measured.rows, vddl_minutes)


# Runs around the RTL

LOCK_LIMIT_US = 6.0
RELOCK_LIMIT_US = 3.0
HOLD_US = 1.0
LOSS_US = 1.0
CARRY_RAMP_US = 8.0
TOO_SLOW_MARGIN = 1.3
TOO_SLOW_RUN_US = 8.0
OTHER_PERIODS_PS = {"1g8": 1e3 / 1.8, "2g2": 1e3 / 2.2}


def write_filled(path, table):
    write_table(path, "filled", [(c, f, table.delay_ps(c, f))
                                 for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)])


def plant_config_values(fit):
    """The plant's parameters at this corner. The plant's offset is the detector's, negated."""
    return {"period_ps": PERIOD_PS, "offset_ps": -fit.detector_offset_ps, "sign": fit.detector_sign,
            "sampler_offset_ps": [fit.sampler_offset_ps] * 2, "sensitivity": dataclasses.asdict(fit.sensitivity),
            "vddl_tau": fit.taus.rows()}


def plant_config(fit, folder):
    filled = folder / "model_line_filled.csv"
    write_filled(filled, fit.table)
    return {"table": str(filled), **plant_config_values(fit)}


def around_rtl(fit, folder):
    """The cocotb cases on cacsam_logic in Icarus, closed by the model fitted at this corner."""
    folder = folder / "rtl"
    runner = cocotb_run.build(folder)
    plant = plant_config(fit, folder)
    results = {}
    results["startup"] = cocotb_run.run(runner, folder, "test_model_cases", "startup", {
        **plant, "lock_limit_us": LOCK_LIMIT_US, "relock_limit_us": RELOCK_LIMIT_US, "hold_us": HOLD_US,
        "loss_us": LOSS_US, "drift": dataclasses.asdict(fit.drift)})
    for name, period in OTHER_PERIODS_PS.items():
        results[name] = cocotb_run.run(runner, folder, "test_model_cases", "lock_at", {
            **plant, "period_ps": period, "lock_limit_us": LOCK_LIMIT_US, "hold_us": HOLD_US}, name=f"lock_{name}")
    band = fit.bands[PERIOD_PS]
    span = fit.table.delay_ps(band, model.FINE_CODES - 1) - fit.table.delay_ps(band, 0)
    results["carry"] = cocotb_run.run(runner, folder, "test_model_cases", "carry", {
        **plant, "lock_limit_us": LOCK_LIMIT_US, "hold_us": HOLD_US, "span_ps": span, "ramp_us": CARRY_RAMP_US})
    longest = fit.table.delay_ps(model.COARSE_CODES - 1, model.FINE_CODES - 1)
    results["too_slow"] = cocotb_run.run(runner, folder, "test_model_cases", "too_slow", {
        **plant, "period_ps": TOO_SLOW_MARGIN * longest, "run_us": TOO_SLOW_RUN_US})
    results["too_slow"]["period_ps"] = TOO_SLOW_MARGIN * longest
    return results


# Both halves of a carry reach the line at the same moment, placed at each of these shares of the
# period after a tap 0 edge, as the glitch bench's code delays place them on transistors.
CODE_DELAY_SHARES = (0.0, 0.25, 0.5, 0.75)


def carry_excursions(fit, results):
    """Signed tap 8 excursion of every carry made around the RTL, from the model with vddl's lag
    (model/carry.py) at each code delay, by the coarse code's direction."""
    found = {1: [], -1: []}
    for name in ("carry", "startup"):
        for entry in results[name].get("carry_codes", []):
            before, after, period = tuple(entry["before"]), tuple(entry["after"]), entry["period_ps"]
            for share in CODE_DELAY_SHARES:
                excursion, _ = carry.carry_excursion(fit.table, fit.taus, period, before, after,
                                                     share * period, share * period, scale=entry["scale"])
                found[1 if after[0] > before[0] else -1].append(excursion)
    return found


def largest(values):
    return max(values, key=abs)


def rtl_figures(results, excursions=None):
    """The printed figures of the runs around the RTL. A run without lock prints its held figure as 0,
    and a figure that a run could not make is left out. excursions holds the carries' signed
    excursions by direction (carry_excursions), and the row takes the larger in size of the
    two directions' worst, once both have a carry."""
    startup, carry, slow = results["startup"], results["carry"], results["too_slow"]
    found = []
    if "lock_time_ns" in startup and startup["lock_time_ns"] is None:
        found.append(("lock_held", 0))
    if startup.get("lock_time_ns") is not None:
        found.append(("lock_time_us", startup["lock_time_ns"] / 1e3))
        found.append(("lock_held", startup["lock_held"]))
        found.append(("dither_codes_pp", startup["lock_dither_codes_pp"]))
        found.append(("mean_error_ps", startup["lock_mean_error_ps"]))
    if startup.get("relock_ns") is not None:
        found.append(("relock_ns", startup["relock_ns"]))
        found.append(("relock_held", startup["relock_held"]))
    if "drift_gated_cycles" in startup:
        found.append(("drift_gated_cycles", startup["drift_gated_cycles"]))
        found.append(("drift_carries_up", startup["drift_carries_up"]))
        found.append(("drift_carries_down", startup["drift_carries_down"]))
    for name in OTHER_PERIODS_PS:
        if "lock_time_ns" in results[name] and results[name]["lock_time_ns"] is None:
            found.append((f"lock_{name}_held", 0))
        if results[name].get("lock_time_ns") is not None:
            found.append((f"lock_{name}_time_us", results[name]["lock_time_ns"] / 1e3))
            found.append((f"lock_{name}_held", results[name]["lock_held"]))
    if "carry_gated_cycles" in carry:
        found.append(("carry_gated_cycles", carry["carry_gated_cycles"]))
        found.append(("carries_up", carry["carries_up"]))
        found.append(("carries_down", carry["carries_down"]))
        traced = carry["carry_excursions_ps"] + startup.get("carry_excursions_ps", [])
        if traced:
            found.append(("carry_excursion_trace_ps", max(traced)))
        if excursions is not None and excursions[1] and excursions[-1]:
            up, down = largest(excursions[1]), largest(excursions[-1])
            found.append(("carry_excursion_ps", max(abs(up), abs(down))))
            found.append(("carry_excursion_up_ps", up))
            found.append(("carry_excursion_down_ps", down))
    if "too_slow" in slow:
        found.append(("too_slow_flagged", slow["too_slow"]))
        found.append(("too_slow_open_cycles", slow["open_cycles"]))
    return found


# Preset sweep on the mirror

SWEEP_LIMIT_CYCLES = 8192


def harmonic_sweep(fit):
    """Every preset code on the logic's mirror, closed by the noiseless plant at the input period."""
    from model import cacsam_logic
    from model import preset_sweep

    # The sweep looks each code's answer up in a table, which a plant with a memory can't give,
    # so its plant holds the fine code for a cycle instead of taking vddl's lag.
    config = plant_config_values(fit)
    plant = model.Plant(fit.table, PERIOD_PS, offset_ps=config["offset_ps"], sign=config["sign"],
                        sampler_offset_ps=tuple(config["sampler_offset_ps"]))
    outcomes = preset_sweep.sweep(cacsam_logic.LogicMirror, plant, SWEEP_LIMIT_CYCLES,
                                  searching=lambda mirror: mirror.state == cacsam_logic.SEARCH)
    kinds = [outcome.kind(PERIOD_PS) for outcome in outcomes]
    cycles = [outcome.cycles for outcome in outcomes if outcome.delay_ps is not None]
    return {"harmonic": kinds.count("harmonic"), "none": kinds.count("none"), "lock": kinds.count("lock"),
            "slowest_cycles": max(cycles) if cycles else None,
            "examples": [(o.coarse, o.fine, o.delay_ps) for o, kind in zip(outcomes, kinds) if kind != "lock"][:4]}


def glitch_carries(fit):
    """The glitch bench's four carries in the model with vddl's lag, for the transistor figures
    beside them: the same coarse and fine codes from this corner's band, the logic's first moves
    and each carry's code delay."""
    import glitch

    chosen, _ = glitch.presets(fit.band_rows, fit.bands[PERIOD_PS], PERIOD_PS)
    found = []
    for planned in glitch.CARRIES:
        resolved = glitch.resolve(planned, chosen, PERIOD_PS)
        before, after = glitch.predicted_codes(resolved)
        excursion, _ = carry.carry_excursion(fit.table, fit.taus, resolved.period_ps, before, after,
                                             resolved.code_delay_ps, resolved.code_delay_ps)
        found.append((f"glitch_{glitch.carry_event(planned).name}_model_excursion_ps", excursion))
    return found


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--out", type=Path)
    sim.add_period_option(parser)
    args = parser.parse_args(argv)
    global PERIOD_PS
    PERIOD_PS = args.period_ps
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "model" / corner)
    setup = sim.setup(folder, corner)

    fit = characterise(setup)
    print(f"* characterisation on transistors at {setup.corner} (schematic), through the line, detector and sampler benches")
    figures = [
        ("detector_sign", fit.detector_sign),
        ("detector_offset_ps", fit.detector_offset_ps),
        ("sampler_offset_ps", fit.sampler_offset_ps),
        ("line_ps_per_mv", fit.sensitivity.ps_per_mv),
        ("line_ps_per_c", fit.sensitivity.ps_per_c),
        ("line_sensitivity_delay_ps", fit.sensitivity.delay_ps),
        ("line_sensitivity_coarse", fit.sensitivity_code[0]),
        ("line_sensitivity_fine", fit.sensitivity_code[1]),
        ("characterisation_cpu_minutes", sim.cpu_minutes()),
        ("vddl_cpu_minutes", fit.vddl_cpu_minutes),
    ]
    figures += [(f"band_{period:g}ps", band) for period, band in fit.bands.items()]
    figures += list(line.vddl_figures(fit.taus.rows()).items())
    print_figures(figures)

    results = around_rtl(fit, setup.folder)
    print(f"* model at {setup.corner} around the RTL: cacsam_logic in Icarus under cocotb, line and detector from the "
          "model, the fine code through vddl's lag")
    for name, result in results.items():
        if result.get("test_failed"):
            print(f"* the {name} run ended with a failed check, see {setup.folder / 'rtl'}")
    excursions = carry_excursions(fit, results)
    print(f"* carry excursions: every carry of the carry and drift runs in the model with vddl's lag, both halves "
          f"at {', '.join(f'{share:g}' for share in CODE_DELAY_SHARES)} T after a tap 0 edge; "
          f"{len(excursions[1])} up and {len(excursions[-1])} down")
    print_figures(rtl_figures(results, excursions))
    print_figures(glitch_carries(fit))

    sweep = harmonic_sweep(fit)
    print(f"* model at {setup.corner} on the logic's Python mirror: every preset code, coarse 0 to 63 by fine 0 "
          f"to 127, at {1e3 / PERIOD_PS:.1f} GHz; a run that never locks counts as a harmonic lock")
    for coarse, fine, delay in sweep["examples"]:
        print(f"* preset coarse {coarse} fine {fine} ends " + (f"locked at {delay:.0f} ps" if delay else "without lock"))
    print_figures([("harmonic_locks", sweep["harmonic"] + sweep["none"]), ("preset_runs_locked_at_t", sweep["lock"]),
                   ("preset_runs_without_lock", sweep["none"])]
                  + ([("preset_slowest_lock_cycles", sweep["slowest_cycles"])] if sweep["slowest_cycles"] else []))
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, line.MeasureError, detector.MeasureError, model.TableError, cocotb_run.RunError,
            carry.CarryError, BenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
