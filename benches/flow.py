#!/usr/bin/env python3
"""Logic flow bench: the stock ORFS run on the logic, then slack, routing, area and power in lock from its reports."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast", "typical")
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}


class ReportError(RuntimeError):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, not one")
    return found[0]


def slacks_ns(log):
    """Worst setup and hold slack of one STA log, in ns."""
    if "cacsam_sta_complete" not in log:
        raise ReportError("the STA run never reached its end")
    unit = one(r"^\s*time\s+(\S+)\s*$", log, "time unit")
    if unit not in TIME_UNITS:
        raise ReportError(f"time unit {unit} is not known here")
    scale = TIME_UNITS[unit]
    setup = float(one(r"^cacsam_setup_slack\s+(\S+)\s*$", log, "setup slack"))
    hold = float(one(r"^cacsam_hold_slack\s+(\S+)\s*$", log, "hold slack"))
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise ReportError("a slack is not a finite number: nothing is timed")
    return setup * scale, hold * scale


def area_um2(log):
    return float(one(r"^Design area\s+([0-9.]+)\s+um\^2\b", log, "design area"))


def power_section(log, name):
    """The part of the TT log from the marker of one power report to the next marker."""
    parts = re.split(r"^cacsam_power (\w+)\s*$", log, flags=re.M)
    found = [body for key, body in zip(parts[1::2], parts[2::2]) if key == name]
    if len(found) != 1:
        raise ReportError(f"the STA log has {len(found)} {name} power reports, not one")
    return found[0]


def power_mw(log):
    """Total power of one TT report, in mW."""
    if not re.search(r"^\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)", log, re.M):
        raise ReportError("the power report has no header in watts")
    total = one(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", log, "total power")
    return float(total) * 1e3


def pins_from_dump(log):
    """Pins that read_vcd annotated, and the count of every pin in the annotation report.

    The summary above the listing gives a count for each origin. A pin that the dump missed keeps the
    activity file's annotation (counted as input) or none, and more missed pins than annotated ones fails.
    """
    summary = re.search(r"((?:^\w+ +\d+\s*\n)+)Annotated pins:\s*$", log, re.M)
    if not summary:
        raise ReportError("the STA log has no activity annotation report")
    counts = {origin: int(count) for origin, count in re.findall(r"^(\w+) +(\d+)", summary[1], re.M)}
    if "unannotated" not in counts:
        raise ReportError("the annotation summary has no count of unannotated pins")
    annotated = set(re.findall(r"^ +vcd (\S+)\s*$", log, re.M))
    if len(annotated) != counts.get("vcd", 0):
        raise ReportError(f"the annotation report lists {len(annotated)} pins from the dump, "
                          f"its summary {counts.get('vcd', 0)}")
    total = sum(counts.values())
    if 2 * (total - len(annotated)) > total:
        raise ReportError(f"read_vcd annotated {len(annotated)} of {total} pins: the dump does not fit the netlist")
    return annotated, total


def registers_without_activity(log):
    """Registers with an output pin that the gate-level dump left without activity, and the register count."""
    pins = re.findall(r"^cacsam_register_pin (\S+)\s*$", log, re.M)
    if not pins:
        raise ReportError("the STA log lists no register pins")
    annotated, _ = pins_from_dump(log)
    registers = {pin.rsplit("/", 1)[0] for pin in pins}
    missed = {pin.rsplit("/", 1)[0] for pin in pins if pin not in annotated}
    return len(missed), len(registers)


def unconstrained(log):
    """Endpoints that no clock or constraint reaches, from check_setup."""
    found = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?", log, re.M)
    return int(found[1]) if found else 0


def route_violations(metrics):
    """Detailed-routing violations from the ORFS route step's metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"the route metrics have no {key}")
    return int(metrics[key])


def figures(work):
    logs = {}
    for corner in CORNERS:
        path = work / f"sta_{corner}.log"
        if not path.exists():
            raise ReportError(f"no STA log at {corner}")
        logs[corner] = path.read_text(errors="replace")
    metrics = work / "logs" / "asap7" / "cacsam_logic" / "base" / "5_2_route.json"
    if not metrics.exists():
        raise ReportError("no route metrics")
    out = {}
    for corner in ("slow", "fast"):
        out[f"setup_slack_{corner}_ns"], out[f"hold_slack_{corner}_ns"] = slacks_ns(logs[corner])
        out[f"unconstrained_endpoints_{corner}"] = unconstrained(logs[corner])
    typical = logs["typical"]
    slacks_ns(typical)
    out["route_violations"] = route_violations(json.loads(metrics.read_text()))
    out["cell_area_um2"] = area_um2(typical)
    annotated, pins = pins_from_dump(typical)
    out["pins_without_activity"], out["pins"] = pins - len(annotated), pins
    out["registers_without_activity"], out["registers"] = registers_without_activity(typical)
    out["logic_power_mw"] = power_mw(power_section(typical, "simulated"))
    out["logic_power_propagated_mw"] = power_mw(power_section(typical, "propagated"))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--reports", type=Path, default=None, help="read the reports of an earlier run only")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "flow").resolve()
    try:
        if args.reports is None:
            done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work / "orfs")], cwd=ROOT)
            if done.returncode != 0:
                raise ReportError(f"flow/run.sh exited with {done.returncode}")
        result = figures(args.reports or work / "orfs")
    except (ReportError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("* note: logic_power_mw takes every pin's activity from a zero-delay replay of the routed netlist over the")
    print("*   lock window of the RTL run at TT, so it leaves out glitch power; logic_power_propagated_mw propagates")
    print("*   the RTL run's register and input activity through the gates instead, and is printed for comparison")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
