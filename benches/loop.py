#!/usr/bin/env python3
"""Closed-loop bench: the whole analog IP on transistors with the logic in d_cosim."""

import argparse
import dataclasses
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

# The model package is imported first, because benches/model.py has its name and the block
# benches put benches/ first on the path when they are imported.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic, cacsam_model  # noqa: E402
import cacsam_sim  # noqa: E402
import line  # noqa: E402
import loop_measure as lm  # noqa: E402

ROOT = cacsam_sim.ROOT
KIT_INVERTER = "INVx2_ASAP7_75t_R"
PERIOD_PS = cacsam_sim.NOMINAL_PERIOD_PS
REF_PER_LOGIC = 4
FULL_RUN_LIMIT_MINUTES = 30.0
FIRST_EDGE_PS = 100.0
SETTLE_PRESET_PS = 30.0
TRAN_MARGIN_PS = 2.0
HOLD_LOGIC_CYCLES = 16
SETTLE_CYCLES = 1024
LOCK_WINDOW_CYCLES = 32
MIN_FINE_POINTS = 6
# The step window runs the code over 30 to 60 codes, where the header's curve bends most near the
# top, so the table is measured every 8 codes there.
LINE_FINE_CODES = (0, 16, 32, 48, 64, 80, 96, 104, 112, 120, 127)

# Start-up of the transistor run, which starts from zero volts (uic) and reaches the preset codes
# after the logic's boot. Measurements skip it, and the logic sees no decision before it. It also
# holds the DAC's release: the logic lets the fast path go at about 1.8 ns, and the boost ladder's
# drivers switch about 1.5 ns later, drawing some 40 mA from the DAC's supply for 0.3 ns at tt. The
# DAC's supply current then settles within about a nanosecond.
STARTUP_PS = 5000.0
BOOST_SETTLE_PS = 1000.0

# Reference cycles in lock before the period steps, and the step window: it runs through the
# later of the two first zero crossings and this many logic cycles past it, which holds the
# overshoot, and the transistor run goes on past the model's window by the margin.
LOCK_REF_CYCLES = 16
PERIOD_STEP_PS = 30.0
PAST_CROSSING_LOGIC_CYCLES = 4
RUN_MARGIN_LOGIC_CYCLES = 4
PREDICTION_LOGIC_CYCLES = 160
VDDL_TIME_CONSTANTS = ROOT / "model" / "vddl_time_constants.csv"
# A run that holds lock with no step covers about as long a window as a step run at tt does
LOCK_ONLY_REF_CYCLES = 96

# The filter is loaded after the clk_logic edge that takes the first decision on a ref edge that
# sees the step, because that logic window can hold decisions from before the step too, and a
# window with both flags would pull a2 under the highest gain's threshold for many cycles.
# Decisions come about 210 ps after the input edge, behind the entry stages, so the load comes this
# long after the input edge one logic cycle later.
PRELOAD_AFTER_INPUT_PS = 250.0
# Clock edges that the mirror may take to load a preset into tracking, as the wrapper's boot does
BOOT_LIMIT_CYCLES = 200
PRELOAD_RUN_CYCLES = 64

# Largest time step of the transistor run (see the failure note on the step window for the
# comparison with 1 ps)
MAX_STEP_PS = 3.0

CODE_LINES = ([f"m{k}" for k in range(7, 0, -1)] + [f"u{k}" for k in range(15, 0, -1)])


class BenchError(RuntimeError):
    pass


# Block characterisation

def detector_offset(setup):
    import detector

    offset, _, _ = detector.offset_grid(setup, PERIOD_PS)
    return float(offset)


def model_line(table):
    """The table every code filled for the model, or as measured where a band's curve ends short
    of fine 127, which only the band's own coarse code then reads."""
    try:
        return table.filled()
    except cacsam_model.TableError:
        return table


def read_table(path):
    return cacsam_model.LineTable.from_csv(path)


def lock_point(table, offset_ps):
    """Coarse code whose fine sweep holds the lock nearest mid-range, and the first fine code at or past it.

    The loop settles where the fb edge trails the ref edge by the detector offset, so the line
    delay at lock is T plus the offset. Coarse codes measured at a few fine codes only are skipped,
    because the fine curve is far from straight.
    """
    target = PERIOD_PS + offset_ps
    best = None
    for coarse, (fines, delays) in table.curves.items():
        if len(fines) < MIN_FINE_POINTS or not (delays[0] <= target <= delays[-1]):
            continue
        codes = np.arange(int(fines[0]), int(fines[-1]) + 1)
        line = np.interp(codes, fines, delays)
        fine = int(codes[np.argmax(line >= target)])
        if best is None or abs(fine - 64) < abs(best[1] - 64):
            best = (coarse, fine)
    if best is None:
        raise BenchError(f"no coarse code of the line table reaches {target:.1f} ps")
    return best


def first_fine_past(table, coarse, delay_ps):
    """First fine code whose delay reaches delay_ps at this coarse code."""
    fines, delays = table.curves[coarse]
    codes = np.arange(int(fines[0]), int(fines[-1]) + 1)
    line = np.interp(codes, fines, delays)
    if line[-1] < delay_ps:
        raise BenchError(f"coarse {coarse} does not reach {delay_ps:.1f} ps")
    return int(codes[np.argmax(line >= delay_ps)])


def fine_for_delay(table, coarse, delay_ps):
    fines, delays = table.curves[coarse]
    codes = np.arange(int(fines[0]), int(fines[-1]) + 1)
    line = np.interp(codes, fines, delays)
    return int(codes[np.argmin(np.abs(line - delay_ps))])


def step_with_room(below_ps, above_ps, step_ps, period_slope):
    """The input period's step, signed toward the larger part of the fine range, or None when that
    part can't hold it. A step s asks the fine code for s(1 - period_slope), since the line's delay
    moves by period_slope ps a ps of period, and the wrapper holds the DAC, so the fine range
    alone takes it."""
    step = abs(step_ps) if above_ps >= below_ps else -abs(step_ps)
    return step if max(above_ps, below_ps) >= abs(step) * (1 - period_slope) else None


def largest_fine_step(table, coarse):
    fines, delays = table.curves[coarse]
    return float(np.max(np.abs(np.diff(delays) / np.diff(fines))))


# Tracking element

DAC_CODES = 1024
# The placement's parameters where the RTL has none yet
PLACEMENT_PLACEHOLDERS = {"DAC_CEILING": 640, "PLACE_TARGET": 512, "PLACE_STEP": 64, "STEP_BACK": 2}
FINE_EIGHTHS = {"LOW_EIGHTH": 15, "TOP_EIGHTH": 112}

# Element sweeps drive vtrkp and vtrkn from ideal sources, each level held this many periods
ELEMENT_CYCLES = 3
ELEMENT_START_CYCLES = 6
# The element's DC current is read after this many periods at the first level of a run, by when
# at tt it lies within 10% of its value after 120 ns
LEAK_CYCLES = 24
# Levels of the sweep that follows tracking to its end, a DAC step apart
TRACKING_LEVELS = 8
TRACKING_STEP_CODES = 32
# The slopes at the lock point are taken over this many codes on each node
SLOPE_CODES = 16
DAC_PROBE_A = 1e-6
ANALOG_DAC_NAME = "cacsam_analog_dac.sp"
WRDATA_LINE = re.compile(r"(?m)^wrdata line\.dat (.*)$")


@dataclasses.dataclass(frozen=True)
class PlacementRule:
    top: int
    ceiling: int
    step_back: int
    low: int
    high: int
    source: str
    step: int = PLACEMENT_PLACEHOLDERS["PLACE_STEP"]


def rtl_parameters(text):
    """Integer defaults of the parameters and localparams in SystemVerilog source, by name."""
    pattern = r"\b(?:parameter|localparam)\b[^=;]*?\b(\w+)\s*=\s*(?:\d+'[dD])?(\d+)\s*[,;)]"
    return {match[1]: int(match[2]) for match in re.finditer(pattern, text)}


def placement_rule(rtl=ROOT / "rtl"):
    """The placement's parameters from the logic's defaults, with placeholders for any it lacks.

    The top level's defaults come first, since it passes them down; the fine code's eighths are
    the sequencer's own."""
    top_level = rtl_parameters((rtl / "cacsam_logic.sv").read_text())
    sequencer = rtl_parameters((rtl / "cacsam_sequencer.sv").read_text())
    values, missing = {}, []
    for name, placeholder in {**PLACEMENT_PLACEHOLDERS, **FINE_EIGHTHS}.items():
        value = top_level.get(name, sequencer.get(name))
        if value is None:
            missing.append(name)
            value = placeholder
        values[name] = value
    if not (0 < values["PLACE_TARGET"] < DAC_CODES and 0 < values["DAC_CEILING"] < DAC_CODES
            and 0 < values["PLACE_STEP"] < DAC_CODES and 0 <= values["LOW_EIGHTH"] < values["TOP_EIGHTH"] <= 127):
        raise BenchError(f"the placement's parameters make no sense: {values}")
    source = "the RTL's defaults" if not missing else f"the RTL's defaults, with placeholders for {', '.join(missing)}"
    return PlacementRule(min(values["PLACE_TARGET"], values["DAC_CEILING"]), values["DAC_CEILING"],
                         values["STEP_BACK"], values["LOW_EIGHTH"], values["TOP_EIGHTH"], source,
                         values["PLACE_STEP"])


def placement_codes(rule):
    """The DAC codes that the placement rises through from the reset's code 0, as the line bench
    steps them."""
    return line.placement_codes({"PLACE_STEP": rule.step, "PLACE_TARGET": rule.top, "DAC_CEILING": rule.ceiling})


def placement_stop(codes, delays, target_ps):
    """The code at which the placement ends at coarse 0, from coarse 0's delay at fine 0 after each
    rise (codes rising), or None when coarse 0 stays within target_ps up to the last code.

    After each rise the coarse code comes down while the line is longer than T, so the placement
    reaches coarse 0 at the first rise after which coarse 0 itself is longer than T, and ends
    there. A rise at which the line lost its swing before any passed T would read as a snapshot
    with every tap equal, which restarts the search, so the bench fails there."""
    pairs = list(zip(codes, delays))
    if not pairs or any(b <= a for (a, _), (b, _) in zip(pairs, pairs[1:])):
        raise BenchError(f"the placement's codes must rise: {codes}")
    for code, delay in pairs:
        if delay is None:
            raise BenchError(f"the line at coarse 0 loses its swing at DAC {code} before it passes T, "
                             f"which the logic would read as lost edges")
        if delay > target_ps:
            return code
    return None


def dac_levels(code, vdd):
    """vtrkp and vtrkn of an ideal DAC at code (V)."""
    if not 0 <= code < DAC_CODES:
        raise BenchError(f"DAC code {code} outside 0 to {DAC_CODES - 1}")
    return code * vdd / DAC_CODES, (DAC_CODES - 1 - code) * vdd / DAC_CODES


def level_sources(levels, starts, stop):
    """PWL sources for vtrkp and vtrkn from each step's (vtrkp, vtrkn) in volts, each new level
    ramped in over a code edge from the step's start."""
    edge = line.CODE_EDGE_PS * 1e-12
    sources = []
    for name, node, index in (("Vtrkp", "vtrkp", 0), ("Vtrkn", "vtrkn", 1)):
        values = [level[index] for level in levels]
        if any(not 0 <= value <= 1.0 for value in values):
            raise BenchError(f"an element level of {values} lies outside 0 to 1 V")
        points = [(0.0, values[0])]
        for value, before, begin in zip(values[1:], values, starts[1:]):
            if value != before:
                points += [(begin, before), (begin + edge, value)]
        points.append((stop, values[-1]))
        sources.append(f"{name} {node} 0 pwl({' '.join(f'{time:.5e} {value:.6f}' for time, value in points)})")
    return sources


def element_deck(stimuli):
    """The line deck with vtrkp and vtrkn on ideal sources in place of its DAC, writing the sources'
    currents as well."""
    text = cacsam_sim.plain_deck("line", ".param bench_dac=0\n" + stimuli)
    found = WRDATA_LINE.search(text)
    if found is None:
        raise BenchError("the line deck writes no line.dat")
    return text[:found.start()] + f"wrdata line.dat {found[1]} i(Vtrkp) i(Vtrkn)" + text[found.end():]


# the line deck's columns and the two sources' currents
LINE_COLUMNS = line.LINE_COLUMNS + 4
OUT_COLUMNS = 18


def read_element_waves(path, out_path, vdd):
    """time, differential tap crossings, tap and mid-node waves, vddl and the currents into the vtrkp
    and vtrkn sources of a line-deck run, and the rising crossings of out0 to out8 at vdd/2."""
    try:
        data = np.loadtxt(path, ndmin=2)
        outs = np.loadtxt(out_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read {path} or {out_path}: {error}") from None
    if data.shape[1] != LINE_COLUMNS or len(data) < 100 or outs.shape[1] != OUT_COLUMNS or len(outs) < 100:
        raise BenchError(f"{path} and {out_path} hold {data.shape} and {outs.shape} values, not the written columns")
    time = data[:, 0]
    waves = data[:, 1:18:2]
    taps = [line.rising_crossings(time, waves[:, k]) for k in range(9)]
    mids = [data[:, 23 + 2 * k] for k in range(len(line.MID_STAGES))]
    out_taps = [line.rising_crossings(outs[:, 0], outs[:, 2 * k + 1] - vdd / 2) for k in range(9)]
    return {"time": time, "taps": taps, "waves": np.column_stack([waves] + mids), "vddl": data[:, 19],
            "into_p": data[:, -3], "into_n": data[:, -1], "outs": out_taps}


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BenchError("too few points in a mean's window")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def element_sweep(setup, name, steps, start_cycles=ELEMENT_START_CYCLES):
    """Line delay at each step of one run, with vtrkp and vtrkn from ideal sources.

    steps holds (coarse, fine, period_ps, vtrkp, vtrkn, cycles), the levels in volts. The first
    step also holds through start_cycles periods ahead of its own. Each delay is taken at the
    buffered outputs, out0 to out8 at vdd/2, which follow the tap nets that the detector and the
    sampler see; diff_ps is the same at the rails' differential crossings, as the line bench takes
    it. A step where an edge does not pass the line gets None for both. into_p and into_n are the
    element's mean currents into each node over the step's last period (A), positive into the node.
    """
    cycles = [(coarse, fine, period, count) for coarse, fine, period, _, _, count in steps]
    starts, windows, periods, stop = line.step_windows(cycles, start_cycles)
    schedule = [(0.0, *steps[0][:2])] + [(start, coarse, fine) for start, (coarse, fine, *_) in zip(starts, steps)]
    stimuli = [f".param bench_sources=1 stop={stop:.5e}", line.supply_source("Vline", "vline", (), stop),
               line.supply_source("Vbuf", "vdd", (), stop), line.clock_sources(stop, periods),
               line.code_sources(schedule, stop), *level_sources([step[3:5] for step in steps], starts, stop)]
    cacsam_sim.run(setup, name, element_deck("\n".join(stimuli)))
    path, out_path = setup.folder / f"{name}.dat", setup.folder / f"{name}_out.dat"
    (setup.folder / "line.dat").replace(path)
    (setup.folder / "line_out.dat").replace(out_path)
    run = read_element_waves(path, out_path, corner_vdd(setup))
    time = run["time"]
    rows = []
    for (coarse, fine, period, vtrkp, vtrkn, _), (first, last) in zip(steps, windows):
        try:
            line.full_swing(time, run["waves"], run["vddl"], first, last)
            delay = line.line_delay(run["outs"], first, last) * 1e12
            differential = line.line_delay(run["taps"], first, last) * 1e12
        except line.MeasureError:
            delay = differential = None
        since = last - period * 1e-12
        rows.append({"coarse": coarse, "fine": fine, "period_ps": period, "vtrkp": vtrkp, "vtrkn": vtrkn,
                     "delay_ps": delay, "diff_ps": differential, "into_p": window_mean(time, run["into_p"], since, last),
                     "into_n": window_mean(time, run["into_n"], since, last)})
    return rows


def top_codes_lost(lost, band, fine_codes):
    """True when the codes that lost the line's swing are none, or the band's highest fine codes
    alone, at least MIN_FINE_POINTS of them kept, since the swing goes first where vddl is lowest."""
    if not lost:
        return True
    fines = sorted(fine for coarse, fine in lost if coarse == band)
    kept = [fine for fine in fine_codes if fine not in fines]
    return (len(fines) == len(lost) and fines == sorted(fine_codes)[-len(fines):]
            and len(kept) >= MIN_FINE_POINTS)


def characterise_band(setup, name, levels, step_back, fine_codes=LINE_FINE_CODES, placed=None):
    """The band for the input period with vtrkp and vtrkn at levels (V), measured at the buffered
    outputs as the loop sees the line, in the line bench's order: fine 0 at its probe codes to
    predict the first coarse code past T, then fine 0 at that code and the one below and the fine
    codes at the band, step_back codes lower, again from a corrected code if the prediction
    missed. Where the placement has already ended at a coarse code (placed), tracking holds the
    lock there by the DAC, and the band is that code's fine sweep alone. Writes NAME.csv (coarse,
    fine, delay_ps) and returns its path, the band and the first code past T (None when placed)."""
    if step_back != line.BAND_BACK:
        raise BenchError(f"the logic steps back {step_back} codes and the line bench's band {line.BAND_BACK}")
    if placed is not None:
        rows = element_sweep(setup, f"{name}_placed", [(placed, fine, PERIOD_PS, *levels, line.BAND_CYCLES)
                                                       for fine in fine_codes], start_cycles=line.BAND_START_CYCLES)
        measured = band_rows(name, rows, placed, fine_codes)
        return write_band(setup, name, levels, measured), placed, None

    probe = element_sweep(setup, f"{name}_probe", [(code, 0, PERIOD_PS, *levels, line.PROBE_CYCLES)
                                                   for code in line.PROBE_CODES])
    known = {row["coarse"]: row["delay_ps"] for row in probe if row["delay_ps"] is not None}
    first = line.first_past(known.items(), PERIOD_PS)
    measured = {}
    for attempt in range(line.BAND_RETRIES + 1):
        band, steps = line.band_steps(first, PERIOD_PS, fine_codes)
        rows = element_sweep(setup, f"{name}_{attempt}", [(c, f, p, *levels, n) for c, f, p, n in steps],
                             start_cycles=line.BAND_START_CYCLES)
        for key, delay in band_rows(name, rows, band, fine_codes).items():
            measured.setdefault(key, delay)
        known.update({row["coarse"]: row["delay_ps"] for row in rows if row["fine"] == 0})
        if not line.missed_first_past([(r["coarse"], r["fine"], r["period_ps"], r["delay_ps"]) for r in rows], first,
                                      PERIOD_PS):
            break
        first = line.first_past(known.items(), PERIOD_PS)
    else:
        raise BenchError(f"{name}: the first code past {PERIOD_PS:g} ps moved on every attempt")
    for coarse, delay in known.items():
        measured.setdefault((coarse, 0), delay)
    return write_band(setup, name, levels, measured), band, first


def band_rows(name, rows, band, fine_codes):
    """Delays by (coarse, fine) from an element_sweep of a band, failing unless every code that
    lost the line's swing is among the band's highest fine codes (top_codes_lost)."""
    lost = [(row["coarse"], row["fine"]) for row in rows if row["delay_ps"] is None]
    if not top_codes_lost(lost, band, fine_codes):
        raise BenchError(f"{name}: no edge passes the line at (coarse, fine) {lost}")
    if lost:
        print(f"* {name}: the line loses its swing at coarse {band} from fine {min(f for _, f in lost)}, "
              "so the band's curve ends below it")
    measured = {}
    for row in rows:
        if row["delay_ps"] is not None:
            measured.setdefault((row["coarse"], row["fine"]), row["delay_ps"])
    return measured


def write_band(setup, name, levels, measured):
    path = setup.folder / f"{name}.csv"
    with open(path, "w", newline="") as file:
        file.write(f"# line delay out0 to out8 at {setup.corner}, vtrkp {levels[0]:.5f} V and vtrkn {levels[1]:.5f} V "
                   "from ideal sources, transistors, benches/loop.py\n")
        file.write("coarse,fine,delay_ps\n")
        for (coarse, fine), delay in sorted(measured.items()):
            file.write(f"{coarse},{fine},{delay:.3f}\n")
    return path


def tracked_code(codes, delays, target_ps, falling):
    """The DAC code at which tracking stops, from delays measured at the edge of the fine range.

    With the fine code in its bottom eighth the DAC steps down until the delay at the eighth's
    edge no longer exceeds target_ps (falling), so the code is the highest whose delay stays at or
    below it; in the top eighth the DAC steps up until that delay reaches target_ps, the lowest
    code whose delay does. Codes between the levels are interpolated. A level that lost the line's
    swing, or a target outside the levels, fails.
    """
    pairs = sorted(zip(codes, delays))
    if len(pairs) < 2 or any(delay is None for _, delay in pairs):
        raise BenchError(f"the tracking sweep lost the line at some level: {pairs}")
    codes, delays = (np.array(column, dtype=float) for column in zip(*pairs))
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(delays) <= 0):
        raise BenchError("the tracking sweep's delays do not rise with the DAC code")
    if not delays[0] <= target_ps <= delays[-1]:
        raise BenchError(f"the tracking sweep spans {delays[0]:.1f} to {delays[-1]:.1f} ps, not {target_ps:.1f} ps")
    code = float(np.interp(target_ps, delays, codes))
    return int(np.floor(code)) if falling else int(np.ceil(code))


def dac_output(setup, code, name="loop_dac"):
    """vtrkp and vtrkn of the transistor DAC at code and the resistance behind each (V, ohm),
    with its fast path open ("slow") and closed ("fast"), from operating points with and without
    a probe current into each output."""
    if not 0 <= code < DAC_CODES:
        raise BenchError(f"DAC code {code} outside 0 to {DAC_CODES - 1}")
    lines = ["* Cacsam tracking DAC at one code: its outputs, and the resistance behind each",
             ".include header.spice", ".include cells.spice", "Vdd vdd 0 {vdd}", "Vslow slow 0 0", "Vfast fast 0 {vdd}"]
    lines += [f"Vb{bit} b{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(10)]
    report = []
    for mode in ("slow", "fast"):
        lines.append(f"X{mode} b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 {mode} p_{mode} n_{mode} vdd 0 cacsam_track_dac")
        lines += [f"Iprobe_p_{mode} 0 p_{mode} 0", f"Iprobe_n_{mode} 0 n_{mode} 0"]
        report += [f"let value = v({node}_{mode})\necho {node}_{mode}_TAG = $&value" for node in "pn"]
    probes = [f"Iprobe_{node}_{mode}".lower() for mode in ("slow", "fast") for node in "pn"]
    lines += [".control", "op", *(row.replace("TAG", "open") for row in report),
              *(f"alter {probe} dc = {DAC_PROBE_A:g}" for probe in probes), "op",
              *(row.replace("TAG", "probed") for row in report), f"echo {cacsam_sim.END_MARK}", ".endc", ".end"]
    text = cacsam_sim.run(setup, name, "\n".join(lines) + "\n")
    found = {}
    for mode in ("slow", "fast"):
        p_open, n_open, p_probed, n_probed = cacsam_sim.values(
            text, f"p_{mode}_open", f"n_{mode}_open", f"p_{mode}_probed", f"n_{mode}_probed")
        found[mode] = {"vtrkp": p_open, "vtrkn": n_open, "r_p": (p_probed - p_open) / DAC_PROBE_A,
                       "r_n": (n_probed - n_open) / DAC_PROBE_A}
    if any(value["r_p"] <= 0 or value["r_n"] <= 0 for value in found.values()):
        raise BenchError(f"the DAC's output resistance reads {found}")
    return found


def cycle_means(t, value, edges):
    """Mean of a waveform over each interval between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise lm.MeasureError("cycle means need two or more increasing edges")
    t, value = lm._waveform(t, value)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise lm.MeasureError("an edge of the cycle means lies outside the waveform")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(t))])
    at_edges = np.interp(edges, t, area)
    return np.diff(at_edges) / np.diff(edges)


def element_drift(t, vtrkp, vtrkn, edges, p_slope, n_slope):
    """Drift of vtrkp, vtrkn and tap 8 over the cycles between edges.

    Each is the largest move of its per-cycle mean from the first cycle, with its sign. Tap 8's
    move is the line's response to both nodes' moves at once, p_slope and n_slope being the line's
    delay per volt on each node at the lock point (ps/V). Returns volts, volts and ps.
    """
    p = cycle_means(t, vtrkp, edges)
    n = cycle_means(t, vtrkn, edges)
    tap8 = p_slope * (p - p[0]) + n_slope * (n - n[0])

    def largest(moves):
        return float(moves[np.argmax(np.abs(moves))])

    return largest(p - p[0]), largest(n - n[0]), largest(tap8)


def drift_limit_ps(limits=cacsam_sim.LIMITS):
    """A tenth of the static phase error's limit, the most that the element may move tap 8 by in a run."""
    with open(limits, "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file).get("spec", [])}
    if "static_phase_error" not in rows or "max" not in rows["static_phase_error"]:
        raise BenchError(f"{limits} has no limit for static_phase_error")
    return rows["static_phase_error"]["max"] / 10


def boost_release(t, enable, level, start, settle=BOOST_SETTLE_PS * 1e-12):
    """When the DAC's boost ladder let go (its gate enable's last fall, s), which must come at
    least settle before start, with the enable low from there on."""
    t, enable = lm._waveform(t, enable)
    if enable[-1] >= level or np.any(enable[t >= start] >= level):
        raise lm.MeasureError("the DAC's boost ladder is on in the measured window")
    falls = lm.crossings(t, enable, level, "fall")
    if falls.size == 0:
        raise lm.MeasureError("the DAC's boost ladder never let go")
    if falls[-1] > start - settle:
        raise lm.MeasureError(f"the DAC's boost ladder let go at {falls[-1] * 1e9:.2f} ns, less than "
                              f"{settle * 1e9:g} ns before the measured window")
    return float(falls[-1])


def dac_code_on_lines(t, lines, times, level):
    """DAC code on trk0 to trk9 at each time, and fail unless it stays one code."""
    bits = np.stack([lm.sample(t, wave, times, level) for wave in lines], axis=1)
    codes = bits @ (1 << np.arange(len(lines)))
    if np.any(codes != codes[0]):
        raise lm.MeasureError(f"the DAC code on the lines moves between {codes.min()} and {codes.max()}")
    return int(codes[0])


# Lock point with the element placed

def follow_tracking(setup, rule, coarse, code, target_ps, falling, known=()):
    """DAC code at which tracking leaves the fine code out of its end eighth, from a sweep of the
    ideal DAC's levels at the eighth's edge, from code downward (falling) or upward to the
    ceiling. known holds rows of element_sweep at that edge to reuse."""
    vdd = corner_vdd(setup)
    edge = rule.low + 1 if falling else rule.high - 1
    direction = -1 if falling else 1
    codes = [code + direction * TRACKING_STEP_CODES * k for k in range(TRACKING_LEVELS)]
    codes = [c for c in codes if 0 <= c <= rule.ceiling]
    reused = {row["code"]: row for row in known if row["coarse"] == coarse and row["fine"] == edge}
    rows = [reused[c] for c in codes if c in reused]
    todo = [c for c in codes if c not in reused]
    if todo:
        steps = [(coarse, edge, PERIOD_PS, *dac_levels(c, vdd), ELEMENT_CYCLES) for c in todo]
        rows += [dict(row, code=c) for row, c in zip(element_sweep(setup, "loop_tracking", steps), todo)]
    rows.sort(key=lambda row: row["code"])
    found = tracked_code([row["code"] for row in rows], [row["delay_ps"] for row in rows], target_ps, falling)
    return min(found, rule.ceiling), rows


def shifted(levels, shift):
    return levels[0] + shift[0], levels[1] + shift[1]


def running_shift(row, output):
    """How far the element's DC currents in an element_sweep row pull vtrkp and vtrkn through the
    DAC's resistances in output (V, V)."""
    return row["into_p"] * output["r_p"], row["into_n"] * output["r_n"]


@dataclasses.dataclass
class LockState:
    """The corner's lock point as the logic reaches it, and the element's figures there."""
    rule: PlacementRule
    dac: int
    story: str
    offset_ps: float
    target_ps: float
    table_csv: Path
    table: object
    coarse: int
    fine_lock: int
    levels: tuple
    output: dict
    tracking_rows: list
    path: str = "slow"


def find_lock(setup, path="slow"):
    """Detector offset, the DAC code of the lock point by the logic's placement and tracking,
    and the line's band characterised with the element there.

    The placement climbs to rule.top unless the line at coarse 0 passes T on the way. The bench
    first probes coarse 0 at the bottom eighth's edge with the DAC at the top; if the line is
    within T there, the placement climbs to the top. Otherwise (longer, or far enough past T that
    the line lost its swing there, as at ss) the bench follows the climb itself, coarse 0 at fine 0
    after each rise, to the rise at which the placement ends at coarse 0. Tracking in the bottom
    eighth then takes the DAC down from there to the code where the fine code leaves the eighth,
    so that code is followed at once. Otherwise the DAC sits at the top, and tracking moves it
    only if the band's lock fine code falls in an end eighth. The band is measured with vtrkp and
    vtrkn at the transistor DAC's own levels with its fast path open ("slow") or closed ("fast").
    """
    rule = placement_rule()
    vdd = corner_vdd(setup)
    offset = detector_offset(setup)
    target = PERIOD_PS + offset
    probe = element_sweep(setup, "loop_place", [(0, rule.low + 1, PERIOD_PS, *dac_levels(rule.top, vdd),
                                                 ELEMENT_CYCLES)])
    tracking_rows = []
    coarse = None
    if probe[0]["delay_ps"] is None or probe[0]["delay_ps"] > target:
        codes = placement_codes(rule)
        climb = element_sweep(setup, "loop_climb", [(0, 0, PERIOD_PS, *dac_levels(code, vdd), ELEMENT_CYCLES)
                                                    for code in codes])
        stop = placement_stop(codes, [row["delay_ps"] for row in climb], target)
        if stop is None:
            raise BenchError(f"coarse 0 at fine {rule.low + 1} passes T at DAC {rule.top}, but at fine 0 "
                             f"it stays within T over the whole climb")
        dac, tracking_rows = follow_tracking(setup, rule, 0, stop, target, True)
        story = (f"coarse 0 passes T at the rise to DAC {stop}, below the top code {rule.top}, so the placement "
                 f"ends at coarse 0 and tracking takes the DAC down to {dac}")
        coarse = 0
    else:
        dac = rule.top
        story = f"the placement climbs to the DAC's top code {rule.top}"

    output = dac_output(setup, dac)[path]
    levels = (output["vtrkp"], output["vtrkn"])
    csv, band, _ = characterise_band(setup, f"loop_line_{dac}", levels, rule.step_back, placed=coarse)
    coarse = band
    table = read_table(csv)
    fine = lock_fine_at(table, coarse, target)
    if not tracking_rows and not rule.low < fine < rule.high:
        falling = fine <= rule.low
        dac, tracking_rows = follow_tracking(setup, rule, coarse, dac, target, falling)
        story += (f", and with the lock fine code {fine} at coarse {coarse} in an end eighth tracking takes it "
                  f"{'down' if falling else 'up'} to {dac}")
        output = dac_output(setup, dac)[path]
        levels = (output["vtrkp"], output["vtrkn"])
        csv, band, _ = characterise_band(setup, f"loop_line_{dac}", levels, rule.step_back)
        coarse = band
        table = read_table(csv)
        fine = lock_fine_at(table, coarse, target)
    if not rule.low < fine < rule.high:
        raise BenchError(f"the lock fine code {fine} at coarse {coarse} and DAC {dac} lies in an end eighth")
    return LockState(rule, dac, story, offset, target, csv, table, coarse, fine, levels, output, tracking_rows, path)


def lock_fine_at(table, coarse, target_ps):
    fines = table.curves[coarse][0] if coarse in table.curves else []
    if len(fines) < MIN_FINE_POINTS or fines[0] != 0:
        raise BenchError(f"the line table holds no fine sweep at coarse {coarse}")
    return first_fine_past(table, coarse, target_ps)


def lock_sweep(setup, coarse, fine, levels, step_ps=None, name="loop_lock"):
    """The element and the period at the lock codes: the line's delay per volt on vtrkp and on
    vtrkn (ps/V), its change with the input period (ps a ps, with step_ps), and the element's DC
    currents into both nodes (A). One run holds vtrkp and vtrkn at levels (V) for LEAK_CYCLES
    periods, then vtrkp SLOPE_CODES of the DAC higher, vtrkn
    as much lower, and levels again at the stepped period, so vddl and the element settle at each."""
    vtrkp, vtrkn = levels
    delta = SLOPE_CODES * corner_vdd(setup) / DAC_CODES
    steps = [(coarse, fine, PERIOD_PS, vtrkp, vtrkn, LEAK_CYCLES),
             (coarse, fine, PERIOD_PS, vtrkp + delta, vtrkn, ELEMENT_CYCLES),
             (coarse, fine, PERIOD_PS, vtrkp, vtrkn - delta, ELEMENT_CYCLES)]
    if step_ps:
        steps.append((coarse, fine, PERIOD_PS + step_ps, vtrkp, vtrkn, ELEMENT_CYCLES))
    rows = element_sweep(setup, name, steps)
    if any(row["delay_ps"] is None for row in rows):
        raise BenchError(f"no edge passes the line at coarse {coarse} fine {fine} near vtrkp {vtrkp:.4f} V")
    return lock_figures(rows, step_ps)


def lock_figures(rows, step_ps=None):
    """Slopes and currents from lock_sweep's rows (see there)."""
    base, p_up, n_down = rows[:3]
    up, down = p_up["vtrkp"] - base["vtrkp"], n_down["vtrkn"] - base["vtrkn"]
    if up <= 0 or down >= 0 or p_up["vtrkn"] != base["vtrkn"] or n_down["vtrkp"] != base["vtrkp"]:
        raise BenchError("the lock sweep's rows are not the DAC's levels and a step of each node alone")
    found = {"delay_ps": base["delay_ps"], "diff_ps": base["diff_ps"],
             "p_slope": (p_up["delay_ps"] - base["delay_ps"]) / up,
             "n_slope": (n_down["delay_ps"] - base["delay_ps"]) / down, "row": base}
    if step_ps:
        found["period_slope"] = (rows[3]["delay_ps"] - base["delay_ps"]) / step_ps
    return found


def element_start(state, element):
    """Where the DAC holds the element in lock: its own levels at the lock code, moved by the DC
    currents measured there (lock_sweep's base row) through its resistance. The currents are
    taken with the nodes stiff at the DAC's levels, while in the IP they sit behind the DAC's
    resistance and ripple, and both change the current, so the start is an estimate whose error
    the whole-IP run shows as drift."""
    return ElementStart(state.dac, *shifted(state.levels, running_shift(element["row"], state.output)))


def prepare_run(setup, state, step_ps=None, name="loop_lock"):
    """The element at the lock point, where it starts, and the transistor run's preset.

    The element starts at the DAC's own levels. Its DC currents pull the nodes in lock through the
    ladder's 13 kOhm by a millivolt or two, and the line's delay moves the opposite way on vtrkp
    and vtrkn, so tap 8's drift from such a start stays under a tenth of a picosecond at the
    corners (failure note: Element's DC current through the DAC's resistance). Returns lock_sweep's
    figures, the ElementStart and the preset fine code, long by TRAN_MARGIN_PS or a code more."""
    preset = max(state.fine_lock + 1, first_fine_past(state.table, state.coarse, state.target_ps + TRAN_MARGIN_PS))
    element = lock_sweep(setup, state.coarse, preset, state.levels, step_ps, name)
    return element, ElementStart(state.dac, *state.levels), preset


def print_element(state, element, out=print):
    out(f"* element at the lock codes, vtrkp and vtrkn from ideal sources at {state.levels[0]:.5f} and "
        f"{state.levels[1]:.5f} V as in the line table: {element['p_slope']:.1f} ps/V on vtrkp, "
        f"{element['n_slope']:.1f} ps/V on vtrkn, delay {element['delay_ps']:.2f} ps at the outputs and "
        f"{element['diff_ps']:.2f} ps at the rails' crossings, with {element['row']['into_p'] * -1e9:.1f} and "
        f"{element['row']['into_n'] * -1e9:.1f} nA drawn from the two nodes")


def corner_vdd(setup):
    return float(os.environ.get("SIGNOFF_VDD") or cacsam_sim.corner_params(setup.corner)[1])


# Power split

def supply(block):
    return f"vdd_{block}"


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for row in text.splitlines():
        if row.startswith("+") and lines:
            lines[-1] += " " + row[1:].strip()
        else:
            lines.append(row)
    return lines


def block_of(instance, blocks):
    name = instance.lower()
    for block, prefixes in blocks.items():
        if name.startswith(prefixes):
            return block
    return None


def split_supplies(text, blocks, rest=None):
    """A subcircuit with its vdd port split into one port a block, each block's vdd pins on its own.

    blocks maps a block to the instance name prefixes that make it up. With rest, what belongs to
    no block stays on a port of that name ahead of the blocks' ports; without it, an element on
    vdd that belongs to no block fails. A missing block, or a subcircuit header without one vdd
    port, fails.
    """
    out, used, header = [], set(), False
    for row in logical_lines(text):
        tokens = row.split()
        if not tokens or row.lstrip().startswith("*"):
            out.append(row)
            continue
        if tokens[0].lower() == ".subckt":
            if tokens.count("vdd") != 1:
                raise BenchError(f"the subcircuit header has {tokens.count('vdd')} vdd ports, not one")
            at = tokens.index("vdd")
            tokens[at:at + 1] = ([rest] if rest else []) + [supply(block) for block in blocks]
            header = True
        elif "vdd" in tokens[1:]:
            block = block_of(tokens[0], blocks)
            if block is None and rest is None:
                raise BenchError(f"{tokens[0]} is on vdd but belongs to no block of the split")
            if block is not None:
                tokens = [tokens[0]] + [supply(block) if token == "vdd" else token for token in tokens[1:]]
                used.add(block)
            elif rest != "vdd":
                tokens = [tokens[0]] + [rest if token == "vdd" else token for token in tokens[1:]]
        out.append(" ".join(tokens))
    missing = [block for block in blocks if block not in used]
    if not header or missing:
        raise BenchError(f"the top netlist has {'no subcircuit header' if not header else 'no ' + ', '.join(missing)}")
    return "\n".join(out) + "\n"


# Transistor deck

@dataclasses.dataclass(frozen=True)
class ElementStart:
    """DAC code and the levels of vtrkp and vtrkn at which a whole-IP run starts (V)."""
    dac: int
    vtrkp: float
    vtrkn: float

    def params(self, hold_until_ps):
        return (f".param dac={self.dac} vtrkp_start={self.vtrkp:.6f} vtrkn_start={self.vtrkn:.6f} "
                f"hold_until={hold_until_ps:g}p")


def write_analog_dac(folder):
    """cacsam_analog with its DAC on a supply of its own (vdd_dac), for the loop deck."""
    text = split_supplies((ROOT / "blocks" / "cacsam_analog.sp").read_text(), {"dac": ("xdac",)}, rest="vdd")
    (Path(folder) / ANALOG_DAC_NAME).write_text("* cacsam_analog with its DAC on vdd_dac, made by benches/loop.py\n"
                                                + text)


def compile_logic(setup, preset_coarse, preset_fine, boot_edges, oe_open, hold_ps, preload_ps=0, preload=(0, 0, 5),
                  preset_trk=0):
    """Icarus image of the logic for d_cosim. ngspice lowers the case of sim_args, so it sits in the run folder."""
    image = setup.folder / "cacsam_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "cacsam_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    parameters = {"PRESET_COARSE": preset_coarse, "PRESET_FINE": preset_fine, "PRESET_TRK": preset_trk,
                  "BOOT_EDGES": boot_edges, "OE_OPEN": int(oe_open), "HOLD_PS": int(hold_ps),
                  "PRELOAD_PS": int(round(preload_ps)), "PRELOAD_A1": preload[0], "PRELOAD_A2": preload[1],
                  "PRELOAD_KI": preload[2]}
    command = ["iverilog", "-g2012", "-s", "cacsam_cosim", "-o", str(image)]
    command += [f"-Pcacsam_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image.name


def ref_rises(lock_cycles, step_ps, window_cycles):
    """Rising edges of the input (ps) and the index of the edge from which the period steps.

    The edges before STARTUP_PS and lock_cycles more come at PERIOD_PS, the rest at PERIOD_PS
    plus step_ps, and two edges follow the window so that its last fb edge has a ref edge on
    both sides.
    """
    first = int(np.ceil((STARTUP_PS - FIRST_EDGE_PS) / PERIOD_PS))
    step_index = first + lock_cycles
    count = step_index + window_cycles + 3
    periods = np.where(np.arange(count - 1) < step_index, PERIOD_PS, PERIOD_PS + step_ps)
    return FIRST_EDGE_PS + np.concatenate([[0.0], np.cumsum(periods)]), step_index


def transistor_deck(step_ps, step_index, stop_ps, max_step_ps=MAX_STEP_PS, start=None):
    """The closed-loop deck with the input period stepping by step_ps at rising edge step_index,
    and the element starting as start (an ElementStart) and held there until STARTUP_PS."""
    stimuli = (f".param period={PERIOD_PS:g}p first_edge={FIRST_EDGE_PS:g}p period_step={step_ps:g}p "
               f"step_edge={step_index} stop={stop_ps:g}p")
    if start is not None:
        stimuli += "\n" + start.params(STARTUP_PS)
    deck, count = re.subn(r"(?m)^\.tran\s+\S+\s+(\{stop\})\s+0\s+\S+\s+uic\s*$",
                          f".tran 1p {{stop}} 0 {max_step_ps:g}p uic", cacsam_sim.plain_deck("loop", stimuli))
    if count != 1:
        raise BenchError("the loop deck has no .tran line of the form the bench sets its step in")
    return deck


def filter_preload(sign):
    """a1, a2 and the gain index after a long run of decisions of one sign (the RTL's integer updates)."""
    a1 = a2 = 0
    for _ in range(PRELOAD_RUN_CYCLES):
        a1, a2 = a1 + ((int(sign) * cacsam_logic.ONE - a1) >> 2), a2 + ((a1 - a2) >> 3)
    return a1, a2, cacsam_logic.Parameters().ki_index(abs(a2))


run_checked = cacsam_sim.run_past_reversals
BOOT_DONE = re.compile(r"(?m)^boot done at (\d+) ps$")


def boot_end_ps(text, startup_ps=STARTUP_PS):
    """When the wrapper's boot handed the logic to the divider (ps), which must come before the
    start-up's end, since nothing is measured until then."""
    found = BOOT_DONE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the run's log reports the wrapper's boot {len(found)} times, not once")
    end = float(found[0])
    if end >= startup_ps:
        raise BenchError(f"the wrapper's boot ends at {end:g} ps, past the start-up's {startup_ps:g} ps")
    return end


def transistor_run(setup, preset_coarse, preset_fine, step_ps, window_refs, preload_ps, preload, start,
                   max_step_ps=MAX_STEP_PS, name="loop_tran"):
    """Whole IP from the preset codes with the outputs open: LOCK_REF_CYCLES at PERIOD_PS, then
    the period steps by step_ps for window_refs reference cycles, with the filter loaded as
    preload (a1, a2, gain index) after preload_ps, or not at all with preload_ps 0. The DAC's code
    is loaded with the presets and the element starts as start (an ElementStart)."""
    image = compile_logic(setup, preset_coarse, preset_fine, boot_edges=6, oe_open=True, hold_ps=STARTUP_PS,
                          preload_ps=preload_ps, preload=preload, preset_trk=start.dac)
    write_analog_dac(setup.folder)
    rises, step_index = ref_rises(LOCK_REF_CYCLES, step_ps, window_refs)

    # Run a quarter period past the last input edge. In lock tap 0 follows its input edge by about
    # 210 ps through the entry stages and stage 0, so a run that stopped a quarter period after
    # the last but one edge lost that edge's tap 0 edge.
    stop_ps = rises[-1] + PERIOD_PS / 4
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_checked(setup, name, transistor_deck(step_ps, step_index, stop_ps, max_step_ps, start),
                       STARTUP_PS * 1e-12, max_step_ps * 1e-12)
    if preload_ps and "preload at " not in text:
        raise BenchError(f"the wrapper in {image} never loaded the filter")
    boot_end_ps(text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return text, setup.folder / "loop_tran.txt", seconds, rises * 1e-12, step_index


TRK_LINES = [f"trk{bit}" for bit in range(10)]


def analyse_transistor_run(path, vdd, rises, step_index, start_ps=STARTUP_PS, preload_ps=None, slopes=(0.0, 0.0)):
    """Lock segment and step of the transistor run: decisions, first correction, latency, output
    toggles, power, the element's drift and the phase-error trajectory by ref edge.

    rises are the input's rising edges (s) and step_index the edge from which the period steps;
    the edge after it is the first whose comparison sees the step. slopes are the line's delay per
    volt on vtrkp and vtrkn at the lock point (ps/V), for tap 8's share of the element's drift.
    """
    names = (["time", "v(xana.tap0)", "v(xana.tap8)", "v(xana.out0)", "v(clk_logic)", "v(early)", "v(late)",
              "v(xana.xbbpd.early_g)", "v(xana.xbbpd.late_g)", "i(vdd)", "i(vdd_dac)", "v(xana.vtrkp)",
              "v(xana.vtrkn)", "v(trk_fast)", "v(xana.xdac.hen)"]
             + [f"v(ph{k})" for k in range(1, 9)] + [f"v({line})" for line in CODE_LINES]
             + [f"v(fine{bit})" for bit in range(7)] + [f"v({line})" for line in TRK_LINES])
    data = lm.read_wrdata(path, *names)
    t = data["time"]
    level = vdd / 2
    start = start_ps * 1e-12

    # tap 0 edges numbered like the input edges; the start-up may miss some or add more
    ref_all = lm.crossings(t, data["v(xana.tap0)"], level)
    ref, first = lm.number_edges(ref_all, rises, start, t[-1])
    fb = lm.crossings(t, data["v(xana.tap8)"], level)
    error_times, errors = lm.phase_errors(fb[fb > ref[0]], ref, PERIOD_PS * 1e-12)
    # outputs after the start-up alone, since the start from zero volts can skip an edge of out0
    out_refs = lm.crossings(t, data["v(xana.out0)"], level)
    out_times, out_errors = lm.phase_errors(lm.crossings(t, data["v(ph8)"], level),
                                            out_refs[out_refs > start - PERIOD_PS * 1e-12], PERIOD_PS * 1e-12)
    step_time = ref[step_index + 1 - first]

    # codes once a logic cycle, half a cycle after each clk_logic edge
    clock = lm.crossings(t, data["v(clk_logic)"], level)
    logic_period = float(np.median(np.diff(clock[clock < step_time])))
    sample_times = clock + logic_period / 2
    sample_times = sample_times[sample_times < t[-1]]
    bits = {line: lm.sample(t, data[f"v({line})"], sample_times, level) for line in CODE_LINES}
    m_bits = np.stack([bits[f"m{k}"] for k in range(1, 8)], axis=1)
    u_bits = np.stack([bits[f"u{k}"] for k in range(1, 16)], axis=1)
    codes = lm.thermometer_code(m_bits, u_bits)

    # first correction in lock, the error it answers, and the latency
    change, sign = lm.first_change(sample_times, codes, start)
    if change is not None and change >= step_time:
        change, sign = None, 0
    sign_ok = lm.correction_sign_ok(error_times, errors, start, change, sign)
    early_pulses = lm.crossings(t, data["v(xana.xbbpd.early_g)"], level)
    late_pulses = lm.crossings(t, data["v(xana.xbbpd.late_g)"], level)
    decisions = np.sort(np.concatenate([early_pulses, late_pulses]))
    latency = None
    if change is not None:
        change_index = int(np.nonzero(sample_times >= change)[0][0])
        moves = np.concatenate([lm.crossings(t, data[f"v({line})"], level, edge) for line in CODE_LINES
                                for edge in ("rise", "fall")])
        change = float(moves[(moves > sample_times[change_index - 1]) & (moves <= change)].min())
        early_flags, late_flags = lm.flags_per_logic_cycle(t, data["v(early)"], data["v(late)"], clock, level, 5e-12)
        decision_edge = lm.first_taken_decision(clock, early_flags, late_flags, decisions, ref_all, start)
        latency = lm.latency_cycles(decision_edge, change, logic_period)
    before = (error_times >= start) & (error_times < (change or step_time))
    error_before = float(np.mean(errors[before])) if np.any(before) else float("nan")

    # decisions at the arbiter, one a reference cycle, in lock before the step
    lock_edges = ref[(ref >= start) & (ref < step_time)]
    decision_count, ref_cycles = lm.count_decisions(*lm.decisions_per_cycle(lock_edges, early_pulses, late_pulses))

    # The wrapper loads the filter half a cycle after the first clock edge past preload_ps, under
    # the fine code that the filter holds then (read on the cosim's own fine lines).
    preload_edge = preload_fine = None
    if preload_ps is not None:
        preload_edge = int(np.searchsorted(clock, preload_ps * 1e-12))
        if preload_edge >= clock.size:
            raise BenchError("the run ends before the filter's preload")
        moment = clock[preload_edge] + logic_period * 0.75
        preload_fine = int(sum(lm.sample(t, data[f"v(fine{bit})"], [moment], level)[0] << bit for bit in range(7)))

    # first correction after the step
    step_change, step_sign = lm.first_change(sample_times, codes, step_time)

    # every output toggles once a reference cycle after the start-up
    toggling = lm.toggling_outputs(t, [data[f"v(ph{k})"] for k in range(1, 9)], level, start,
                                   int(np.sum(ref > start)) - 2)

    # power over whole reference cycles after the start-up, the DAC's on its own supply
    power_start, power_stop, _ = lm.whole_cycles(ref, start, ref[step_index - first])
    dac_power = lm.mean_power(t, -vdd * data["i(vdd_dac)"], power_start, power_stop)
    power = lm.mean_power(t, -vdd * data["i(vdd)"], power_start, power_stop) + dac_power

    # the DAC's code and open fast path on its lines, and the element's drift, over the window
    window_edges = ref[ref >= start]
    dac_code = dac_code_on_lines(t, [data[f"v({line})"] for line in TRK_LINES], window_edges, level)
    if np.any(lm.sample(t, data["v(trk_fast)"], window_edges, level)):
        raise lm.MeasureError("the DAC's fast path is closed in the measured window")
    boost_off = boost_release(t, data["v(xana.xdac.hen)"], level, start)
    vtrkp_drift, vtrkn_drift, tap8_drift = element_drift(t, data["v(xana.vtrkp)"], data["v(xana.vtrkn)"],
                                                         window_edges, *slopes)

    return {
        "error_times": error_times, "errors": errors, "out_errors": out_errors, "out_times": out_times,
        "code_times": sample_times, "codes": codes, "decisions": decision_count, "ref_cycles": ref_cycles,
        "early_pulses": early_pulses, "late_pulses": late_pulses,
        "preload_edge": preload_edge, "preload_fine": preload_fine,
        "sign_ok": sign_ok, "first_sign": sign, "error_before_ps": error_before * 1e12,
        "step_change": step_change, "step_sign": step_sign,
        "latency_cycles": latency, "power_w": power, "dac_power_w": dac_power, "logic_period": logic_period,
        "toggling": toggling, "dac_code": dac_code, "vtrkp_drift_v": vtrkp_drift, "vtrkn_drift_v": vtrkn_drift,
        "tap8_drift_ps": tap8_drift, "window_ns": (window_edges[-1] - window_edges[0]) * 1e9,
        "boost_off_ns": boost_off * 1e9,
        "output_skew_ps": lm.output_skew(error_times, errors, out_times, out_errors, start, t[-1]) * 1e12,
        "ref": ref, "first_ref": first, "clock": clock, "grants": decisions,
        "by_ref": {first + k: error for k, error in lm.errors_by_ref(ref, error_times, errors, PERIOD_PS * 1e-12).items()},
    }


# Model run of the step

def model_step(table, offset_ps, coarse, preset_fine, latency, periods_ps, windows, first_window, slope=0.0,
               preload=None, sign=1, taus=None):
    """The model's run of the transistor run from the same preset, one decision a reference cycle.

    periods_ps[r] is the input period that ends at ref edge r and windows[r] the logic window of
    the decision made at ref edge r, both from the transistor run; first_window is the window
    whose flag the logic takes first. The table's delays hold at PERIOD_PS and move by slope ps
    a ps of period. The arbiter says late when D - T reaches the detector offset (fb minus ref
    at its flip), and sign -1 swaps its outputs. preload is (clock edge, a1, a2, fine): the
    filter is loaded after that edge as the wrapper does, under the given fine code or, with
    None, its own. Returns the phase error (T - D, ps) at every ref edge of the windows
    simulated, and the fine code on the header lines in each window.

    Without taus the line takes each code whole, latency logic cycles after the decisions. With
    taus (a TauTable) latency must be the logic's pipeline: the code reaches the header just after
    the clock edge that ends a window, so the next window's first edge has crossed the line on
    the old code, and from its second edge on the line follows through vddl's lag (line_lag).
    """
    def snap(delay):
        return cacsam_model.snap_word(cacsam_model.snapshot(delay, PERIOD_PS))

    # the wrapper's boot: PRESET and CONTROL written, then edges until the preset is loaded into tracking
    logic = cacsam_logic.LogicMirror()
    logic.preset_enable = True
    logic.preset_coarse, logic.preset_fine = coarse, preset_fine
    delay = table.delay_ps(coarse, preset_fine)
    for _ in range(BOOT_LIMIT_CYCLES):
        logic.clock(False, False, snap(delay))
        if logic.state == cacsam_logic.TRACK and logic.coarse == coarse:
            break
    else:
        raise BenchError(f"the logic's mirror does not reach tracking at coarse {coarse} in {BOOT_LIMIT_CYCLES} cycles")

    extra = cacsam_model.extra_cycles(latency)
    if taus is not None and extra:
        raise BenchError(f"the model's vddl lag takes the logic's pipeline of {cacsam_model.PIPELINE_CYCLES} cycles, "
                         f"not {latency}")
    applied = [preset_fine] * (extra + 1)
    flags = (False, False)
    taps = snap(delay)
    lag = LineLag(table, logic.coarse, preset_fine, taus) if taus is not None else None
    errors, header_codes = {}, {first_window: preset_fine}
    for window in range(first_window, int(np.max(windows)) + 1):
        line_fine = applied[-1 - extra]
        delay = table.delay_ps(logic.coarse, line_fine)
        early = late = False
        for position, index in enumerate(np.nonzero(windows == window)[0]):
            if index == 0:
                continue
            if lag is not None:
                delay = lag.edge(line_fine if position else lag.fine, periods_ps[index])
            moved = delay + slope * (periods_ps[index] - PERIOD_PS)
            errors[int(index)] = periods_ps[index] - moved
            late |= moved - periods_ps[index] >= offset_ps
            early |= moved - periods_ps[index] < offset_ps
        if sign < 0:
            early, late = late, early
        logic.clock(flags[0], flags[1], taps)
        if preload is not None and window == preload[0]:
            edge, a1, a2, fine = preload
            logic.fine = logic.fine if fine is None else int(fine)
            logic.load_filter(a1, a2, logic.fine << cacsam_logic.FRACTION)
        flags, taps = (early, late), snap(delay)
        applied.append(logic.fine)
        header_codes[window + 1] = logic.fine
    return errors, header_codes


class LineLag:
    """The line's delay through vddl's first-order lag, edge by edge, at one coarse code.

    Each edge takes vddl at the middle of its pass through every stage, one stage every eighth of
    a period, as the model's plant does, with the time constant at the code being reached and in
    the move's direction. edge(fine, period_ps) gives the next edge's delay with fine on the
    header and remembers where vddl stands when that edge's period ends.
    """

    def __init__(self, table, coarse, fine, taus):
        self.table, self.coarse, self.taus = table, coarse, taus
        self.fine = fine
        self.settled = table.delay_ps(coarse, fine)

    def edge(self, fine, period_ps):
        target = self.table.delay_ps(self.coarse, fine)
        if fine != self.fine:
            self.direction = 1 if fine > self.fine else -1
            self.fine = fine
        if target == self.settled:
            return target
        weights, left = cacsam_model.lag_weights(self.taus.tau_ps(self.coarse, fine, self.direction), period_ps,
                                                 edges=1)
        delay = target + (self.settled - target) * weights[0]
        self.settled = target + (self.settled - target) * left
        return delay


def predict_window(table, offset_ps, coarse, preset_fine, slope, step_ps, preload, taus):
    """Reference cycles from the step through the model's first zero crossing and
    PAST_CROSSING_LOGIC_CYCLES more, on nominal logic windows, before the transistor run."""
    first = int(np.ceil((STARTUP_PS - FIRST_EDGE_PS) / PERIOD_PS))
    step_index = first + LOCK_REF_CYCLES
    count = step_index + 1 + PREDICTION_LOGIC_CYCLES * REF_PER_LOGIC
    periods = np.where(np.arange(count) <= step_index, PERIOD_PS, PERIOD_PS + step_ps)
    windows = np.arange(count) // REF_PER_LOGIC + 1
    edge = int(windows[step_index + 1]) + 1
    errors, _ = model_step(table, offset_ps, coarse, preset_fine, cacsam_model.PIPELINE_CYCLES, periods, windows,
                           int(windows[first]) - 1, slope, preload=(edge, *preload[:2], None), taus=taus)
    stepped = [errors[k] for k in range(step_index + 1, count)]
    crossing = lm.first_crossing(stepped, step_ps)
    if crossing is None:
        raise BenchError(f"the model does not cross zero within {PREDICTION_LOGIC_CYCLES} logic cycles of the step")
    return int(np.ceil(crossing)) + 1 + PAST_CROSSING_LOGIC_CYCLES * REF_PER_LOGIC


def step_window(transistor, model, step_index, step_ps):
    """Ref edges of the step window: from the first edge that sees the step through the later of
    the two first zero crossings and PAST_CROSSING_LOGIC_CYCLES more. Both runs must hold it."""
    def stepped(errors):
        indices = []
        while step_index + 1 + len(indices) in errors:
            indices.append(step_index + 1 + len(indices))
        return indices, [errors[k] for k in indices]

    crossings = []
    for name, errors in (("transistor", transistor), ("model", model)):
        _, values = stepped(errors)
        crossing = lm.first_crossing(values, step_ps)
        if crossing is None:
            raise BenchError(f"the {name} run does not cross zero in the {len(values)} reference cycles after the step")
        crossings.append(crossing)
    length = int(np.ceil(max(crossings))) + 1 + PAST_CROSSING_LOGIC_CYCLES * REF_PER_LOGIC
    indices = list(range(step_index + 1, step_index + 1 + length))
    for name, errors in (("transistor", transistor), ("model", model)):
        if indices[-1] not in errors:
            raise BenchError(f"the {name} run ends before the step window's last ref edge {indices[-1]}")
    return indices, crossings


def compare_step(tran, rises, step_index, model_table, offset_ps, coarse, preset_fine, slope, preload, step_ps,
                 taus):
    """The model's run of the transistor run's step from the same preset and the same filter state at
    the same clock edge, lined up on the transistor run's logic windows, with vddl's lag from taus,
    and the step's figures."""
    latency = cacsam_model.PIPELINE_CYCLES
    ref, first = tran["ref"], tran["first_ref"]
    windows = np.full(len(rises), -1)
    windows[first:first + ref.size] = lm.comparison_windows(ref, tran["grants"], tran["clock"])
    periods = np.concatenate([[PERIOD_PS], np.diff(rises) * 1e12])
    first_window = int(np.searchsorted(tran["clock"], STARTUP_PS * 1e-12)) - 1
    _, own_codes = model_step(model_table, offset_ps, coarse, preset_fine, latency, periods, windows, first_window,
                              slope, preload=(tran["preload_edge"], *preload[:2], None), taus=taus)
    model_preload_fine = own_codes[tran["preload_edge"] + 1]
    model_errors, model_codes = model_step(model_table, offset_ps, coarse, preset_fine, latency, periods, windows,
                                           first_window, slope, taus=taus,
                                           preload=(tran["preload_edge"], *preload[:2], tran["preload_fine"]))
    transistor_errors = {k: error * 1e12 for k, error in tran["by_ref"].items()}
    stepped, (crossing, model_crossing) = step_window(transistor_errors, model_errors, step_index, step_ps)
    step_error = lm.trajectory_gap(transistor_errors, model_errors, stepped, step_ps)
    tran_window = [transistor_errors[k] for k in stepped]
    model_window = [model_errors[k] for k in stepped]
    window_edges = ref[stepped[0] - first:stepped[-1] + 1 - first]
    step_count, step_cycles = lm.count_decisions(*lm.decisions_per_cycle(window_edges, tran["early_pulses"],
                                                                          tran["late_pulses"]))
    model_sign = lm.first_change(sorted(model_codes), [model_codes[w] for w in sorted(model_codes)],
                                 windows[step_index + 1])[1]
    stepped_period_ns = (PERIOD_PS + step_ps) / 1e3
    figures = [
        ("step_window_ref_cycles", len(stepped)),
        ("step_error_pct", step_error),
        ("step_removed_pct", 100 * lm.share_removed(tran_window, step_ps, REF_PER_LOGIC)),
        ("step_model_removed_pct", 100 * lm.share_removed(model_window, step_ps, REF_PER_LOGIC)),
        ("step_crossing_ns", (crossing + 1) * stepped_period_ns),
        ("step_model_crossing_ns", (model_crossing + 1) * stepped_period_ns),
        ("step_overshoot_ps", lm.overshoot(tran_window, step_ps)),
        ("step_model_overshoot_ps", lm.overshoot(model_window, step_ps)),
        ("step_preload_fine", tran["preload_fine"]),
        ("step_model_preload_fine", model_preload_fine),
        ("step_preload_window", int(tran["preload_edge"] - windows[step_index + 1] - 1)),
        ("step_decisions", step_count),
        ("step_ref_cycles", step_cycles),
        ("step_correction_sign_ok", int(tran["step_sign"] == int(np.sign(step_ps)))),
        ("step_model_sign_agrees", int(model_sign == tran["step_sign"] != 0)),
    ]
    record = {
        "latency": latency, "vddl_taus": taus.rows(),
        "periods_ps": [round(float(value), 4) for value in periods], "windows": [int(w) for w in windows],
        "first_window": first_window, "preload": [tran["preload_edge"], *preload[:2], tran["preload_fine"]],
        "window": [stepped[0], stepped[-1]], "step_error_pct": step_error,
        "transistor_errors_ps": {str(k): round(v, 4) for k, v in sorted(transistor_errors.items()) if k > step_index - 8},
    }
    return {"figures": figures, "record": record, "model_errors": model_errors, "model_codes": model_codes,
            "windows": windows}


# Settling run

def model_latency(latency_cycles):
    """Model latency in whole logic cycles: the measured one to the header lines, plus one for vddl."""
    return max(3, int(np.ceil(latency_cycles)) + 1)


def settling_run(setup, table_csv, table, offset_ps, coarse, preset_fine, latency):
    """RTL and behavioural line from preset codes about 30 ps from lock.

    The model's error is the delay minus T plus its offset, and it decides early below zero, so it
    gets the detector offset negated: both then settle where the delay is T plus the offset. The
    errors returned are from tap 8 to the next ref edge, positive when tap 8 is early, as on
    transistors.
    """
    from tb.loop_settle import settle

    result = settle(str(table_csv), -offset_ps, PERIOD_PS, coarse, preset_fine, max_cycles=SETTLE_CYCLES,
                    seed=1, latency=latency, folder=setup.folder / "settle")
    trajectory = result["trajectory"]
    errors = -(np.asarray(trajectory["phase_error_ps"], dtype=float) + offset_ps)
    times = np.asarray(trajectory["time_ns"], dtype=float)
    codes = np.asarray(trajectory["line_fine"], dtype=int)
    lock_flag = np.asarray(trajectory["locked"], dtype=bool)
    code_times = np.arange(codes.size) * REF_PER_LOGIC * PERIOD_PS / 1e3
    if errors.size != codes.size * REF_PER_LOGIC or codes.size < HOLD_LOGIC_CYCLES:
        raise BenchError("the settling run's trajectory is incomplete")

    band = (result["dither_codes_pp"] or 0) + 1
    locked = bool(result["locked"]) and bool(lm.held_lock(times, errors, lock_flag, HOLD_LOGIC_CYCLES, REF_PER_LOGIC,
                                                           band * largest_fine_step(table, coarse)))
    static = None
    if result["locked"]:
        first = int(np.argmax(lock_flag)) * REF_PER_LOGIC
        static = float(np.mean(errors[first:]))
    return {"locked": locked, "mean_error_ps": static, "dither_codes_pp": result["dither_codes_pp"],
            "lock_time_ns": result["lock_time_ns"], "times_ns": times, "errors_ps": errors,
            "code_times_ns": code_times, "codes": codes, "model_agreement": result["model_agreement"]}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True)
    if done.returncode != 0:
        return "unknown"
    return done.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def table_rows(path):
    table = read_table(path)
    return [[int(coarse), int(fine), round(float(delay), 4)]
            for coarse, (fines, delays) in sorted(table.curves.items()) for fine, delay in zip(fines, delays)]


# Plot

def plot(path, settled, tran):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    start = STARTUP_PS * 1e-12
    kept = tran["error_times"] >= start
    code_kept = tran["code_times"] >= start
    panels = [(axes[0], settled["times_ns"], settled["errors_ps"], settled["code_times_ns"], settled["codes"],
               "settling run: RTL with behavioural line and detector fitted to their benches"),
              (axes[1], tran["error_times"][kept] * 1e9, tran["errors"][kept] * 1e12,
               tran["code_times"][code_kept] * 1e9, tran["codes"][code_kept],
               "transistor run: whole IP, logic in d_cosim")]
    for axis, times, errors, code_times, codes, title in panels:
        axis.plot(times, errors, ".", markersize=2, color="tab:blue")
        axis.set_ylabel("tap 8 to tap 0 (ps)", color="tab:blue", fontsize=7)
        twin = axis.twinx()
        twin.step(code_times, codes, where="post", color="tab:red", linewidth=1)
        twin.set_ylabel("fine code", color="tab:red", fontsize=7)
        axis.set_title(title, fontsize=8)
        axis.tick_params(labelsize=7)
        twin.tick_params(labelsize=7)
        axis.set_xlabel("time (ns)", fontsize=7)
    if settled["lock_time_ns"] is not None:
        axes[0].set_xlim(0, min(settled["times_ns"][-1], settled["lock_time_ns"] + 300))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_step(path, tran, model_errors, model_codes, windows, step_index, step_ps):
    """Phase error at tap 8 against the ref edge, transistors and model, with both fine codes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (error_axis, code_axis) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    shown = sorted(k for k in tran["by_ref"] if k in model_errors)
    error_axis.plot(shown, [tran["by_ref"][k] * 1e12 for k in shown], ".", markersize=3, label="transistors")
    error_axis.plot(shown, [model_errors[k] for k in shown], "-", linewidth=1, label="model")
    error_axis.axvline(step_index + 0.5, color="grey", linewidth=0.6, linestyle="--")
    error_axis.set_ylabel("tap 8 to next ref (ps)", fontsize=7)
    error_axis.set_title(f"input period steps by {step_ps:+.0f} ps after ref edge {step_index}", fontsize=8)
    error_axis.legend(fontsize=7)

    # code on the header lines in each window: transistors sampled after the clock edge before it
    code_times, codes = tran["code_times"], tran["codes"]
    ref = tran["ref"]
    first = tran["first_ref"]
    seen = [int(codes[max(int(np.searchsorted(code_times, ref[k - first])) - 1, 0)]) for k in shown]
    code_axis.step(shown, seen, where="post", label="transistors")
    code_axis.step(shown, [model_codes[windows[k]] for k in shown], where="post", label="model")
    code_axis.set_ylabel("fine code on the header", fontsize=7)
    code_axis.set_xlabel("ref edge", fontsize=7)
    code_axis.legend(fontsize=7)
    for axis in (error_axis, code_axis):
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "generated by benches/loop.py --step-plot (transistor run of "
                                                  "the whole IP, schematic, and the model from the same preset)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--plot", type=Path, help="also write the lock-transient plot here")
    parser.add_argument("--step-plot", type=Path, help="also write the step-response plot here")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_PS,
                        help="largest time step of the transistor run, to compare with a finer one")
    parser.add_argument("--step-record", type=Path,
                        help="also write the step's transistor trajectory and the model's inputs here (JSON)")
    cacsam_sim.add_period_option(parser)
    args = parser.parse_args(argv)
    global PERIOD_PS
    PERIOD_PS = args.period_ps

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    started_at = commit()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop" / corner)
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    vdd = cacsam_sim.corner_params(corner)[1]

    state = find_lock(setup)
    offset_ps, target, coarse = state.offset_ps, state.target_ps, state.coarse
    print(f"* placement by the logic's rule, its parameters from {state.rule.source} (DAC_CEILING "
          f"{state.rule.ceiling}, PLACE_TARGET capped at {state.rule.top}, STEP_BACK {state.rule.step_back}, "
          f"fine eighths to {state.rule.low} and from {state.rule.high}): {state.story}")

    # Transistor run, long by a code or a few at an accumulator boundary, so the first late decision
    # moves the code. The margin covers the difference between the line bench and the whole IP, about
    # a picosecond, which would otherwise leave the sign of the first decision to chance.
    element, start, tran_preset = prepare_run(setup, state, PERIOD_STEP_PS)
    table_csv, table = state.table_csv, state.table
    slope = element["period_slope"]
    fines, delays = table.curves[coarse]
    characterise_minutes = cacsam_sim.cpu_minutes()
    print(f"* lock point from the line table (out0 to out8) with the DAC at {state.dac}: coarse {coarse} fine "
          f"{state.fine_lock}, detector offset {offset_ps:.3f} ps, fine range {target - delays[0]:.1f} ps below "
          f"and {delays[-1] - target:.1f} ps above")
    print_element(state, element)
    step_ps = step_with_room(target - delays[0], delays[-1] - target, PERIOD_STEP_PS, slope)

    # The run ends on a count: the model's window on nominal logic windows, and a margin for the
    # transistors' own crossing. Where the fine range can't hold the step, the run holds lock alone.
    model_table = model_line(table)
    taus = cacsam_model.TauTable.from_csv(VDDL_TIME_CONSTANTS, corner)
    if step_ps is None:
        preload, preload_ps, run_refs = (0, 0, 5), 0.0, LOCK_ONLY_REF_CYCLES
        print(f"* the fine range can't hold a {PERIOD_STEP_PS:g} ps step of the period with the DAC held, so the "
              f"transistor run from coarse {coarse} fine {tran_preset} DAC {state.dac} holds lock for "
              f"{LOCK_REF_CYCLES + run_refs} reference cycles with no step, largest step {args.max_step_ps:g} ps")
    else:
        preload = filter_preload(np.sign(step_ps))
        window_refs = predict_window(model_table, offset_ps, coarse, tran_preset, slope, step_ps, preload, taus)
        run_refs = window_refs + RUN_MARGIN_LOGIC_CYCLES * REF_PER_LOGIC
        print(f"* transistor run from coarse {coarse} fine {tran_preset} DAC {state.dac}, period step {step_ps:+.0f} ps "
              f"after {LOCK_REF_CYCLES} reference cycles, then {run_refs} reference cycles "
              f"(the model's window of {window_refs} and {RUN_MARGIN_LOGIC_CYCLES} logic cycles more), "
              f"filter loaded with a1 {preload[0]} a2 {preload[1]} at the step, largest step {args.max_step_ps:g} ps")
        first_rises, step_index = ref_rises(LOCK_REF_CYCLES, step_ps, run_refs)
        preload_ps = first_rises[step_index + 1] + (PRELOAD_AFTER_INPUT_PS + REF_PER_LOGIC * PERIOD_PS)
    _, data, tran_seconds, rises, step_index = transistor_run(setup, coarse, tran_preset, step_ps or 0.0, run_refs,
                                                              preload_ps, preload, start, args.max_step_ps)
    tran = analyse_transistor_run(data, vdd, rises, step_index, preload_ps=preload_ps or None,
                                  slopes=(element["p_slope"], element["n_slope"]))
    if tran["dac_code"] != state.dac:
        raise BenchError(f"the DAC's lines carry code {tran['dac_code']}, not the loaded {state.dac}")
    if tran["latency_cycles"] is None:
        raise BenchError("the code never moved in lock in the transistor run")
    per_cycle = tran_seconds / (len(rises) - 1)
    latency = model_latency(tran["latency_cycles"])
    step = None
    if step_ps is not None:
        step = compare_step(tran, rises, step_index, model_table, offset_ps, coarse, tran_preset, slope, preload,
                            step_ps, taus)

    # settling run on the behavioural line, from the fine code nearest 30 ps either side of lock
    presets = [fine_for_delay(table, coarse, target + side * SETTLE_PRESET_PS) for side in (-1, 1)]
    preset = min(presets, key=lambda fine: abs(abs(table.delay_ps(coarse, fine) - target) - SETTLE_PRESET_PS))
    settled = settling_run(setup, table_csv, table, offset_ps, coarse, preset, latency)
    print(f"* settling run from coarse {coarse} fine {preset}, {table.delay_ps(coarse, preset) - target:+.1f} ps "
          f"from lock, model latency {latency} logic cycles")

    # The whole settling run on transistors would take this long; past 30 minutes the two-run form stands.
    lock_cycles = (settled["lock_time_ns"] or SETTLE_CYCLES * REF_PER_LOGIC * PERIOD_PS / 1e3) * 1e3 / PERIOD_PS
    full_cycles = lock_cycles + (HOLD_LOGIC_CYCLES + LOCK_WINDOW_CYCLES) * REF_PER_LOGIC
    estimate = per_cycle * full_cycles / 60
    if estimate <= FULL_RUN_LIMIT_MINUTES:
        raise BenchError(f"the whole run on transistors would take {estimate:.1f} minutes, so it must replace the two-run form")

    # Static phase error at the outputs: the settling run's mean error at the detector, plus how
    # much later the outputs see tap 8 than the detector does on transistors.
    phase_error = None
    if settled["mean_error_ps"] is not None:
        phase_error = abs(settled["mean_error_ps"] + tran["output_skew_ps"])

    drift_limit = drift_limit_ps()
    tran_ok = (tran["ref_cycles"] >= LOCK_REF_CYCLES and tran["decisions"] == tran["ref_cycles"] and tran["sign_ok"] == 1
               and tran["toggling"] == 8)
    locked = int(settled["locked"] and tran_ok)
    figures = [
        ("locked", locked),
        ("settle_locked", int(settled["locked"])),
        ("phase_error_ps", phase_error),
        ("settle_mean_error_ps", settled["mean_error_ps"]),
        ("settle_dither_codes_pp", settled["dither_codes_pp"]),
        ("settle_lock_time_ns", settled["lock_time_ns"]),
        ("settle_rtl_matches_model", settled["model_agreement"]),
        ("tran_outputs_toggling", tran["toggling"]),
        ("tran_decisions", tran["decisions"]),
        ("tran_ref_cycles", tran["ref_cycles"]),
        ("tran_correction_sign_ok", tran["sign_ok"]),
        ("tran_error_before_ps", tran["error_before_ps"]),
        ("tran_output_skew_ps", tran["output_skew_ps"]),
        ("latency_cycles", tran["latency_cycles"]),
        ("power_mw", tran["power_w"] * 1e3),
        ("dac_power_uw", tran["dac_power_w"] * 1e6),
        ("dac_power_share_pct", 100 * tran["dac_power_w"] / tran["power_w"]),
        ("dac_code", state.dac),
        ("dac_boost_off_ns", tran["boost_off_ns"]),
        ("dac_placement_top", state.rule.top),
        ("element_ps_per_v_vtrkp", element["p_slope"]),
        ("element_ps_per_v_vtrkn", element["n_slope"]),
        ("element_start_vtrkp_v", start.vtrkp),
        ("element_start_vtrkn_v", start.vtrkn),
        ("element_current_p_na", -element["row"]["into_p"] * 1e9),
        ("element_current_n_na", -element["row"]["into_n"] * 1e9),
        ("drift_window_ns", tran["window_ns"]),
        ("vtrkp_drift_mv", tran["vtrkp_drift_v"] * 1e3),
        ("vtrkn_drift_mv", tran["vtrkn_drift_v"] * 1e3),
        ("tap8_drift_ps", tran["tap8_drift_ps"]),
        ("tap8_drift_limit_ps", drift_limit),
        ("step_ps", step_ps),
        ("line_delay_per_period", slope),
        ("step_max_step_ps", args.max_step_ps),
        *(step["figures"] if step else []),
        ("characterise_cpu_minutes", characterise_minutes),
        ("tran_cpu_minutes", tran_seconds / 60),
        ("tran_cpu_seconds_per_ref_cycle", per_cycle),
        ("full_run_estimate_minutes", estimate),
    ]
    print("* settle_ figures: settling run, RTL in Icarus with the behavioural line and detector")
    print("* tran_ and step_ figures, latency_cycles and power_mw: transistor run, whole IP with the logic in d_cosim")
    print("* locked: settling run locked, and in the transistor run every output toggles and each of the")
    print(f"*   {LOCK_REF_CYCLES} reference cycles before the step has one decision, with a first correction of the right sign")
    print("* phase_error_ps: settling run's mean error plus the transistor run's output skew")
    print("* dac_code: the DAC code that the wrapper loads with the presets, by the placement above; the element")
    print("*   starts at the DAC's own levels and is held there through the start-up, and")
    print("*   vtrkp_drift_mv, vtrkn_drift_mv and tap8_drift_ps are the largest moves of their per-cycle means from")
    print("*   the first cycle of the window that follows, tap 8's from the line's delay per volt on each node")
    print("* power_mw: the whole IP with its DAC, dac_power_uw the DAC's own supply over the same cycles")
    print("* step_error_pct: largest gap between the transistor and model errors after the input period steps by")
    print(f"*   {PERIOD_STEP_PS:g} ps, in percent of the step, over a window through the later first zero crossing and")
    print(f"*   {PAST_CROSSING_LOGIC_CYCLES} logic cycles more; the model runs the line table, its change with the period")
    print("*   (line_delay_per_period), vddl's lag from the model's time constants at the corner and the detector")
    print("*   offset of this run from the same preset, with the logic's")
    print("*   mirror loaded at the same clock edge with the same a1, a2 and fine code as the wrapper loads")
    print("*   (step_model_preload_fine is the model's own code there); crossing times run from the step edge,")
    print("*   step_removed_pct compares the window's first and last logic cycles, and step_model_sign_agrees is 1")
    print("*   when the model's first code move after the step goes the same way as the transistors'")
    for name, value in figures:
        if value is not None:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    plot(folder / "lock_transient.png", settled, tran)
    made = [(args.plot, "lock_transient.png")]
    if step:
        record = {
            "generator": f"python3 benches/loop.py --corner {corner} --max-step-ps {args.max_step_ps:g} "
                         + ("" if PERIOD_PS == cacsam_sim.NOMINAL_PERIOD_PS else f"--period-ps {PERIOD_PS:g} ")
                         + f"--step-record {args.step_record or folder / 'step_record.json'}",
            "source": f"transistor run of the whole IP (schematic) with the logic in d_cosim, at commit {started_at}",
            "corner": corner, "period_ps": PERIOD_PS, "max_step_ps": args.max_step_ps, "table": table_rows(table_csv),
            "offset_ps": offset_ps, "coarse": coarse, "preset_fine": tran_preset,
            "latency_cycles": tran["latency_cycles"], "slope": slope, "step_ps": step_ps, "step_index": step_index,
            **step["record"],
        }
        (folder / "step_record.json").write_text(json.dumps(record, indent=1) + "\n")
        if args.step_record:
            args.step_record.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / "step_record.json", args.step_record)
        plot_step(folder / "step_response.png", tran, step["model_errors"], step["model_codes"], step["windows"],
                  step_index, step_ps)
        made.append((args.step_plot, "step_response.png"))
    for wanted, name in made:
        if wanted:
            wanted.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / name, wanted)
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")
    if abs(tran["tap8_drift_ps"]) > drift_limit:
        raise BenchError(f"the element moved tap 8 by {tran['tap8_drift_ps']:+.3f} ps over the run's window, more than "
                         f"{drift_limit:g} ps, so the run did not start settled")
    if step is None:
        print(f"* step_error_pct is not measured: the fine range at coarse {coarse} holds {target - delays[0]:.1f} ps "
              f"below the lock and {delays[-1] - target:.1f} ps above, short of a {PERIOD_STEP_PS:g} ps step of the "
              "period, so the run holds lock with no step and model_agreement has no figure at this corner")


if __name__ == "__main__":
    try:
        main()
    except (cacsam_sim.SimError, lm.MeasureError, BenchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
