#!/usr/bin/env python3
"""Wall and CPU minutes of every bench run of a sign-off, the spec check's and the faults' reruns.

Each run folder holds command.log.cmd, written as the run starts, and command.log, written last,
so their modification times bound the run's wall time. The CPU minutes are the bench's own
cpu_minutes line. Each wall time is printed against its bench's minutes in the configuration,
and the CPU minutes are summed against the architecture's budget for the whole sign-off.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET_CPU_MINUTES = 360.0
CPU_LINE = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.M)


class ReportError(RuntimeError):
    pass


def bench_limits(config):
    """{bench name: minutes} from the configuration's [[bench]] tables (None where it sets none)."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {config}: {error}") from None
    return {bench["name"]: bench.get("minutes") for bench in data.get("bench", [])}


def run_times(log):
    """(wall minutes, cpu minutes or None) of one run from its command.log and command.log.cmd."""
    start = Path(f"{log}.cmd")
    if not start.exists():
        raise ReportError(f"{start} is missing, so the run's start is not known")
    wall = (log.stat().st_mtime - start.stat().st_mtime) / 60
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return wall, None
    try:
        return wall, float(found[0])
    except ValueError:
        raise ReportError(f"{log}: cpu_minutes reads {found[0]!r}") from None


def collect(build):
    """Rows (part, run, bench, wall, cpu) of the spec check and of each fault's rerun."""
    build = Path(build)
    rows = []
    for part, pattern in (("spec", "spec/*/*/command.log"), ("faults", "faults/*/run/spec/*/*/command.log")):
        for log in sorted(build.glob(pattern)):
            bench = log.parent.parent.name
            run = str(log.parent.relative_to(build))
            rows.append((part, run, bench, *run_times(log)))
    if not any(part == "spec" for part, *_ in rows):
        raise ReportError(f"no bench run of the spec check under {build}")
    return rows


def report(rows, limits):
    """Lines of the table and its sums; the run with the largest share of its limit is named."""
    lines = [f"{'bench run':66s} {'wall_min':>8s} {'limit':>6s} {'share':>6s}  cpu_minutes"]
    worst = None
    sums = {"spec": 0.0, "faults": 0.0}
    missing = []
    for part, run, bench, wall, cpu in rows:
        limit = limits.get(bench)
        share = f"{100 * wall / limit:.0f}%" if limit else "-"
        if limit and (worst is None or wall / limit > worst[0]):
            worst = (wall / limit, run)
        lines.append(f"{run:66s} {wall:8.1f} {limit or '-':>6} {share:>6s}  "
                     f"{'prints no cpu_minutes' if cpu is None else f'{cpu:.2f}'}")
        if cpu is None:
            missing.append(run)
        else:
            sums[part] += cpu
    total = sums["spec"] + sums["faults"]
    lines.append(f"cpu_minutes: spec check {sums['spec']:.2f}, faults {sums['faults']:.2f}, "
                 f"whole sign-off {total:.2f} against {BUDGET_CPU_MINUTES:g}")
    if missing:
        lines.append(f"the sum is a lower bound: {len(missing)} runs print no cpu_minutes ({', '.join(missing)})")
    if worst:
        lines.append(f"largest share of a bench's limit: {100 * worst[0]:.0f}% ({worst[1]})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=ROOT / "build" / "signoff" / "cacsam")
    parser.add_argument("--config", default=ROOT / "signoff" / "cacsam.toml")
    args = parser.parse_args(argv)
    try:
        lines = report(collect(args.build), bench_limits(args.config))
    except ReportError as error:
        print(f"ci_times failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
