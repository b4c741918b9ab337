#!/usr/bin/env python3
"""Output buffer bench: delay, duty cycle, power, mismatch and enable gating at one corner."""

import argparse
import os
import queue
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = sim.NOMINAL_PERIOD_PS * 1e-12

# Tap rails at the lowest vddl of the tracked range: the 2 GHz lock band at fine code 127, with
# vddl as the line bench settles it there (mean over the measured window of that code in the
# line bench's 2 GHz band run, line bench runs at each corner on the long-gate stage with the
# 12-fin first-inverter PMOS). The first cut was judged with vddl forced to 0.5 V at coarse 32,
# below the tracked range, and that figure is still printed beside the row.
# The points hold at 2 GHz alone; a run at another input period needs its band's point from
# --coarse and --vddl.
TRACKED = {"tt_0v70_25c": (19, 0.588), "ss_0v665_105c": (6, 0.544), "ff_0v735_m40c": (44, 0.633)}
FORCED = (32, 0.5)
TYPICAL = "tt_0v70_25c"
SEEDS = 20
BATCH = 5
# simulations side by side, one core each
JOBS = 3
GATED_BUFFERS = 20
MISMATCH_AVT = 1.2e-3 * 1e-6          # V·m
FIN_WIDTH = 70.5e-9


class MeasureError(RuntimeError):
    pass


# waveform helpers

def load_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no wrdata header")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} holds a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path} is truncated or ragged")
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in lower:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    return columns


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level in one direction."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        index = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"no edge after {start * 1e12:.1f} ps")
    return later[0]


def delay_after(reference, target):
    """Delay from each reference time to the first target edge after it."""
    return np.array([first_after(target, start) - start for start in reference])


def high_fraction(t, v, level, start, stop):
    """Share of the time from start to stop that v spends above level."""
    t = np.asarray(t, float)
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 10:
        raise MeasureError("too few samples for a duty cycle")
    return np.trapezoid((np.asarray(v)[mask] > level).astype(float), t[mask]) / (t[mask][-1] - t[mask][0])


def pulse_widths(t, v, vdd):
    """Widths at vdd/2 of every whole high pulse and every low gap between two high pulses."""
    rises = crossings(t, v, vdd / 2, True)
    falls = crossings(t, v, vdd / 2, False)
    high = [first_after(falls, r) - r for r in rises if (falls > r).any()]
    low = [first_after(rises, f) - f for f in falls if (rises > f).any() and (rises < f).any()]
    return np.array(high), np.array(low)


def runts(v, vdd, low=0.2, high=0.8):
    """Excursions that leave one rail zone and return to it without reaching the other."""
    v = np.asarray(v, float)
    zone = np.where(v < low * vdd, "L", np.where(v > high * vdd, "H", "M"))
    sequence = [zone[0]]
    for z in zone[1:]:
        if z != sequence[-1]:
            sequence.append(z)
    return sum(1 for a, b, c in zip(sequence, sequence[1:], sequence[2:]) if b == "M" and a == c)


def gate_figures(t, outs, vdd, period, after=0.0):
    """Narrowest output pulse in percent of the period and the count of runts, over every gating case."""
    narrowest, runt_count, pulses = 100.0, 0, 0
    t = np.asarray(t, float)
    keep = t >= after
    t = t[keep]
    for v in outs:
        v = np.asarray(v, float)[keep]
        high, low = pulse_widths(t, v, vdd)
        pulses += len(high)
        runt_count += runts(v, vdd)
        for width in np.concatenate([high, low]):
            narrowest = min(narrowest, 100 * width / period)
    if pulses == 0:
        raise MeasureError("the gating cases show no output pulse at all")
    if runt_count:
        narrowest = 0.0
    return narrowest, runt_count


def gate_errors(t, outs, ons, offs, vdd, period, after=0.0, latency=2.0):
    """Outputs that rise while their oe has been low, or that miss their rising edges while it has
    been high, for more than latency periods. A gate that never closes gives no runt at all."""
    t = np.asarray(t, float)
    errors = 0
    for v, on, off in zip(outs, ons, offs):
        rises = crossings(t, v, vdd / 2, True)
        closed = [(after, on), (off + latency * period, t[-1])]
        errors += sum(int(((rises > start) & (rises < stop)).sum()) for start, stop in closed)
        open_start, open_stop = on + latency * period, off
        expected = int(np.floor((open_stop - open_start) / period + 1e-9))
        if ((rises > open_start) & (rises <= open_stop)).sum() < expected:
            errors += 1
    return errors


def sigma_vt(length, nfin):
    return MISMATCH_AVT / np.sqrt(nfin * FIN_WIDTH * length)


def subcircuit(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return match[0]


def mismatch_copy(text, new_name, rng):
    """A copy of the buffer with a threshold offset drawn for every device."""
    out = []
    for line in text.split("\n"):
        if re.match(r"(?i)^\.subckt", line):
            line = re.sub(r"(?i)cacsam_outbuf", new_name, line, count=1)
        device = re.match(r"(?i)^N\S+\s.*\bl=([0-9.]+)n\s+nfin=(\d+)", line)
        if device:
            offset = rng.normal(0.0, sigma_vt(float(device[1]) * 1e-9, int(device[2])))
            line += f" delvtrand={offset:.6f}"
        elif re.match(r"(?i)^N", line):
            raise MeasureError(f"cannot read the size of {line.split()[0]}")
        out.append(line)
    return "\n".join(out)


# runs

def point_params(point, period=PERIOD):
    """Stimuli for the stage that drives the buffer: its coarse code and vddl, and the input period."""
    coarse, vddl = point
    return f".param coarse={coarse} vddl={vddl} period={period * 1e12:g}p"


def batch_copies(text, count, rng):
    """outbuf_mc0 to outbuf_mc{BATCH-1}: count mismatch copies, then plain copies to fill the deck's places."""
    copies = [mismatch_copy(text, f"outbuf_mc{k}", rng) for k in range(count)]
    copies += [re.sub(r"(?i)cacsam_outbuf", f"outbuf_mc{k}", text, count=1) for k in range(count, BATCH)]
    return "\n".join(copies) + "\n"


def gating_times(rise, fall, period=PERIOD):
    """oe rise and fall times of the gating deck's buffers, as outbuf_gating.sp sets them."""
    start = 4 * period
    offsets = [k * period / 10 for k in range(10)]
    offsets += [edge + step * 1e-12 for edge in (rise, fall) for step in (-3, -1, 0, 1, 3)]
    ons = [start + offset for offset in offsets]
    return ons, [on + 4 * period for on in ons]


def tracked_point(corner, coarse=None, vddl=None):
    """(coarse, vddl) of the stage that drives the buffer: given, or the corner's from TRACKED."""
    if (coarse is None) != (vddl is None):
        raise MeasureError("a tracked point needs both the coarse code and vddl")
    if coarse is not None:
        if not 0 <= coarse <= 63 or not 0 < vddl <= 1.0:
            raise MeasureError(f"coarse {coarse} at vddl {vddl} V is not a point of the line")
        return coarse, vddl
    if corner not in TRACKED:
        raise MeasureError(f"no tracked point is known at {corner}: give --coarse and --vddl from the line bench")
    return TRACKED[corner]


# figures

def edge_figures(columns, vdd, period=PERIOD):
    """Delays, duty cycle and supply power of the nominal buffer."""
    t = columns["time"]
    differential = columns["v(inp)"] - columns["v(inn)"]
    window = (6 * period, 10 * period)
    in_rise = [x for x in crossings(t, differential, 0.0, True) if window[0] <= x < window[1]]
    in_fall = [x for x in crossings(t, differential, 0.0, False) if window[0] <= x < window[1]]
    if len(in_rise) < 3 or len(in_fall) < 3:
        raise MeasureError("the input does not toggle")
    tap_rise = delay_after(in_rise, crossings(t, columns["v(tap0)"], vdd / 2, True))
    tap_fall = delay_after(in_fall, crossings(t, columns["v(tap0)"], vdd / 2, False))
    out_rise = delay_after(in_rise, crossings(t, columns["v(out0)"], vdd / 2, True))
    out_fall = delay_after(in_fall, crossings(t, columns["v(out0)"], vdd / 2, False))
    duty = high_fraction(t, columns["v(out0)"], vdd / 2, in_rise[0], in_rise[-1])
    mask = (t >= in_rise[0]) & (t <= in_rise[-1])
    energy = -np.trapezoid(columns["i(vdd0)"][mask], t[mask]) * vdd
    power = energy / (t[mask][-1] - t[mask][0])
    figures = {"tap_delay_ps": tap_rise.mean() * 1e12, "tap_fall_delay_ps": tap_fall.mean() * 1e12,
               "out_delay_ps": out_rise.mean() * 1e12, "out_fall_delay_ps": out_fall.mean() * 1e12,
               "out_duty_pct": 100 * duty, "power_uw": power * 1e6}
    return figures


def copy_delays(columns, vdd, count, period=PERIOD):
    """Rising delay from the input crossing to out of each mismatch copy, at one late edge."""
    t = columns["time"]
    in_rise = crossings(t, columns["v(inp)"] - columns["v(inn)"], 0.0, True)
    start = in_rise[(in_rise > 8 * period) & (in_rise < 10 * period)]
    if not len(start):
        raise MeasureError("the input does not toggle")
    return [delay_after(start[:1], crossings(t, columns[f"v(outm{k})"], vdd / 2, True))[0] for k in range(count)]


def nominal_and_gating(setup, point, vdd, period):
    """Figures of the nominal buffer, then of the gating cases, which take the tap edges from the first run."""
    sim.run_plain(setup, "outbuf", point_params(point, period), run_name="nominal")
    columns = load_wrdata(setup.folder / "outbuf.txt", ["v(inp)", "v(inn)", "v(tap0)", "v(out0)", "i(vdd0)"])
    figures = edge_figures(columns, vdd, period)
    tap = columns["v(tap0)"]
    rise = crossings(columns["time"], tap, vdd / 2, True)[-1] % period
    fall = crossings(columns["time"], tap, vdd / 2, False)[-1] % period

    # oe steps across the period, and right at both tap edges
    edges = f"\n.param rise={rise * 1e12:.4f}p fall={fall * 1e12:.4f}p"
    sim.run_plain(setup, "outbuf_gating", point_params(point, period) + edges, run_name="gating")
    columns = load_wrdata(setup.folder / "outbuf_gating.txt", [f"v(out{k})" for k in range(GATED_BUFFERS)])
    outs = [columns[f"v(out{k})"] for k in range(GATED_BUFFERS)]

    # the first periods flush the power-up state of the enable flop
    gating = dict(zip(["min_pulse_pct", "runt_count"], gate_figures(columns["time"], outs, vdd, period, 2 * period)))
    ons, offs = gating_times(rise, fall, period)
    gating["gate_errors"] = gate_errors(columns["time"], outs, ons, offs, vdd, period, 2 * period)
    return figures, gating


def mismatch_batches(text, seeds, conditions):
    """(figure, condition, name, count, copies) of every mismatch deck, for each (figure, condition).

    The seeds go in small batches, because large decks of offset latches stall the time step. Each
    condition draws its copies in turn from its own generator, all of them before any deck runs,
    so the draws do not depend on which batch ends first."""
    batches = []
    for figure, condition in conditions:
        rng = np.random.default_rng(20240601)
        for batch in range(0, seeds, BATCH):
            count = min(BATCH, seeds - batch)
            batches.append((figure, condition, f"{figure}_{batch}", count, batch_copies(text, count, rng)))
    return batches


def sigmas(batches, delays):
    """Delay sigma in ps of each figure over its batches, from one list of delays (s) a batch."""
    if len(delays) != len(batches) or any(len(found) != batch[3] for batch, found in zip(batches, delays)):
        raise MeasureError("the mismatch batches and their delays differ in count")
    pooled = {}
    for (figure, *_), found in zip(batches, delays):
        pooled.setdefault(figure, []).extend(found)
    return {figure: float(np.std(found, ddof=1)) * 1e12 for figure, found in pooled.items()}


def mismatch_batch(setup, copies, count, condition, name, vdd, period):
    """Delays of the first count copies in one mismatch deck."""
    (setup.folder / "outbuf_copies.spice").write_text(copies)
    sim.run_plain(setup, "outbuf_mismatch", point_params(condition, period), run_name=name)
    vectors = ["v(inp)", "v(inn)"] + [f"v(outm{k})" for k in range(BATCH)]
    return copy_delays(load_wrdata(setup.folder / "outbuf_mismatch.txt", vectors), vdd, count, period)


def side_by_side(setups, calls):
    """call(setup) for every call, as many at a time as there are setups and never two in one
    setup's folder. Results come back in the order of calls, and the first failure among them is
    raised once the calls ahead of it have ended."""
    free = queue.SimpleQueue()
    for setup in setups:
        free.put(setup)

    def one(call):
        setup = free.get()
        try:
            return call(setup)
        finally:
            free.put(setup)

    with ThreadPoolExecutor(max_workers=len(setups)) as pool:
        futures = [pool.submit(one, call) for call in calls]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--seeds", type=int, default=None, help="mismatch seeds (default: 20 at typical, none elsewhere)")
    parser.add_argument("--coarse", type=int, default=None, help="lock band of the tracked point, off the locked corners")
    parser.add_argument("--vddl", type=float, default=None, help="vddl at fine 127 in that band, V")
    parser.add_argument("--mismatch-only", action="store_true",
                        help="only the mismatch seeds, without the nominal chain and the gating runs")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"simulations side by side (default {JOBS})")
    parser.add_argument("--out", type=Path, default=None)
    sim.add_period_option(parser)
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "outbuf" / args.corner).resolve()
    setup = sim.setup(folder, args.corner)
    vdd = sim.corner_params(setup.corner)[1]
    period = args.period_ps * 1e-12
    seeds = args.seeds if args.seeds is not None else (SEEDS if setup.corner == TYPICAL else 0)
    if args.mismatch_only and seeds < 2:
        print(f"outbuf bench failed: --mismatch-only needs two seeds or more, not {seeds}", file=sys.stderr)
        return 1
    try:
        point = tracked_point(setup.corner, args.coarse, args.vddl)
        conditions = [("delay_sigma_ps", point), ("delay_sigma_forced_0v5_ps", FORCED)]
        batches = []
        if seeds > 1:
            batches = mismatch_batches(subcircuit(Path(setup.netlist).read_text(), "cacsam_outbuf"), seeds, conditions)

        # one folder a simulation at a time, because every run of a deck writes the same waveform file
        workers = [sim.setup(folder / f"worker{k}", args.corner) for k in range(args.jobs)]
        calls = [] if args.mismatch_only else [partial(nominal_and_gating, point=point, vdd=vdd, period=period)]
        calls += [partial(mismatch_batch, copies=copies, count=count, condition=condition, name=name, vdd=vdd,
                          period=period) for _, condition, name, count, copies in batches]
        results = side_by_side(workers, calls)
        figures, gating = ({}, {}) if args.mismatch_only else results.pop(0)
        figures.update(sigmas(batches, results))
        figures["vddl_v"] = point[1]
        figures.update(gating)
    except (sim.SimError, MeasureError) as error:
        print(f"outbuf bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
