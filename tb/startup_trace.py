#!/usr/bin/env python3
"""Start-up timing diagram: cacsam_logic in Icarus from reset to lock around the model at 2.0 GHz."""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402
from model import cacsam_logic as mirror  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from tb import cocotb_run  # noqa: E402

PERIOD_PS = 500.0
LIMIT_US = 3.0
AFTER_NS = 200.0
ALL_OPEN = 0xFF
PLOT = ROOT / "doc" / "plots" / "startup_timing.png"
GENERATOR = "tb/startup_trace.py (make timing)"

PHASES = ("reset", "close", "minimum_delay", "band_search", "placement", "release", "tracking", "lock", "open")
PHASE_TITLES = {"reset": "reset held", "close": "reset release, gates closed", "minimum_delay": "minimum delay (band 0)",
                "band_search": "coarse band search", "placement": "placement of the element",
                "release": "fast path released, vtrkp settling", "tracking": "tracking until lock",
                "lock": "lock to outputs enabled", "open": "outputs enabled"}
KEYS = ("rst_n", "state", "coarse", "fine", "oe", "locked", "trk", "trk_fast")
STATUS_BITS = (("locked", 0), ("reference_lost", 1), ("too_fast", 2), ("too_slow", 3), ("outputs_open", 4))


class TraceError(ValueError):
    pass


def label(row):
    """Start-up phase of one logic-cycle row. An output open anywhere but in lock fails, and so does
    the DAC's fast path closed with an output open."""
    for key in KEYS:
        if key not in row:
            raise TraceError(f"a row at {row.get('time_ps')} ps has no {key}")
    if row["rst_n"] == 0:
        return "reset"
    if any(row[key] is None for key in KEYS):
        raise TraceError(f"unknown value after the reset at {row['time_ps']} ps: {row}")
    state, locked, oe = row["state"], row["locked"], row["oe"]
    if oe and row["trk_fast"]:
        raise TraceError(f"the DAC's fast path is closed with outputs open at {row['time_ps']} ps")
    if state == mirror.TRACK and locked and oe == ALL_OPEN:
        return "open"
    if oe == 0:
        if state == mirror.CLOSE:
            return "close"
        if state == mirror.SEARCH and row["coarse"] == 0:
            return "minimum_delay"
        if state in (mirror.SEARCH, mirror.SLOW_CHECK):
            return "band_search"
        if state == mirror.PLACE:
            return "placement"
        if state == mirror.SETTLE and not row["trk_fast"]:
            return "release"
        if state == mirror.TRACK:
            return "lock" if locked else "tracking"
    raise TraceError(f"state {mirror.STATE_NAMES[state] if state < len(mirror.STATE_NAMES) else state} with "
                     f"locked {row['locked']} and oe {row['oe']:#x} at {row['time_ps']} ps is no start-up phase")


def phases(rows):
    """Each phase once, in start-up order: (name, first row, rows).

    A phase missing, out of order or met twice fails, and so does a trace that never opens
    the outputs.
    """
    if not rows:
        raise TraceError("the trace is empty")
    runs = []
    for index, row in enumerate(rows):
        name = label(row)
        if runs and runs[-1][0] == name:
            runs[-1][2] += 1
        else:
            runs.append([name, index, 1])
    names = [run[0] for run in runs]
    if names != list(PHASES):
        raise TraceError(f"the start-up went {' > '.join(names)}, not {' > '.join(PHASES)}")
    return [tuple(run) for run in runs]


def status_delay(status_rows, after_ps, bit):
    """First clk_hk row at or after after_ps with the STATUS bit set: (time in ps, rows waited)."""
    waited = 0
    for row in status_rows:
        if row["time_ps"] < after_ps:
            continue
        if row["status"] is None:
            raise TraceError(f"STATUS unknown at {row['time_ps']} ps")
        if row["status"] >> bit & 1:
            return row["time_ps"], waited
        waited += 1
    raise TraceError(f"STATUS bit {bit} never set after {after_ps} ps")


def counts(result):
    """Cycle counts of the start-up phases and of the STATUS bits that follow them."""
    rows = result["logic"]
    found = phases(rows)
    logic_ns = result["logic_period_ps"] / 1e3
    table = []
    for name, first, length in found:
        start_ns = (rows[first]["time_ps"] - result["reset_release_ps"]) / 1e3
        table.append({"phase": name, "cycles": length, "ns": length * logic_ns, "start_ns": start_ns})
    lock_row = rows[dict((name, first) for name, first, _ in found)["lock"]]
    status = {}
    for name, bit in (("locked", 0), ("outputs_open", 4)):
        time, waited = status_delay(result["status"], lock_row["time_ps"], bit)
        status[name] = (time - lock_row["time_ps"]) / 1e3
    return table, status


def run(folder, parameters=logic_bench.PARAMETERS):
    sets = logic_bench.load_parameters(parameters)
    typical = {**sets["typical"], "name": "typical"}
    config = {**logic_bench.plant(typical, folder, PERIOD_PS), "limit_us": LIMIT_US, "after_ns": AFTER_NS}
    runner = cocotb_run.build(folder)
    result = cocotb_run.run(runner, folder, "test_startup", "startup_trace", config, name="startup")
    if not result.get("locked"):
        raise TraceError(f"no lock with every output open within {LIMIT_US:g} us, see {folder / 'startup.log'}")
    return typical["run"], result


def lanes(result):
    """Time axis in ns from the reset release, and each drawn signal."""
    release = result["reset_release_ps"]
    rows = result["logic"]
    time = [(row["time_ps"] - release) / 1e3 for row in rows]
    signals = {
        "rst_n": [row["rst_n"] for row in rows],
        "state": [row["state"] if row["state"] is not None else math.nan for row in rows],
        "coarse": [row["coarse"] if row["coarse"] is not None else math.nan for row in rows],
        "fine": [row["fine"] if row["fine"] is not None else math.nan for row in rows],
        "DAC": [row["trk"] if row["trk"] is not None else math.nan for row in rows],
        "trk_fast": [row["trk_fast"] or 0 for row in rows],
        "locked": [row["locked"] or 0 for row in rows],
        "outputs enabled": [bin(row["oe"] or 0).count("1") for row in rows],
    }
    status_time = [(row["time_ps"] - release) / 1e3 for row in result["status"]]
    status = {name: [(row["status"] or 0) >> bit & 1 for row in result["status"]] for name, bit in STATUS_BITS}
    return time, signals, status_time, status


def plot(path, result, table, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, signals, status_time, status = lanes(result)
    figure, axes = plt.subplots(10, 1, figsize=(8, 9.5), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [0.9, 0.6, 1.3, 1, 1, 1, 0.6, 0.6, 0.8, 1.6]})

    # phases, labelled in three rows because the short ones sit close together
    stop = time[-1]
    for index, entry in enumerate(table):
        end = table[index + 1]["start_ns"] if index + 1 < len(table) else stop
        axes[0].axvspan(entry["start_ns"], end, color="tab:blue" if index % 2 else "tab:orange", alpha=0.25)
        axes[0].text(entry["start_ns"], (0.08, 0.4, 0.72)[index % 3],
                     f"{entry['phase'].replace('_', ' ')}: {entry['cycles']}", fontsize=6)
    axes[0].set_yticks([])
    axes[0].set_ylim(0, 1)
    axes[0].set_ylabel("phase,\nlogic cycles", fontsize=7, rotation=0, ha="right", va="center")

    used = sorted(set(value for value in signals["state"] if not math.isnan(value)))
    names = ("rst_n", "state", "coarse", "fine", "DAC", "trk_fast", "locked", "outputs enabled")
    for axis, name in zip(axes[1:9], names):
        axis.step(time, signals[name], where="post", linewidth=1)
        axis.set_ylabel(name, fontsize=7, rotation=0, ha="right", va="center")
    axes[2].set_yticks(used, [mirror.STATE_NAMES[value] for value in used])
    for axis in (axes[1], axes[6], axes[7]):
        axis.set_yticks([0, 1])
        axis.set_ylim(-0.2, 1.3)
    axes[8].set_yticks([0, 8])

    for offset, (name, _) in enumerate(STATUS_BITS):
        level = [1.4 * offset + value for value in status[name]]
        axes[9].step(status_time, level, where="post", linewidth=1)
    axes[9].set_yticks([1.4 * k + 0.5 for k in range(len(STATUS_BITS))], [name for name, _ in STATUS_BITS])
    axes[9].set_ylabel("STATUS\n(clk_hk)", fontsize=7, rotation=0, ha="right", va="center")
    axes[9].set_xlabel("time from the reset release (ns), logic cycle 2 ns", fontsize=7)

    for entry in table[1:]:
        for axis in axes[1:]:
            axis.axvline(entry["start_ns"], color="grey", linewidth=0.5, linestyle=":")
    for axis in axes:
        axis.tick_params(labelsize=7)
    axes[0].set_title("start-up at 2.0 GHz: cacsam_logic in Icarus around the model, typical line and element tables",
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"generated by {GENERATOR}: cacsam_logic (RTL) in Icarus around "
                                                  f"the Python model with the line table of {source}",
                                   "Software": GENERATOR})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "startup")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    source, result = run(folder)
    table, status = counts(result)
    print(f"* cacsam_logic in Icarus around the model at {1e3 / PERIOD_PS:.1f} GHz, typical line table ({source})")
    print(f"* reset held by the bench for {table[0]['cycles']} logic cycles; times below are from its release")
    print(f"{'phase':<32}{'cycles':>8}{'ns':>8}{'starts at ns':>14}")
    for entry in table:
        print(f"{PHASE_TITLES[entry['phase']]:<32}{entry['cycles']:>8}{entry['ns']:>8.0f}{entry['start_ns']:>14.0f}")
    for entry in table[1:-1]:
        print(f"{entry['phase']}_cycles = {entry['cycles']}")
    print(f"outputs_open_after_release_ns = {table[-1]['start_ns']:.0f}")
    print(f"status_locked_after_lock_ns = {status['locked']:.0f}")
    print(f"status_outputs_open_after_lock_ns = {status['outputs_open']:.0f}")
    (folder / "startup_counts.json").write_text(json.dumps({"phases": table, "status_ns": status}, indent=1))
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    plot(args.plot, result, table, source)
    print(f"* plot: {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TraceError, logic_bench.BenchError, model.TableError, cocotb_run.RunError) as error:
        print(f"start-up trace failed: {error}", file=sys.stderr)
        sys.exit(1)
