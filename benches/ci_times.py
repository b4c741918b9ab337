#!/usr/bin/env python3
"""Wall and CPU minutes of every bench run of a sign-off, the spec check's and the faults' reruns.

Each run folder holds command.log.cmd and command.log, written last. In the spec check the first
is written as the run starts, so their modification times bound the run's wall time. A fault's
reruns of one bench go one after another, but the sign-off writes every corner's command.log.cmd
as the fault starts, so a rerun starts at the latest end among its bench's earlier reruns. The
CPU minutes are the bench's own cpu_minutes line. Each wall time is printed against its bench's
minutes in the configuration, and the CPU minutes are summed against the sign-off's budget and
aim. The two-core estimate is half the CPU sum plus the wall time of CI's set-up and tests, which
.ci/run measures and passes.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUDGET_CPU_MINUTES = 200.0
AIM_CPU_MINUTES = 160.0
CI_LIMIT_MINUTES = 120.0
CI_CORES = 2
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


def run_times(log, after=None):
    """(wall minutes, cpu minutes or None) of one run from its command.log and command.log.cmd,
    started no sooner than after (a time in seconds) where that is given."""
    start = Path(f"{log}.cmd")
    if not start.exists():
        raise ReportError(f"{start} is missing, so the run's start is not known")
    begun = max(start.stat().st_mtime, after) if after is not None else start.stat().st_mtime
    wall = (log.stat().st_mtime - begun) / 60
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
        for start in sorted(build.glob(f"{pattern}.cmd")):
            if not start.with_suffix("").exists():
                raise ReportError(f"{start.parent} holds no command.log, so the run never ended")
        for log in sorted(build.glob(pattern)):
            bench = log.parent.parent.name
            run = str(log.parent.relative_to(build))
            after = None
            if part == "faults":
                ends = [other.stat().st_mtime for other in log.parent.parent.glob("*/command.log")]
                earlier = [end for end in ends if end < log.stat().st_mtime]
                after = max(earlier) if earlier else None
            rows.append((part, run, bench, *run_times(log, after)))
    if not any(part == "spec" for part, *_ in rows):
        raise ReportError(f"no bench run of the spec check under {build}")
    return rows


def setup_minutes(text):
    """Wall minutes of CI's set-up and tests from the seconds that .ci/run passes (None when it passes none)."""
    if text is None:
        return None
    try:
        seconds = float(text)
    except ValueError:
        raise ReportError(f"--setup-seconds reads {text!r}") from None
    if not 0 <= seconds < 86400:
        raise ReportError(f"--setup-seconds {seconds:g} is not a wall time of CI's set-up")
    return seconds / 60


def report(rows, limits, setup):
    """Lines of the table, its sums and the two-core estimate; the run with the largest share of its limit is named."""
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
    if total > BUDGET_CPU_MINUTES:
        verdict = "over the budget"
    elif total > AIM_CPU_MINUTES:
        verdict = "within the budget, over the aim"
    else:
        verdict = "within the aim"
    lines.append(f"cpu_minutes: spec check {sums['spec']:.2f}, faults {sums['faults']:.2f}, "
                 f"whole sign-off {total:.2f} against a budget of {BUDGET_CPU_MINUTES:g} "
                 f"and an aim of {AIM_CPU_MINUTES:g} ({verdict})")
    if setup is None:
        lines.append("two-core wall estimate: not made, because the wall time of CI's set-up and tests "
                     "was not passed (--setup-seconds)")
    else:
        estimate = total / CI_CORES + setup
        lines.append(f"two-core wall estimate: {estimate:.1f} minutes ({total:.2f} / {CI_CORES} + {setup:.1f} "
                     f"of set-up and tests) against CI's {CI_LIMIT_MINUTES:g}")
    if missing:
        lines.append(f"the sums are lower bounds: {len(missing)} runs print no cpu_minutes ({', '.join(missing)})")
    if worst:
        lines.append(f"largest share of a bench's limit: {100 * worst[0]:.0f}% ({worst[1]})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=ROOT / "build" / "signoff" / "cacsam")
    parser.add_argument("--config", default=ROOT / "signoff" / "cacsam.toml")
    parser.add_argument("--setup-seconds", default=None,
                        help="wall seconds from CI's start to the sign-off's: set-up, build and tests")
    args = parser.parse_args(argv)
    try:
        setup = setup_minutes(args.setup_seconds)
        lines = report(collect(args.build), bench_limits(args.config), setup)
    except ReportError as error:
        print(f"ci_times failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))

    # the table is printed, but a missing estimate still fails
    if setup is None:
        print("ci_times failed: .ci/run must pass --setup-seconds, the seconds from its start to the sign-off's",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
