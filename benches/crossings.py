#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, held to its rows."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
ROW_FILES = (ROOT / "signoff" / "cacsam.limits.toml", ROOT / "signoff" / "cacsam.toml")
TYPICAL = "tt_0v70_25c"

# longest first, and the line before the buffer, which takes its tracked point from it
BENCHES = ("line", "detector", "sampler", "outbuf", "div4", "bias")

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
NOTE = re.compile(r"^[#*] ")


class CrossingError(RuntimeError):
    pass


# rows and judgement

def rows(bench, files=ROW_FILES):
    """Every [[spec]] row whose figure the bench prints, from the locked limits and the project's file."""
    found = []
    for path in files:
        with open(path, "rb") as file:
            found += [row for row in tomllib.load(file).get("spec", []) if row["figure"].split(".")[0] == bench]
    return found


def judge(row, value):
    """'met' or 'missed'; 'info' for a row held at the typical corner alone and 'stretch' for a stretch row."""
    if row.get("corners") == [TYPICAL]:
        return "info"
    if not math.isfinite(value):
        return "missed"
    inside = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    if row.get("stretch"):
        return "stretch met" if inside else "stretch missed"
    return "met" if inside else "missed"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def parse_figures(text):
    """'name = number' lines of a bench's output; notes start with '# ' or '* ', and any other line fails."""
    figures = {}
    for number, raw in enumerate(text.splitlines(), 1):
        entry = raw.strip()
        if not entry or NOTE.match(entry):
            continue
        match = FIGURE.match(entry)
        if not match:
            raise CrossingError(f"line {number} of the bench output is not a figure: {entry!r}")
        figures[match[1]] = float(match[2])
    if not figures:
        raise CrossingError("the bench printed no figure")
    return figures


# the buffer's tracked point from the line run

def tracked_point(line_folder):
    """Lock band and mean vddl at fine 127 in that band, from the line bench's band run at 2 GHz.

    The band run holds (band, fine) for each of line.LINE_BAND_FINE_CODES in order, and the
    vddl at the last one is the lowest of the tracked range, where the buffer bench is judged.
    """
    folder = Path(line_folder)
    try:
        band = int(parse_figures((folder / "stdout.log").read_text())["lock_band"])
    except (OSError, KeyError) as error:
        raise CrossingError(f"{folder}: the line run gives no lock band ({error})") from None
    try:
        data = np.loadtxt(folder / "line_band.dat", ndmin=2)
    except (OSError, ValueError) as error:
        raise CrossingError(f"cannot read {folder / 'line_band.dat'}: {error}") from None
    if data.shape[1] < 20 or len(data) < 100:
        raise CrossingError(f"{folder / 'line_band.dat'} has {data.shape} values, not the band run's columns")
    steps = [(band, fine, line.PERIOD_PS, line.BAND_CYCLES) for fine in line.LINE_BAND_FINE_CODES]
    first, last = line.step_windows(steps, line.BAND_START_CYCLES)[1][-1]
    inside = (data[:, 0] >= first) & (data[:, 0] <= last)
    if inside.sum() < 10:
        raise CrossingError(f"{folder / 'line_band.dat'} ends before the fine 127 window")
    return band, round(float(np.mean(data[inside, 19])), 4)


# runs

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "unknown"
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def command(crossing, bench, folder):
    args = [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", crossing, "--out", str(folder)]
    if bench == "outbuf":
        coarse, vddl = tracked_point(folder.parent / "line")
        args += ["--coarse", str(coarse), "--vddl", f"{vddl:.4f}"]
    return args


def run(crossing, bench):
    """Run one bench at one crossing in its own folder and record the outcome in result.json.

    A bench that fails is recorded too, with its exit code, so that the report shows it.
    """
    if crossing not in sim.crossings():
        raise CrossingError(f"no crossing is named {crossing}")
    if bench not in BENCHES:
        raise CrossingError(f"{bench} is not a bench of the crossings")
    folder = OUT / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    result = {"crossing": crossing, "bench": bench, "commit": commit(),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    start = time.time()
    try:
        args = command(crossing, bench, folder)
    except CrossingError as error:
        result.update(returncode=None, error=str(error))
    else:
        result["command"] = " ".join(args[1:]).replace(str(ROOT) + "/", "")
        with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
            done = subprocess.run(args, cwd=ROOT, env=env, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        result["returncode"] = done.returncode
    result["wall_minutes"] = round((time.time() - start) / 60, 2)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# report

def outcome(folder):
    """The recorded run and its figures, or the reason why it has none."""
    path = Path(folder) / "result.json"
    if not path.exists():
        return None, {}, "not run"
    result = json.loads(path.read_text())
    if result.get("returncode") != 0:
        reason = result.get("error") or f"exit code {result.get('returncode')}"
        stderr = Path(folder) / "stderr.log"
        lines = stderr.read_text(errors="replace").strip().splitlines() if stderr.exists() else []
        return result, {}, f"failed: {lines[-1] if lines else reason}"
    try:
        return result, parse_figures((Path(folder) / "stdout.log").read_text()), None
    except (OSError, CrossingError) as error:
        return result, {}, f"garbled: {error}"


def report(crossings, benches=BENCHES, out=OUT):
    """Print every figure of every run beside its rows; returns the count of misses and failed runs."""
    bad = 0
    for crossing in crossings:
        process, vdd, temp, params = sim.corner_params(crossing)
        spreads = ", ".join(f"{key} {value}" for key, value in params.items() if key != "wire_scale")
        print(f"== {crossing}: {process}, {vdd} V, {temp} C, {spreads} (outside the locked corners)")
        for bench in benches:
            result, figures, problem = outcome(out / crossing / bench)
            if problem:
                bad += 1
                print(f"{bench}: {problem}")
                continue
            print(f"{bench}: commit {result['commit']}, {result['date']}, {result['wall_minutes']} wall minutes, "
                  f"{figures.get('cpu_minutes', math.nan):g} CPU minutes")
            held = rows(bench)
            for row in held:
                if row["figure"].split(".", 1)[1] in figures:
                    continue
                if row.get("corners") == [TYPICAL]:
                    print(f"  {row['figure']}: not printed, {row['name']} is held at {TYPICAL} alone")
                else:
                    bad += 1
                    print(f"  {row['figure']}: not printed, {row['name']} {limit_text(row)} missed")
            for name, value in figures.items():
                marks = []
                for row in held:
                    if row["figure"] == f"{bench}.{name}":
                        verdict = judge(row, value)
                        bad += verdict == "missed"
                        marks.append(f"{row['name']} {limit_text(row)} {verdict}")
                print(f"  {bench}.{name} = {value:g}" + (f"   {'; '.join(marks)}" if marks else ""))
    print(f"crossings: {bad} missed rows or failed runs")
    return bad


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    one = commands.add_parser("run", help="run one bench at one crossing")
    one.add_argument("target", help="CROSSING/BENCH")
    show = commands.add_parser("report", help="print every run's figures with its rows' limits")
    show.add_argument("crossings", nargs="*")
    args = parser.parse_args()
    try:
        if args.action == "run":
            crossing, _, bench = args.target.partition("/")
            result = run(crossing, bench)
            print(f"{args.target}: exit code {result['returncode']}, {result['wall_minutes']} wall minutes")
            return 0
        return int(report(args.crossings or list(sim.crossings())) > 0)
    except (CrossingError, sim.SimError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
