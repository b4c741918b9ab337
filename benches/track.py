#!/usr/bin/env python3
"""Tracking element bench: line delay against vtrkp on transistors, the control nodes' ripple and their settling."""

import argparse
import concurrent.futures
import csv
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line  # noqa: E402
from line import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAGE = ROOT / "blocks" / "cacsam_stage.sp"

PERIOD_PS = line.PERIOD_PS
LEVEL_STEP_V = 0.1
LEVEL_CYCLES = 4
START_CYCLES = line.BAND_START_CYCLES

# 2 GHz lock band and lock fine code of each corner without the element (datasheet, Block figures)
LOCK_CODES = {"tt_0v70_25c": (19, 73), "ss_0v665_105c": (6, 68), "ff_0v735_m40c": (44, 70)}

# DAC output resistance and vtrk capacitor of the ripple runs
RIPPLE_LOADS = (None, (10e3, 0.2e-12), (10e3, 1e-12), (100e3, 0.2e-12), (100e3, 1e-12))
RIPPLE_CYCLES = 12
RIPPLE_SKIP = 4

STEP_LOAD = (10e3, 0.2e-12)
STEP_SIZE_V = 0.02
STEP_CYCLES = 48

WRDATA = re.compile(r"(?m)^wrdata line\.dat (.*)$")


# Netlist

def stage_element(text=None):
    """The element's models, length and fins as the stage holds them; both sides must share a length."""
    text = STAGE.read_text() if text is None else text
    found = {row[0]: row[1:] for row in re.findall(
        r"(?m)^(Nt[pn][pn])\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+l=(\S+)\s+nfin=(\d+)", text)}
    if sorted(found) != ["Ntnn", "Ntnp", "Ntpn", "Ntpp"]:
        raise sim.SimError("the stage does not hold one element pair a rail")
    sides = {side: {found[f"Nt{rail}{side}"] for rail in "pn"} for side in "pn"}
    if any(len(sizes) != 1 for sizes in sides.values()):
        raise sim.SimError("the two rails' elements differ")
    (pmodel, plength, pfins), = sides["p"]
    (nmodel, nlength, nfins), = sides["n"]
    if plength != nlength:
        raise sim.SimError(f"the element's PMOS is {plength} long and its NMOS {nlength}")
    return {"pmodel": pmodel, "nmodel": nmodel, "length": plength, "pfins": int(pfins), "nfins": int(nfins)}


ELEMENT = stage_element()


def element_lines(rail, side, model, length, fins):
    """One device of the element: gate on the rail's mid node, channel on vtrkp or vtrkn."""
    if fins < 1:
        raise ValueError("an element device needs at least one fin")
    kind = model.split("_")[0]
    if kind not in ("pmos", "nmos") or kind[0] != side:
        raise ValueError(f"{model} can't be the {side} side of the element")
    control, bulk = ("vtrkp", "vddl") if side == "p" else ("vtrkn", "vss")
    junction = f"asej={{{fins}*ajf}} adej={{{fins}*ajf}} psej={{{fins}*pjf}} pdej={{{fins}*pjf}}"
    return f"Nt{rail}{side} {control} m{rail} {control} {bulk} {model} l={length} nfin={fins} {junction}"


def track_stage(pmodel="pmos_slvt", nmodel="nmos_slvt", length="1200n", pfins=18, nfins=18, text=None):
    """The stage with its element resized. A side with 0 fins is left out, and with both at 0 the
    stage keeps only its own devices."""
    text = STAGE.read_text() if text is None else text
    found = re.findall(r"(?m)^Nt[pn][pn]\s.*$", text)
    if sorted(row[:4] for row in found) != ["Ntnn", "Ntnp", "Ntpn", "Ntpp"]:
        raise sim.SimError("the stage does not hold one element pair a rail")
    sides = {"p": (pmodel, pfins), "n": (nmodel, nfins)}
    for row in found:
        rail, side = row[2], row[3]
        model, fins = sides[side]
        text = text.replace(row, element_lines(rail, side, model, length, fins) if fins else "")
    header = re.search(r"(?m)^\.subckt\s+cacsam_stage\s+(.*)$", text)
    if header is None or header[1].split()[-4:] != ["vtrkp", "vtrkn", "vddl", "vss"]:
        raise sim.SimError("the stage's ports do not end in vtrkp vtrkn vddl vss")
    return text


def swap_stage(cells, stage):
    """cells.spice text with the stage subckt replaced by stage."""
    found = re.search(r"(?ms)^\.subckt\s+cacsam_stage\s.*?^\.ends\s+cacsam_stage\b[^\n]*\n", cells)
    if found is None:
        raise sim.SimError("cells.spice holds no cacsam_stage")
    return cells[:found.start()] + stage.rstrip() + "\n" + cells[found.end():]


def nqs_model(cards, model):
    """A copy of the kit's model card named MODEL_nqs, with the charge-deficit NQS model on.

    The kit's cards leave it off, so a long channel's charge follows its gate at once in
    transient. The copy shows how much of the element's capacitance a fast edge really sees."""
    found = re.search(rf"(?ims)^\.model\s+{model}\s.*?(?=^\.model\s|\Z)", cards)
    if found is None:
        raise sim.SimError(f"the kit's cards hold no model {model}")
    card, count = re.subn(r"(?i)nqsmod\s*=\s*0\b", "nqsmod = 1", found[0])
    if count != 1:
        raise sim.SimError(f"the card of {model} does not set nqsmod once")
    return re.sub(rf"(?i)^\.model\s+{model}\b", f".model {model}_nqs", card)


def setup(folder, corner, element, nqs=False, wires=1):
    """The corner's run folder with the element's stage in place of the plain one."""
    run = sim.setup(folder, corner, wires=wires)
    cells = run.netlist.read_text()
    if nqs:
        process = sim.corner_params(corner)[0]
        cards = (Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm").read_text()
        for side in ("pmodel", "nmodel"):
            cells += "\n" + nqs_model(cards, element[side])
        element = dict(element, pmodel=element["pmodel"] + "_nqs", nmodel=element["nmodel"] + "_nqs")
    run.netlist.write_text(swap_stage(cells, track_stage(**element)))
    return run


# Stimuli

def level_schedule(levels, cycles=LEVEL_CYCLES, start_cycles=START_CYCLES, period_ps=PERIOD_PS):
    """Start times, windows (last one and a half periods of each level) and stop of a vtrk sweep."""
    if not levels or cycles < 2:
        raise MeasureError("a vtrk sweep needs levels held for two periods or more")
    steps = [(0, 0, period_ps, cycles) for _ in levels]
    starts, windows, _, stop = line.step_windows(steps, start_cycles)
    return starts, windows, stop


def vtrk_pwl(levels, starts, stop, edge=line.CODE_EDGE_PS * 1e-12):
    """PWL points of vtrk: the first level from time 0, each later level ramped in over edge."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], starts[1:]):
        points += [(start, points[-1][1]), (start + edge, level)]
    points.append((stop, levels[-1]))
    return " ".join(f"{time:.5e} {value:.5g}" for time, value in points)


def drive_lines(levels, starts, stop, load=None, release=0.0):
    """vtrkp from an ideal source, or from a DAC source behind R with C on the node (load = (R, C)).
    vtrkn is vdd - vtrkp in both cases, as a DAC with inverted bits gives it.

    Behind R the nodes are held through 1 ohm until release (s). The line's first edges after the
    start move the element's charge, and through R that offset would take tens of time constants
    of the line's periods to go."""
    pwl = vtrk_pwl(levels, starts, stop)
    if load is None:
        return [f"Vtrk vtrkp 0 pwl({pwl})", "Etrkn vtrkn 0 vdd vtrkp 1"]
    resistance, capacitance = load
    if resistance <= 0 or capacitance < 0:
        raise MeasureError("the DAC needs a positive resistance and no negative capacitor")
    held = f"(time < {release:.5e} ? 1 : {resistance:g})"
    return [f"Vtrk dacp 0 pwl({pwl})", "Etrkn dacn 0 vdd dacp 1",
            f"Bdacp dacp vtrkp I=(v(dacp)-v(vtrkp))/{held}", f"Ctrkp vtrkp 0 {capacitance:g}",
            f"Bdacn dacn vtrkn I=(v(dacn)-v(vtrkn))/{held}", f"Ctrkn vtrkn 0 {capacitance:g}",
            f".ic v(vtrkp)={levels[0]:g} v(vtrkn)={{vdd-{levels[0]:g}}}"]


def deck(stimuli):
    """The line deck with the bench's stimuli in place of its DAC, writing vtrkp, vtrkn and vtrkp's
    source current as well."""
    text = sim.plain_deck("line", ".param bench_dac=0\n" + stimuli)
    found = WRDATA.search(text)
    if found is None:
        raise sim.SimError("the line deck writes no line.dat")
    return text[:found.start()] + f"wrdata track.dat {found[1]} v(vtrkp) v(vtrkn) i(Vtrk)" + text[found.end():]


LINE_COLUMNS = line.LINE_COLUMNS


def read_waves(path):
    """time, tap crossings, tap and mid-node waves, vddl, vtrkp, vtrkn and the current into vtrkp's source."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != LINE_COLUMNS + 6 or len(data) < 100:
        raise MeasureError(f"{path} has {data.shape} values, not the written columns")
    time = data[:, 0]
    waves = data[:, 1:18:2]
    taps = [line.rising_crossings(time, waves[:, k]) for k in range(9)]
    waves = np.column_stack([waves] + [data[:, column] for column in line.MID_COLUMNS])
    return time, taps, waves, data[:, 19], data[:, LINE_COLUMNS + 1], data[:, LINE_COLUMNS + 3], data[:, LINE_COLUMNS + 5]


def simulate(run, name, coarse, fine, levels, starts, stop, load=None, release=0.0):
    stimuli = [f".param bench_sources=1 stop={stop:.5e}", line.supply_source("Vline", "vline", (), stop),
               line.supply_source("Vbuf", "vdd", (), stop), line.clock_sources(stop),
               line.code_sources([(0.0, coarse, fine)], stop)] + drive_lines(levels, starts, stop, load, release)
    sim.run(run, name, deck("\n".join(stimuli)))
    path = run.folder / f"{name}.dat"
    (run.folder / "track.dat").replace(path)
    return read_waves(path)


def default_levels(vdd, step=LEVEL_STEP_V):
    """0 V up to vdd in steps, ending at vdd itself, the DAC's top."""
    count = int(np.floor(vdd / step + 1e-9))
    levels = [round(step * k, 4) for k in range(count + 1)]
    return tuple(levels if abs(levels[-1] - vdd) < 1e-9 else levels + [float(vdd)])


# Measurements

def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few points in the window")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def ripple(time, value, start, stop):
    """Peak-to-peak of value over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few points in the ripple window")
    return float(np.ptp(value[inside]))


def period_delays(taps, first, count, period):
    """Line delay of each of count periods from first, one window a period."""
    return [line.line_delay(taps, first + k * period, first + (k + 1.5) * period) for k in range(count)]


def steepest(levels, delays):
    """Largest slope (ps/V) between neighbouring levels of a sweep, and the pair where it lies."""
    pairs = [(a, b, da, db) for a, b, da, db in zip(levels, levels[1:], delays, delays[1:])
             if da is not None and db is not None]
    if not pairs:
        raise MeasureError("the sweep holds no two neighbouring levels with delays")
    if any(b <= a for a, b, *_ in pairs):
        raise MeasureError("the levels do not rise")
    slopes = [((db - da) / (b - a), a, b) for a, b, da, db in pairs]
    return max(slopes, key=lambda slope: abs(slope[0]))


def first_order_fit(time, value, step, period):
    """Time constant and end level of a first-order step response of the period average of value
    from step on. The level before the step is the average of the period ahead of it."""
    from scipy.optimize import curve_fit

    ends, means = line.period_average(time, value, step - period, time[-1], period)
    before = means[0]
    after = ends >= step + period
    since, level = ends[after] - step, means[after]
    if len(since) < 20:
        raise MeasureError("the step response is too short to fit")

    def response(s, tau, final):
        # period average of a step response over the window ending at s
        return final + (before - final) * tau / period * (np.exp(-(s - period) / tau) - np.exp(-s / tau))

    guess = (max(since[-1] / 3, period), level[-1])
    try:
        (tau, final), _ = curve_fit(response, since, level, p0=guess, maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"no first-order fit: {error}") from None
    residual = float(np.sqrt(np.mean((response(since, tau, final) - level) ** 2)))
    if tau <= 0 or abs(final - before) < 1e-4 or residual > 0.1 * abs(final - before):
        raise MeasureError("the step is not a first-order response")
    if tau > 3 * since[-1]:
        raise MeasureError(f"the run covers {since[-1] * 1e9:.1f} ns of a {tau * 1e9:.1f} ns time constant")
    return float(tau), float(final), float(before)


def duty(time, wave, start, stop):
    """Fraction of [start, stop] in which a differential wave is above zero."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few points in the duty window")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, wave) > 0))


# Runs

def sweep(run, name, coarse, fine, levels):
    """Line delay, tap 8 duty, vddl and vtrkp's mean source current at each level, vtrkp ideal."""
    period = PERIOD_PS * 1e-12
    starts, windows, stop = level_schedule(levels)
    time, taps, waves, vddl, vtrkp, vtrkn, current = simulate(run, name, coarse, fine, levels, starts, stop)
    rows = []
    for level, (first, last) in zip(levels, windows):
        try:
            line.full_swing(time, waves, vddl, first, last)
            delay = line.line_delay(taps, first, last) * 1e12
        except MeasureError:
            delay = None
        rows.append({"vtrkp": level, "delay_ps": delay, "tap8_duty": duty(time, waves[:, 8], last - period, last),
                     "vddl": window_mean(time, vddl, first, last),
                     "current_ua": -window_mean(time, current, last - period, last) * 1e6})
    return rows


def ripple_run(run, name, coarse, fine, level, load):
    """Ripple on vtrkp and vtrkn, and tap 8's delay and stage delays, with both nodes behind the
    DAC's RC (load), or ideal (load None) for the reference. The nodes are released from the DAC's
    level at the end of the start."""
    period = PERIOD_PS * 1e-12
    release = START_CYCLES * period
    stop = release + RIPPLE_CYCLES * period
    time, taps, waves, vddl, vtrkp, vtrkn, _ = simulate(run, name, coarse, fine, [level], [0.0], stop, load, release)
    first = release + RIPPLE_SKIP * period
    count = RIPPLE_CYCLES - RIPPLE_SKIP - 2
    line.full_swing(time, waves, vddl, first, stop)
    delays = np.array(period_delays(taps, first, count, period)) * 1e12
    spans = {node: max(ripple(time, wave, first + k * period, first + (k + 1) * period) for k in range(count))
             for node, wave in (("p", vtrkp), ("n", vtrkn))}
    last = first + (count - 1) * period
    stages = [line.stage_delay(taps, stage, last, last + 1.5 * period) * 1e12 for stage in range(1, 9)]
    return {"resistance": load[0] if load else 0.0, "capacitance": load[1] if load else 0.0, "vtrkp": level,
            "ripple_p_mv": spans["p"] * 1e3, "ripple_n_mv": spans["n"] * 1e3,
            "vtrkp_mean": window_mean(time, vtrkp, first, first + count * period),
            "vtrkn_mean": window_mean(time, vtrkn, first, first + count * period),
            "vtrkp_drift_mv": (window_mean(time, vtrkp, last, last + period)
                               - window_mean(time, vtrkp, first, first + period)) * 1e3,
            "delay_ps": float(np.mean(delays)), "delay_spread_ps": float(np.ptp(delays)),
            "delays_ps": delays.tolist(), "stage_delays_ps": stages}


def step_run(run, name, coarse, fine, level, load=STEP_LOAD, size=STEP_SIZE_V):
    """Time constant of vtrkp after a DAC step of size at level through load, and the element's
    capacitance on it (tau / R less C)."""
    period = PERIOD_PS * 1e-12
    start = START_CYCLES * period
    stop = start + STEP_CYCLES * period
    time, taps, waves, vddl, vtrkp, vtrkn, _ = simulate(run, name, coarse, fine, [level, level + size],
                                                        [0.0, start], stop, load, start)
    tau, final, before = first_order_fit(time, vtrkp, start + line.CODE_EDGE_PS * 0.5e-12, period)
    resistance, capacitance = load
    delays = np.array(period_delays(taps, start - 2 * period, STEP_CYCLES, period)) * 1e12
    return {"resistance": resistance, "capacitance": capacitance, "vtrkp": level, "step_v": size,
            "tau_ns": tau * 1e9, "moved_mv": (final - before) * 1e3,
            "element_pf": (tau / resistance - capacitance) * 1e12,
            "delay_before_ps": float(delays[0]), "delay_end_ps": float(delays[-1])}


# The element at the ends of the ranges

# Ends of the specification's ranges of supply and temperature, by process
SPAN_ENDS = {"tt": ("tt_0v70_m40c", "tt_0v70_105c"),
             "ss": ("ss_0v665_m40c", "ss_0v665_105c", "ss_0v735_m40c", "ss_0v735_105c"),
             "ff": ("ff_0v665_m40c", "ff_0v665_105c", "ff_0v735_m40c", "ff_0v735_105c")}
SPAN_PERIODS_PS = (1e3 / 1.8, 500.0, 1e3 / 2.2)
CEILING_PERIOD_PS = 500.0
FIGURE_CORNERS = ("tt_0v70_25c", "ss_0v665_105c", "ff_0v735_m40c")


def commit():
    """Short commit of the tree, marked where it has local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode == 0
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + ("" if clean else " with local changes")


def view_setup(folder, corner, nqs):
    """A run folder at a corner or end, with the element on the kit's cards or their NQS copies."""
    return setup(folder, corner, stage_element(), nqs=True) if nqs else sim.setup(folder, corner)


def span_placements(corner, folder, nqs, params):
    """The placement at every period of the span and the DAC ceiling at 2 GHz, at one end."""
    spent = sim.cpu_minutes()
    run = view_setup(folder, corner, nqs)
    found = {"corner": corner, "placements": {}}
    for period in SPAN_PERIODS_PS:
        placement, curve, base, runs = line.span_placement(run, period, params, f"place_{period:.0f}")
        found["placements"][f"{period:.3f}"] = {
            "first_band": line.first_past_measured(base, period), "coarse": placement.coarse, "dac": placement.dac,
            "track": placement.track_coarse, "curve": curve}
        if period == CEILING_PERIOD_PS:
            ceiling, failed, point = line.span_ceiling(runs, base, curve, params["DAC_CEILING"])
            found["ceiling"] = {"code": ceiling, "failed": failed, "coarse": point.coarse, "delay_ps": point.delay_ps,
                                "pulse_pct": point.pulse_pct}
    found["cpu_minutes"] = sim.cpu_minutes() - spent
    return found


def span_reaches(corner, folder, nqs, codes, ceiling):
    """The delay range of the element and the fine range at the given coarse codes of each period."""
    spent = sim.cpu_minutes()
    run = view_setup(folder, corner, nqs)
    found = {}
    for period, coarse in codes.items():
        reach, _ = line.span_reach(run, float(period), coarse, ceiling, f"reach_{float(period):.0f}")
        found[period] = {str(c): value for c, value in reach.items()}
    return {"corner": corner, "reach": found, "cpu_minutes": sim.cpu_minutes() - spent}


def in_parallel(jobs, function, argument_lists):
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *arguments) for arguments in argument_lists]
        return [future.result() for future in futures]


def coverage_rows(placed, reached, period_codes=SPAN_PERIODS_PS):
    """One row for each placement and each other end of its process: the reach there at the
    placement's tracking code, and whether it holds the period."""
    rows = []
    for process, ends in SPAN_ENDS.items():
        for end in ends:
            for period in period_codes:
                key = f"{period:.3f}"
                place = placed[end]["placements"][key]
                for other in ends:
                    if other == end:
                        continue
                    low, high, top_period = reached[other]["reach"][key][str(place["track"])]
                    rows.append({"process": process, "placed_at": end, "frequency_ghz": round(1e3 / period, 3),
                                 "track_coarse": place["track"], "place_dac": place["dac"], "end": other,
                                 "low_ps": low, "high_ps": high, "high_period_ps": top_period,
                                 "room_below_ps": period - low, "room_above_ps": high - period,
                                 "covered": int(low <= period <= high)})
    return rows


def write_csv(path, title, command, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        file.write(f"# {title}\n# generated by {command}, transistors, schematic; do not edit\n")
        writer = csv.DictWriter(file, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.2f}" if isinstance(value, float) else value) for key, value in row.items()})


def span_main(argv):
    parser = argparse.ArgumentParser(description="The element's placement, ceiling and reach at the ends of the ranges.")
    parser.add_argument("--nqs", action="store_true", help="the element with the kit's NQS model switched on")
    parser.add_argument("--jobs", type=int, default=1, help="simulations side by side, one core each")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "tracking_span")
    parser.add_argument("--logic", action="append", default=[], metavar="NAME=VALUE",
                        help="a placement parameter of the logic in place of the RTL's")
    args = parser.parse_args(argv)
    try:
        line.LOGIC_OVERRIDES.update(line.logic_overrides(args.logic))
    except ValueError as error:
        print(f"tracking span failed: {error}", file=sys.stderr)
        return 1
    view = "nqs" if args.nqs else "cards"
    out = (args.out or ROOT / "build" / "tracking_span" / view).resolve()
    command = ("make tracking-span" + (" VIEW=nqs" if args.nqs else "")
               + "".join(f" LOGIC={text}" for text in args.logic) + f" at {commit()}")
    try:
        found = line.logic_parameters()
        params = {name: value for name, (value, _) in found.items()}
        print(line.placement_note(found))
        ends = [end for process in SPAN_ENDS.values() for end in process]
        placed = dict(zip(ends, in_parallel(args.jobs, span_placements,
                                            [(end, out / end, args.nqs, params) for end in ends])))
        wanted = {end: {f"{p:.3f}": sorted({placed[other]["placements"][f"{p:.3f}"]["track"] for other in ends_of})
                        for p in SPAN_PERIODS_PS}
                  for ends_of in SPAN_ENDS.values() for end in ends_of}
        reached = dict(zip(ends, in_parallel(args.jobs, span_reaches,
                                             [(end, out / end, args.nqs, wanted[end], params["DAC_CEILING"])
                                              for end in ends])))
    except (sim.SimError, MeasureError) as error:
        print(f"tracking span failed: {error}", file=sys.stderr)
        return 1

    placements = [{"end": end, "frequency_ghz": round(1e3 / float(key), 3), **{k: v for k, v in place.items() if k != "curve"},
                   "fine0_ps": place["curve"][0][1], "fine127_ps": place["curve"][-1][1]}
                  for end in ends for key, place in placed[end]["placements"].items()]
    write_csv(args.doc / f"{view}_placements.csv", f"the logic's placement at each end of the ranges, {view} view",
              command, ["end", "frequency_ghz", "first_band", "coarse", "dac", "track", "fine0_ps", "fine127_ps"], placements)
    ceilings = [{"end": end, **placed[end]["ceiling"]} for end in ends]
    write_csv(args.doc / f"{view}_ceilings.csv", f"DAC ceiling with the line nearest T at 2 GHz, fine {line.ELEMENT_FINE}, "
              f"{view} view", command, ["end", "code", "failed", "coarse", "delay_ps", "pulse_pct"], ceilings)
    rows = coverage_rows(placed, reached)
    write_csv(args.doc / f"{view}_reach.csv", f"reach of the element under DAC_CEILING {params['DAC_CEILING']} and the "
              f"fine range at the other ends of each placement's process, {view} view", command,
              ["process", "placed_at", "frequency_ghz", "track_coarse", "place_dac", "end", "low_ps", "high_ps",
               "high_period_ps", "room_below_ps", "room_above_ps", "covered"], rows)
    for row in ceilings:
        print(f"* ceiling at {row['end']}: {row['code']}")
    missed = [row for row in rows if not row["covered"]]
    for row in missed:
        print(f"* not covered: placed at {row['placed_at']} at {row['frequency_ghz']:g} GHz, drift to {row['end']}: "
              f"{row['low_ps']:.1f} to {row['high_ps']:.1f} ps")
    cpu = sum(found["cpu_minutes"] for found in list(placed.values()) + list(reached.values()))
    print(f"uncovered_drifts = {len(missed)}")
    print(f"lowest_ceiling = {min(row['code'] for row in ceilings)}")
    print(f"cpu_minutes = {cpu:.4g}")
    return 0


def figures_main(argv):
    parser = argparse.ArgumentParser(description="The line bench's element figures at the three corners, NQS model on.")
    parser.add_argument("--jobs", type=int, default=1, help="simulations side by side, one core each")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "tracking_span")
    parser.add_argument("--logic", action="append", default=[], metavar="NAME=VALUE",
                        help="a placement parameter of the logic in place of the RTL's")
    args = parser.parse_args(argv)
    out = (args.out or ROOT / "build" / "element_nqs").resolve()
    command = "make element-nqs" + "".join(f" LOGIC={text}" for text in args.logic) + f" at {commit()}"

    def command_of(corner):
        return ([sys.executable, str(ROOT / "benches" / "line.py"), "--element", "--nqs", "--corner", corner,
                 "--out", str(out / corner)] + [f"--logic={text}" for text in args.logic])
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda corner: subprocess.run(command_of(corner), capture_output=True, text=True),
                             FIGURE_CORNERS))
    figures, failed = {}, False
    for corner, run in zip(FIGURE_CORNERS, done):
        (out / f"{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            print(f"* {corner}: {(run.stderr.strip().splitlines() or ['no output'])[-1]}")
            failed = True
            continue
        figures[corner] = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
        print("\n".join(f"* {corner}: {line_}" for line_ in run.stdout.splitlines() if line_.startswith("* ")))
    names = sorted({name for found in figures.values() for name in found})
    write_csv(args.doc / "nqs_element.csv", "the line bench's element figures with the NQS model on", command,
              ["figure", *FIGURE_CORNERS],
              [{"figure": name, **{corner: figures.get(corner, {}).get(name, "") for corner in FIGURE_CORNERS}}
               for name in names])
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--pmodel", default=ELEMENT["pmodel"])
    parser.add_argument("--nmodel", default=ELEMENT["nmodel"])
    parser.add_argument("--length", default=ELEMENT["length"])
    parser.add_argument("--pfins", type=int, default=ELEMENT["pfins"], help="fins of the PMOS, 0 leaves it out")
    parser.add_argument("--nfins", type=int, default=ELEMENT["nfins"], help="fins of the NMOS, 0 leaves it out")
    parser.add_argument("--nqs", action="store_true", help="the element with the kit's NQS model switched on")
    parser.add_argument("--coarse", type=int, default=None, help="coarse code, the 2 GHz lock band by default")
    parser.add_argument("--fine", type=int, default=None)
    parser.add_argument("--levels", default=None, help="vtrkp levels in V, comma separated")
    parser.add_argument("--ripple", type=float, default=None, help="vtrkp level of the ripple runs")
    parser.add_argument("--step", type=float, default=None, help="vtrkp level of the settling run")
    args = parser.parse_args()

    band, lock = LOCK_CODES.get(args.corner, (None, None))
    coarse = band if args.coarse is None else args.coarse
    fine = lock if args.fine is None else args.fine
    if coarse is None or fine is None:
        print(f"track bench failed: no lock codes for {args.corner}, give --coarse and --fine", file=sys.stderr)
        return 1
    element = {"pmodel": args.pmodel, "nmodel": args.nmodel, "length": args.length,
               "pfins": args.pfins, "nfins": args.nfins}
    tag = f"p{args.pfins}_n{args.nfins}_{args.length}" + ("_nqs" if args.nqs else "")
    folder = (args.out or ROOT / "build" / "track" / args.corner / tag).resolve()
    try:
        vdd = float(sim.corner_params(args.corner)[1])
        levels = tuple(float(v) for v in args.levels.split(",")) if args.levels else default_levels(vdd)
        run = setup(folder, args.corner, element, args.nqs)
        result = {"corner": args.corner, "element": element, "nqs": args.nqs, "coarse": coarse, "fine": fine}
        if args.ripple is not None:
            result["ripple"] = [ripple_run(run, f"track_ripple_{k}", coarse, fine, args.ripple, load)
                                for k, load in enumerate(RIPPLE_LOADS)]
            for row in result["ripple"]:
                drive = f"R {row['resistance'] / 1e3:g}k C {row['capacitance'] * 1e12:g}p" if row["resistance"] else "ideal"
                print(f"{drive}: ripple {row['ripple_p_mv']:.3f} and {row['ripple_n_mv']:.3f} mV, means "
                      f"{row['vtrkp_mean']:.4f} and {row['vtrkn_mean']:.4f} V, drift {row['vtrkp_drift_mv']:+.2f} mV, "
                      f"tap 8 {row['delay_ps']:.2f} ps, spread {row['delay_spread_ps']:.3f} ps, stages "
                      + " ".join(f"{d:.2f}" for d in row["stage_delays_ps"]))
        elif args.step is not None:
            result["step"] = step_run(run, "track_step", coarse, fine, args.step)
            print(" ".join(f"{key} = {value:.4g}" for key, value in result["step"].items()))
        else:
            result["sweep"] = sweep(run, "track_sweep", coarse, fine, levels)
            for row in result["sweep"]:
                delay = "lost" if row["delay_ps"] is None else f"{row['delay_ps']:.2f} ps"
                print(f"vtrkp {row['vtrkp']:.3f} V: {delay}, tap 8 duty {row['tap8_duty']:.3f}, "
                      f"vddl {row['vddl']:.4f} V, source {row['current_ua']:+.3f} uA")
            delays = [row["delay_ps"] for row in result["sweep"]]
            if len(levels) > 1:
                if all(d is not None for d in (delays[0], delays[-1])):
                    print(f"range = {delays[-1] - delays[0]:.4g}")
                slope = steepest(levels, delays)
                print(f"steepest = {slope[0]:.4g} ps/V between {slope[1]:g} and {slope[2]:g} V")
    except (sim.SimError, MeasureError, ValueError) as error:
        print(f"track bench failed: {error}", file=sys.stderr)
        return 1
    result["cpu_minutes"] = sim.cpu_minutes()
    (folder / "track.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"cpu_minutes = {result['cpu_minutes']:.3g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["span"]:
        sys.exit(span_main(sys.argv[2:]))
    if sys.argv[1:2] == ["nqs-figures"]:
        sys.exit(figures_main(sys.argv[2:]))
    sys.exit(main())
