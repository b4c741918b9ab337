#!/usr/bin/env python3
"""Logic bench: cacsam_logic in Icarus, closed around the model with measured line tables, self-checking."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as mirror  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from tb import cocotb_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "logic_bench_parameters.json"
NOMINAL_PERIOD_PS = 500.0
TOO_FAST_MARGIN = 0.8
TOO_SLOW_MARGIN = 1.3
# the defaults in the RTL that the bench builds, read from its source
PARAMETERS_RTL = mirror.Parameters.from_rtl(cocotb_run.RTL / "cacsam_logic.sv")
CEILING_STEP = 64
# DAC codes between the lock point and the limit at which the stop case's line model stops tap 0
STOP_MARGIN = 40
# At ss no 2 GHz edge reaches tap 8 from about coarse 29 on (transistors, schematic).
LOST_FROM = 29


class BenchError(RuntimeError):
    pass


def load_parameters(path=PARAMETERS):
    """Line table, offsets and sensitivity for each parameter set, from the project's own runs."""
    if not Path(path).is_file():
        raise BenchError(f"no parameter file at {path}")
    try:
        sets = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    for name in ("typical", "slow", "fast"):
        if name not in sets:
            raise BenchError(f"{path} has no {name} parameters")
        missing = {"table", "run", "corner", "detector_offset_ps", "sampler_offset_ps", "sensitivity", "drift",
                   "element", "vdd_v", "quasi_static"} - set(sets[name])
        if missing:
            raise BenchError(f"{path}: {name} lacks {sorted(missing)}")
    for entry in sets.values():
        model.dac_time_constants(entry["corner"])  # its DAC lag is in the table
        entry["line"] = model.LineTable.from_csv(Path(path).parent / entry["table"]).filled()
        entry["element_path"] = str((Path(path).parent / entry["element"]).resolve())
        entry["element_table"] = model.ElementTable.from_csv(entry["element_path"])
    return sets


def plant(entry, folder, period_ps=NOMINAL_PERIOD_PS, duty=0.5):
    table = folder / f"line_{entry['name']}.csv"
    if not table.is_file():
        with open(table, "w") as file:
            file.write("coarse,fine,delay_ps\n")
            for coarse in range(model.COARSE_CODES):
                for fine in range(model.FINE_CODES):
                    file.write(f"{coarse},{fine},{entry['line'].delay_ps(coarse, fine):.3f}\n")
    return {"table": str(table), "period_ps": period_ps, "duty": duty, "offset_ps": -entry["detector_offset_ps"],
            "sampler_offset_ps": entry["sampler_offset_ps"], "sensitivity": entry["sensitivity"],
            "element": entry["element_path"], "corner": entry["corner"], "vdd_v": entry["vdd_v"],
            "dac_ceiling": PARAMETERS_RTL.dac_ceiling, "track_cycles": PARAMETERS_RTL.track_cycles,
            "settle_cycles": PARAMETERS_RTL.settle_cycles}


def model_plant(entry, period_ps=NOMINAL_PERIOD_PS, duty=0.5, quasi_static=False):
    """The same plant in Python, for the logic's mirror; quasi_static takes the element in the view
    of the kit's cards as loaded."""
    element = entry["element_table"]
    if quasi_static:
        element = element.scaled(entry["quasi_static"])
    slow_ps, fast_ps = model.dac_time_constants(entry["corner"])
    return model.Plant(entry["line"], period_ps, offset_ps=-entry["detector_offset_ps"], duty=duty,
                       sampler_offset_ps=tuple(entry["sampler_offset_ps"]),
                       sensitivity=model.Sensitivity(**entry["sensitivity"]), element=element, vdd_v=entry["vdd_v"],
                       tau_slow_ps=slow_ps, tau_fast_ps=fast_ps)


def nearest_code(line, delay_ps):
    """Preset code whose delay is nearest the target, and that delay, with the DAC at 0."""
    best = min(((c, f) for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)),
               key=lambda code: abs(line.delay_ps(*code) - delay_ps))
    return list(best) + [0], line.delay_ps(*best)


def short_preset(plant, ceiling, below_ps=(5.0, 40.0)):
    """A preset 40 DAC codes under the ceiling at the highest coarse code whose line at fine 127
    and the ceiling is still 5 to 40 ps short of the period, close enough for the lock pattern."""
    found = [coarse for coarse in range(model.COARSE_CODES)
             if (delay := plant.total_ps(coarse, model.FINE_CODES - 1, ceiling)) is not None
             and below_ps[0] <= plant.period_ps - delay <= below_ps[1]]
    if not found:
        raise BenchError(f"no coarse code leaves the line {below_ps[0]:g} to {below_ps[1]:g} ps short at the ceiling")
    return [max(found), 100, ceiling - 40]


def reachable_ceiling(plant, top=None, floor=None):
    """The highest ceiling, from the RTL's down in steps of CEILING_STEP, at which short_preset
    finds a line short of the period, and that preset."""
    top = PARAMETERS_RTL.dac_ceiling if top is None else top
    floor = CEILING_STEP if floor is None else floor
    ceiling = top
    while ceiling >= floor:
        try:
            return ceiling, short_preset(plant, ceiling)
        except BenchError:
            ceiling -= CEILING_STEP
    raise BenchError(f"no ceiling from {top} down to {floor} leaves the line 5 to 40 ps short")


def cases(sets, folder):
    """Every case: (name, test, configuration, what it covers)."""
    typical, slow, fast = sets["typical"], sets["slow"], sets["fast"]
    found = []
    for entry, multiple in ((typical, 2), (slow, 3)):
        code, delay = nearest_code(entry["line"], multiple * NOMINAL_PERIOD_PS)
        found.append((f"preset_{multiple}t", f"preset_{multiple}t",
                      {**plant(entry, folder), "preset": code, "limit_us": 10.0},
                      f"preset coarse {code[0]} fine {code[1]}, line {delay:.0f} ps, {entry['name']} line"))
    for entry in (typical, slow, fast):
        found.append((f"placement_{entry['name']}", "lock_range", plant(entry, folder),
                      f"lock from reset at 2.0 GHz, {entry['name']} line and element"))
    for entry in (slow, fast):
        for frequency in (1.8, 2.2):
            for duty in (0.45, 0.55):
                found.append((f"lock_{entry['name']}_{frequency:g}ghz_duty{round(100 * duty)}", "lock_range",
                              plant(entry, folder, 1e3 / frequency, duty), "lock from reset"))
    shortest = slow["line"].delay_ps(0, 0)
    longest = typical["line"].delay_ps(model.COARSE_CODES - 1, model.FINE_CODES - 1)
    found.append(("too_fast", "too_fast", {**plant(slow, folder, TOO_FAST_MARGIN * shortest), "run_us": 4.0},
                  f"input period {TOO_FAST_MARGIN * shortest:.0f} ps, slow line"))
    found.append(("too_slow", "too_slow", {**plant(typical, folder, TOO_SLOW_MARGIN * longest), "run_us": 8.0},
                  f"input period {TOO_SLOW_MARGIN * longest:.0f} ps, typical line"))
    found.append(("too_fast_retry", "too_fast_retry",
                  {**plant(slow, folder, TOO_FAST_MARGIN * shortest), "limit_us": 4.0},
                  "too_fast held through two retry searches"))
    found.append(("too_slow_retry", "too_slow_retry",
                  {**plant(typical, folder, TOO_SLOW_MARGIN * longest), "limit_us": 16.0},
                  "too_slow held through two retry searches, STATUS read in the first"))
    for name, about in (("loss_normal", "1 us loss in normal operation"), ("loss_hold", "1 us loss in hold"),
                        ("loss_bypass", "1 us loss in bypass"), ("loss_3us", "3 us loss"),
                        ("two_losses", "two losses within 1 us"), ("stopped_high", "input stopped high for 1 us"),
                        ("stopped_low", "input stopped low for 1 us"),
                        ("reset_at_lock", "reset in the first cycle after the outputs open"),
                        ("reset_in_lock", "reset after 1 us in lock"),
                        ("registers", "reset values, writes and read-back"), ("unmapped", "unmapped addresses")):
        found.append((name, name, plant(typical, folder), about))
    for entry, name in ((typical, "drift"), (fast, "drift_fast")):
        found.append((name, "drift", {**plant(entry, folder), "drift": entry["drift"]},
                      f"lock from reset, then the supply {entry['drift']['vdd_mv']:+.0f} mV and back, temperature "
                      f"{entry['drift']['temp_c']:+.0f} C, {entry['name']} line"))
    preset = model.preset_codes(model_plant(fast), PARAMETERS_RTL.place_top)
    found.append(("drift_fast_preset", "drift_preset", {**plant(fast, folder), "drift": fast["drift"],
                                                        "preset": list(preset)},
                  f"preset coarse {preset[0]} fine {preset[1]} DAC {preset[2]}, then the same drift, fast line"))
    found.append(("bypass_ceiling", "bypass_ceiling", plant(typical, folder), "manual DAC code 1023 in bypass"))
    # Where the element at the RTL's ceiling makes every line longer than the period, tracking
    # can't reach the ceiling, so the case instantiates the logic with the highest ceiling that
    # the typical line can be left short at, in steps of CEILING_STEP codes. A case with no such
    # ceiling is still listed, as a failure.
    try:
        ceiling, short = reachable_ceiling(model_plant(typical))
        config = {**plant(typical, folder), "preset": short, "run_us": 3.0, "dac_ceiling": ceiling}
        built = "" if ceiling == PARAMETERS_RTL.dac_ceiling else f", logic built with DAC_CEILING {ceiling}"
        if built:
            config["rtl_parameters"] = {"DAC_CEILING": ceiling}
        found.append(("track_ceiling", "track_ceiling", config,
                      f"preset coarse {short[0]} fine {short[1]} DAC {short[2]}, line short of the period{built}"))
    except BenchError as error:
        found.append(("track_ceiling", None, {"not_built": str(error)}, "tracking up to the ceiling"))
    found.append(("stop_tap0", "stop_tap0", {**plant(typical, folder), "stop_margin": STOP_MARGIN,
                                             "loss_clear": PARAMETERS_RTL.loss_clear},
                  f"tap 0 stops {STOP_MARGIN} DAC codes above the lock point, reached in bypass"))
    # Tap 0 stops only above every code that the search and the placement reach.
    power_up = [model.COARSE_CODES - 1, model.FINE_CODES - 1, PARAMETERS_RTL.dac_ceiling]
    stop_limit = model.COARSE_CODES - 1 + PARAMETERS_RTL.place_top
    found.append(("power_up_stop", "power_up_stop", {**plant(typical, folder), "power_up": power_up,
                                                     "stop_limit": stop_limit},
                  f"codes power up at coarse {power_up[0]}, fine {power_up[1]}, DAC {power_up[2]}, where tap 0 "
                  f"stops (coarse + DAC above {stop_limit}), lock from the release"))
    for frequency in (2.0, 2.2):
        found.append((f"lost_taps_slow_{frequency:g}ghz", "lock_below_lost",
                      {**plant(slow, folder, 1e3 / frequency), "lost_from": LOST_FROM},
                      f"no edge at tap 8 from coarse {LOST_FROM} on, taps reading 00111111, slow line at "
                      f"{frequency:g} GHz"))
    return found


def group(name):
    """Cases that close the loop, reset cases and register cases, each counted apart as well."""
    if name.startswith("reset_"):
        return "reset"
    if name in ("registers", "unmapped"):
        return "registers"
    return "loop"


def run_case(runner, folder, name, test, config):
    """One case on the built RTL: its failures and its result. A case that could not be built
    (test None) fails with the reason in its configuration."""
    if test is None:
        return [config["not_built"]], {}
    try:
        if "rtl_parameters" in config:
            folder = Path(folder) / f"{name}_rtl"
            runner = cocotb_run.build(folder, parameters=config["rtl_parameters"])
        result = cocotb_run.run(runner, folder, "test_logic_cases", test, config, name=name)
    except cocotb_run.RunError as error:
        return [str(error)], {}
    return result["failed"] + (["the test stopped with a failed assertion"] if result["test_failed"] else []), result


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    sets = load_parameters(args.parameters)
    for name, entry in sets.items():
        entry["name"] = name
        print(f"* {name} parameters: {entry['run']}")
    runner = cocotb_run.build(folder)
    print("* cases: cacsam_logic in Icarus under cocotb, closed around the model")

    failures = {"loop": 0, "reset": 0, "registers": 0}
    for name, test, config, about in cases(sets, folder):
        if args.only and name not in args.only:
            continue
        failed, result = run_case(runner, folder, name, test, config)
        notes = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                          for key, value in result.get("notes", {}).items())
        if failed:
            failures[group(name)] += 1
            print(f"* case {name} FAILED ({about}): {'; '.join(failed)}")
        else:
            print(f"* case {name} passed ({about}){': ' + notes if notes else ''}")
    print(f"failures = {sum(failures.values())}")
    for kind, count in failures.items():
        print(f"failures_{kind} = {count}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.TableError, cocotb_run.RunError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
