#!/usr/bin/env python3
"""Random-jitter bench: an estimate of the jitter that the line and the tap 8 buffer add at tap 8."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line  # noqa: E402
import loop  # noqa: E402
import loop_measure as lm  # noqa: E402

ROOT = sim.ROOT
SLOW_CORNER = "ss_0v665_105c"
PERIOD_PS = sim.NOMINAL_PERIOD_PS
# vtrkp and vtrkn of every line and noise run (V), set by bench() from the lock point
ELEMENT_LEVELS = None
BOLTZMANN = 1.380649e-23
BAND_HZ = (1e4, 1e9)
NOISE_GRID = (1e4, 1e10, 3)
WHITE_HZ = 1e9

# Charge kicks
# A kick of 0.04 fC moves a 1.5 fF line node by about 25 mV. The buffer's nodes carry 3 to 15 fF
# and get one and a half times the charge. A shift that grows as the square of the charge is off
# at the nominal kick by as much as the twice-the-charge check reports, so the linearity limit
# is also the error that the sensitivities may carry.
# Every breakpoint of a kick run sits on a lattice of its largest step, and the runs tighten
# reltol to 1e-4. With the default reltol the tap 8 crossing scattered by 50 to 150 fs from one
# cycle to the next once kicks changed the step sequence; at 1e-4 it scatters by 20 to 40 fs,
# for 1.5 times the CPU time.
# The stage kicks move each node by what 0.04 fC did on the 3-fin stage. At 0.04 fC on the
# 12-fin stage the shifts sank into the scatter and read 93% off linear.
KICK_C = {"stage": 0.16e-15, "input": 0.16e-15, "buffer": 0.06e-15}
BUFFER_STEP_PS = 0.5
BUFFER_OFFSET_PS = 300.0
BUFFER_SETTLE_CYCLES = 3
LINEARITY_LIMIT_PCT = 30
SIGN_FLOOR = 5
MAX_STEP_PS = 5.0
KICK_OPTIONS = "reltol=1e-4"
KICK_SHAPE = ((0.0, 0.0), (0.5, 1.0), (1.0, 0.0))
CHARGE_TOLERANCE = 0.02
SETTLE_CYCLES = 10
OPERATING_CYCLES = 7
BASELINE_EVERY = 6
STAGE = 4
# Entry stage 2, stage 0 and stages 1 to 8 all switch on a stage's edge, and the kicked stage
# stands for each of them
LINE_STAGES = 10
# The entry stages put tap 0 about 210 ps behind its source edge at ss, so the settled edge
# reached tap 8 only after the end of an operating run that stopped 1.6 periods past its
# source. Every run now goes on 0.4 periods longer.
LATE_EDGE_PERIODS = 0.4
KICKS = {"stage": 6, "input": 3, "buffer": 6}
# The larger kicks go at every kick time of their node, and the check is made where the node's
# sensitivity peaks. On the steep flank after the peak a 5 ps lattice does not pin the kick to its
# edge: at ss with the element, two nominal kicks of the stage's outn at the same time read 137
# and 171 fs in one run, while at the peak they agreed within 5%.
LINEARITY = ((2.0, "stage", "outn"), (2.0, "buffer", "tap"))
# Kick windows, in 10-90 times before and after each node's edge. A line node's sensitivity
# starts well ahead of its own edge; entry stage 1's edges are long and start with the input's, so
# its window opens later, and never before the input's 15 ps ramp has ended: a kick on the
# ramp's breakpoints read 0.2 ps where the kicks around it read nothing.
EDGE_BEFORE = {"stage": 1.0, "input": 0.5, "buffer": 1.0}
EDGE_AFTER = 0.5
EARLIEST_PS = {"stage": None, "input": 20.0, "buffer": None}

# The kick run holds vddl with an ideal source at the level that the header settles to. Left to
# the header and its decoupling, vddl wandered by 0.1 to 0.2 mV from one cycle to the next once
# the kicks changed the time grid (the integration error of 0.1% of the line's charge a cycle),
# and that moved tap 8 by as much as the kicks did. The held source then steps by VDDL_STEP_V
# each way for VDDL_CYCLES, a step starting after the edge before it has left the tap 8 buffer.
VDDL_STEP_V = 0.010
VDDL_CYCLES = 2

# Nodes that switch on a rising tap 8 edge, with the direction of each: +1 rises, -1 falls
STAGE_NODES = (("mp", -1), ("mn", 1), ("outp", 1), ("outn", -1))
BUFFER_NODES = (("xa", -1), ("xb", 1), ("tap", 1), ("gb", -1), ("out", 1))

# sanity limits of the excess noise factor of one device, against 4kT gm
GAMMA_RANGE = (0.5, 3.0)


class MeasureError(RuntimeError):
    pass


# Noise arithmetic
# Densities are one-sided throughout: a current of density S (A^2/Hz) has the variance S df in
# a band df, and the two-sided density S/2 at each of +f and -f.

def white_variance(tau, h, density):
    """Timing variance (s^2) of one edge from a white current of one-sided density S(tau)
    injected at a node whose impulse sensitivity is h(tau) in s/C: the integral of S/2 h^2."""
    tau, h, density = (np.asarray(x, dtype=float) for x in (tau, h, density))
    if tau.ndim != 1 or tau.size < 2 or h.shape != tau.shape or density.shape != tau.shape:
        raise MeasureError("white_variance needs equal 1-D arrays of two or more points")
    if np.any(np.diff(tau) <= 0) or not np.all(np.isfinite(h)) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("white_variance got unsorted times or a bad density")
    return float(np.trapezoid(density / 2 * h ** 2, tau))


def flicker_gain(tau, h, density):
    """Timing spectrum (s^2/Hz) of one edge at one offset, from a slow current whose one-sided
    density at that offset is S(tau) along the edge: (integral of h sqrt(S))^2, which is
    H0^2 S for a constant S with H0 the integral of h. The sources at one node are taken as
    fully correlated along the edge."""
    tau, h, density = (np.asarray(x, dtype=float) for x in (tau, h, density))
    if tau.ndim != 1 or tau.size < 2 or h.shape != tau.shape or density.shape != tau.shape:
        raise MeasureError("flicker_gain needs equal 1-D arrays of two or more points")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("flicker_gain got a bad density")
    return float(np.trapezoid(h * np.sqrt(density), tau) ** 2)


def band_variance(freq, spectrum, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Integral of a one-sided spectrum from low to high, trapezoids in log frequency."""
    freq, spectrum = np.asarray(freq, dtype=float), np.asarray(spectrum, dtype=float)
    if freq.ndim != 1 or freq.shape != spectrum.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("band_variance needs ascending frequencies and a spectrum of the same length")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum spans {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    grid = np.exp(np.linspace(np.log(low), np.log(high), 2001))
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(spectrum, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def white_spectrum(variance, freq, ref_hz):
    """One-sided spectrum of an edge-to-edge independent timing error sampled at ref_hz."""
    return np.full(np.shape(freq), 2 * variance / ref_hz)


def phase_noise_dbc(spectrum, carrier_hz):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided timing spectrum (s^2/Hz)."""
    phase = (2 * np.pi * carrier_hz) ** 2 * np.asarray(spectrum, dtype=float)
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def thermal_gamma(density, gm, temp_c):
    """Excess noise factor of a saturated device: S over 4kT gm."""
    if gm <= 0 or density <= 0:
        raise MeasureError("gamma needs a positive gm and density")
    return density / (4 * BOLTZMANN * (temp_c + 273.15) * gm)


# Kick measurement

def edge_times(source_edges, tap0, tap8, period):
    """Tap 8 crossing of each input edge: tap 0 follows its source edge within half a period,
    and tap 8 the tap 0 crossing by about one period at the lock codes. An input edge with no
    such pair gets nan."""
    out = np.full(len(source_edges), np.nan)
    for index, edge in enumerate(source_edges):
        first = tap0[(tap0 > edge) & (tap0 < edge + period / 2)]
        if len(first) == 0:
            continue
        near = tap8[np.abs(tap8 - first[0] - period) < period / 4]
        if len(near) == 1:
            out[index] = near[0]
    return out


def kick_shifts(delays, kicked):
    """Shift of each kicked edge's delay from the unkicked edges beside it.

    delays holds one delay a cycle and kicked a flag a cycle. The baseline is the straight line
    through the nearest unkicked cycle on each side, so a slow drift of the line cancels."""
    delays = np.asarray(delays, dtype=float)
    kicked = np.asarray(kicked, dtype=bool)
    if delays.shape != kicked.shape or delays.ndim != 1:
        raise MeasureError("kick_shifts needs a delay and a flag for every cycle")
    plain = np.nonzero(~kicked)[0]
    if len(plain) < 2 or np.any(~np.isfinite(delays[plain])):
        raise MeasureError("kick_shifts needs two or more unkicked cycles with an edge")
    shifts = {}
    for index in np.nonzero(kicked)[0]:
        if not np.isfinite(delays[index]):
            raise MeasureError(f"cycle {index} lost its tap 8 edge")
        before, after = plain[plain < index], plain[plain > index]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError(f"kicked cycle {index} has no unkicked cycle on each side")
        a, b = before[-1], after[0]
        base = delays[a] + (delays[b] - delays[a]) * (index - a) / (b - a)
        shifts[int(index)] = float(delays[index] - base)
    return shifts


def baseline_scatter(delays, kicked):
    """RMS difference between each inner unkicked delay and the straight line through the
    unkicked cycles on each side of it, the floor under a kick's shift."""
    delays = np.asarray(delays, dtype=float)
    plain = np.nonzero(~np.asarray(kicked, dtype=bool))[0]
    if len(plain) < 3 or np.any(~np.isfinite(delays[plain])):
        raise MeasureError("the scatter needs three or more unkicked cycles with an edge")
    a, b, c = plain[:-2], plain[1:-1], plain[2:]
    predicted = delays[a] + (delays[c] - delays[a]) * (b - a) / (c - a)
    return float(np.sqrt(np.mean((delays[b] - predicted) ** 2)))


def edge_window(t, v, low, high, direction, start, stop):
    """Times at which a node passes 10% and 90% of its swing on its first edge of the given
    direction in [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 4:
        raise MeasureError("too few points in the edge window")
    t, v = t[inside], v[inside]
    swing = high - low
    edge = "rise" if direction > 0 else "fall"
    first, last = (0.1, 0.9) if direction > 0 else (0.9, 0.1)
    middle = lm.crossings(t, v, low + 0.5 * swing, edge)
    if len(middle) == 0:
        raise MeasureError("the node does not switch in its window")
    t_first = lm.crossings(t, v, low + first * swing, edge)
    t_last = lm.crossings(t, v, low + last * swing, edge)
    t_first, t_last = t_first[t_first <= middle[0]], t_last[t_last >= middle[0]]
    if len(t_first) == 0 or len(t_last) == 0:
        raise MeasureError("the node's edge is cut by its window")
    return float(t_first[-1]), float(t_last[0])


def kick_times(t10, t90, count, lattice, before=1.0, after=EDGE_AFTER, earliest=None):
    """Start times of count kicks across an edge, on the lattice, from before times its 10-90
    time ahead of it (or from earliest) to after times behind it. Kicks that the lattice merges
    are dropped."""
    width = t90 - t10
    if width <= 0 or count < 2 or lattice <= 0:
        raise MeasureError("a kick sweep needs a rising time order, two or more kicks and a lattice")
    first = t10 - before * width if earliest is None else max(t10 - before * width, earliest + lattice / 2)
    wanted = np.linspace(first, t90 + after * width, count) - lattice / 2
    return np.unique(np.round(wanted / lattice)) * lattice


# Noise files

def read_noise(path):
    """Frequency and one-sided current density (A^2/Hz) of a wrdata file of onoise_spectrum,
    written with a 1 V/A sense, so the file holds A/sqrt(Hz)."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasureError(f"{path} does not hold two columns of a noise spectrum")
    freq, density = data[:, 0], data[:, 1] ** 2
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError(f"{path} holds unsorted frequencies or a bad density")
    return freq, density


def split_density(freq, density, white_hz=WHITE_HZ):
    """White level (the density at white_hz) and the flicker part below it."""
    if not freq[0] <= white_hz <= freq[-1]:
        raise MeasureError(f"the noise run does not reach {white_hz:g} Hz")
    white = float(np.exp(np.interp(np.log(white_hz), np.log(freq), np.log(density))))
    return white, np.maximum(density - white, 0.0)


# Decks

def node_names(block, stage=STAGE):
    """Full names in the line deck of a block's switching nodes and the nodes that set its bias."""
    if block == "buffer":
        names = {"xa": "xob8.xa", "xb": "xob8.xb", "tap": "tap8", "gb": "xob8.gb", "out": "out8",
                 "gs": "xob8.gs", "inp": "t8p", "inn": "t8n"}
    elif block == "input":
        names = {"mp": "xl.xe1.mp", "mn": "xl.xe1.mn", "outp": "xl.e1p", "outn": "xl.e1n", "inp": "inp", "inn": "inn"}
    else:
        names = {"mp": f"xl.xs{stage}.mp", "mn": f"xl.xs{stage}.mn", "outp": f"t{stage}p", "outn": f"t{stage}n",
                 "inp": f"t{stage - 1}p", "inn": f"t{stage - 1}n"}
    return names


BLOCKS = {"stage": STAGE_NODES, "input": STAGE_NODES, "buffer": BUFFER_NODES}
STEP_PS = {"stage": MAX_STEP_PS, "input": MAX_STEP_PS, "buffer": BUFFER_STEP_PS}


def source_edges(stop):
    return np.array([time for time, _ in line.clock_edges(stop, PERIOD_PS)])


def kick_source(index, node, kicks, lattice):
    """A current source that pushes each (start_s, charge_c) of kicks into node as a triangle
    one lattice step wide, so its last corner falls on the lattice again."""
    points = ["0 0"]
    for start, charge in sorted(kicks):
        peak = 2 * charge / lattice
        for offset, scale in KICK_SHAPE:
            points.append(f"{start + offset * lattice:.9e} {peak * scale:.6e}")
    return f"Ikick{index} 0 {node} pwl({' '.join(points)})"


def held_source(level, steps, stop):
    """vddl held at level, moved by each (time_s, delta_v) of steps with a 50 ps ramp."""
    points, now = [f"0 {level:.6f}"], 0.0
    for time, delta in steps:
        points += [f"{time:.9e} {level + now:.6f}", f"{time + 50e-12:.9e} {level + delta:.6f}"]
        now = delta
    points.append(f"{stop:.9e} {level + now:.6f}")
    return f"Vhold xl.vddl 0 pwl({' '.join(points)})"


def line_stimuli(coarse, fine, stop, kicks=(), hold=None):
    """Codes and stop time of the line deck, with kicks and, where hold gives (level, steps),
    vddl held by an ideal source."""
    lines = [f".param coarse={coarse} fine={fine} period={PERIOD_PS:g}p stop={stop:.5e}", element_params()]
    if kicks:
        lines.append(f".param kick_sources={len(kicks)}")
        lines.append(f".options {KICK_OPTIONS}")
        lines += [kick_source(index, node, times, MAX_STEP_PS * 1e-12) for index, (node, times) in enumerate(kicks)]
    if hold:
        lines += [".param vddl_held=1", held_source(*hold, stop)]
    return "\n".join(lines)


def all_columns():
    nodes = ["t0p", "t0n", "t8p", "t8n", "out8", "xl.vddl"]
    for block in BLOCKS:
        nodes += [node for node in node_names(block).values() if node not in nodes]
    return nodes


def read_run(path, columns):
    data = lm.read_wrdata(path, "time", *[f"v({node})" for node in columns], "i(vline)")
    return data["time"], {node: data[f"v({node})"] for node in columns}, data["i(vline)"]


def tap_edges(t, waves, stop, vdd):
    sources = source_edges(stop)
    tap0 = line.rising_crossings(t, waves["t0p"] - waves["t0n"])
    tap8 = line.rising_crossings(t, waves["t8p"] - waves["t8n"])
    fb = edge_times(sources, tap0, tap8, PERIOD_PS * 1e-12)
    out8 = lm.crossings(t, waves["out8"], vdd / 2, "rise")
    outs = np.full(len(fb), np.nan)
    for index, edge in enumerate(fb):
        after = out8[(out8 > edge) & (out8 < edge + PERIOD_PS * 1e-12 / 2)]
        if np.isfinite(edge) and len(after):
            outs[index] = after[0]
    return sources, fb, outs


def operating_run(setup, coarse, fine, vdd):
    """A short run at the lock codes: edge timing of every kicked node, the bias along each
    edge, the line's mean current and its delay."""
    columns = all_columns()
    n = OPERATING_CYCLES - 1
    stop = (n + 1.6) * PERIOD_PS * 1e-12 + LATE_EDGE_PERIODS * PERIOD_PS * 1e-12
    sim.run_plain(setup, "jitter_line", line_stimuli(coarse, fine, stop), "jitter_op")
    t, waves, current = read_run(setup.folder / "jitter_op.txt", columns)
    sources, fb, outs = tap_edges(t, waves, stop, vdd)
    if not (np.isfinite(fb[n]) and np.isfinite(outs[n])):
        raise MeasureError("the settled edge does not reach tap 8 and its output")
    src, period = sources[n], PERIOD_PS * 1e-12
    inside = (t >= src) & (t <= src + period)
    vddl = float(np.mean(waves["xl.vddl"][inside]))
    line_current = -float(np.trapezoid(current[inside], t[inside]) / period)

    # 10 to 90% times of each node on this edge, relative to its source edge
    def first_after(k, time):
        crossings = line.rising_crossings(t, waves[f"t{k}p"] - waves[f"t{k}n"])
        return crossings[crossings > time][0]

    # The mid node of the complementary rail reaches 90% about 65 ps after its tap crossing at ss,
    # so a stage's window runs a quarter period past it, still well before the falling input edge.
    t0 = first_after(0, src)
    windows = {"input": (src, t0 + period / 4),
               "stage": (first_after(STAGE - 1, t0 - period / 16) - period / 8,
                         first_after(STAGE, t0) + period / 4),
               "buffer": (fb[n] - period / 16, outs[n] + period / 8)}
    edges = {}
    for block, nodes in BLOCKS.items():
        names = node_names(block)
        for node, direction in nodes:
            high = vdd if block == "buffer" else vddl
            t10, t90 = edge_window(t, waves[names[node]], 0.0, high, direction, *windows[block])
            edges[(block, node)] = (t10 - src, t90 - src)
    return {"t": t, "waves": waves, "src": src, "vddl": vddl, "line_current": line_current,
            "delay_ps": (fb[n] - t0) * 1e12, "edges": edges}


def kick_plan(edges, first_cycle, blocks=("stage", "input"), step_ps=MAX_STEP_PS):
    """Cycle by cycle: None for a plain cycle, or (block, node, kick start from the source edge,
    charge). A plain cycle opens the plan, follows every BASELINE_EVERY - 1 kicks and closes it."""
    lattice = step_ps * 1e-12

    def starts_of(block, node):
        earliest = None if EARLIEST_PS[block] is None else EARLIEST_PS[block] * 1e-12
        return kick_times(*edges[(block, node)], KICKS[block], lattice, EDGE_BEFORE[block], earliest=earliest)

    kicks = []
    for block in blocks:
        for node, _ in BLOCKS[block]:
            kicks += [(block, node, float(start), KICK_C[block]) for start in starts_of(block, node)]
    for scale, block, node in [row for row in LINEARITY if row[1] in blocks]:
        kicks += [(block, node, float(start), scale * KICK_C[block]) for start in starts_of(block, node)]
    plan = [None] * first_cycle
    for number, kick in enumerate(kicks):
        if number % (BASELINE_EVERY - 1) == 0:
            plan.append(None)
        plan.append(kick)
    plan.append(None)
    return plan


def injected_charges(t, current, kicks, lattice):
    """Charge that the simulator injected with each (start_s, charge_c) kick, from the source's
    own current, so a pulse that the time steps stepped over shows up as missing."""
    found = []
    for start, _ in kicks:
        inside = (t >= start - lattice) & (t <= start + 2 * lattice)
        found.append(float(np.trapezoid(current[inside], t[inside])) if inside.sum() >= 3 else 0.0)
    return np.array(found)


def kick_run(setup, coarse, fine, edges, vdd, vddl):
    """One transient with vddl held at vddl and every kick in its own reference cycle, then a
    vddl step each way. Returns the shift of each kick (s), the baseline scatter (s) at tap 8,
    the delay sensitivity to vddl (s/V) and the run's CPU seconds."""
    plan = kick_plan(edges, SETTLE_CYCLES)
    period = PERIOD_PS * 1e-12
    lattice = MAX_STEP_PS * 1e-12
    sources = PERIOD_PS * 1e-12 / 5 + period * np.arange(len(plan) + 2 * VDDL_CYCLES)
    stop = sources[-1] + 1.5 * period + LATE_EDGE_PERIODS * PERIOD_PS * 1e-12

    by_node = {}
    for cycle, kick in enumerate(plan):
        if kick is not None:
            block, node, time, charge = kick
            by_node.setdefault(node_names(block)[node], []).append((sources[cycle] + time, charge))
    low, high = len(plan), len(plan) + VDDL_CYCLES
    # The steps wait until the edge before them has left tap 8, which the entry stages delay to
    # about 210 ps after the next source edge at ss.
    steps = [(sources[low] + 0.6 * period, -VDDL_STEP_V), (sources[high] + 0.6 * period, VDDL_STEP_V)]
    columns = ["t0p", "t0n", "t8p", "t8n", "out8", "xl.vddl"]
    stimuli = line_stimuli(coarse, fine, stop, list(by_node.items()), (vddl, steps))
    text = sim.run_plain(setup, "jitter_line", stimuli, "jitter_kicks")
    currents = [f"@ikick{index}[current]" for index in range(len(by_node))]
    data = lm.read_wrdata(setup.folder / "jitter_kicks.txt", "time", *[f"v({node})" for node in columns], *currents)
    t, waves = data["time"], {node: data[f"v({node})"] for node in columns}
    for name, kicks in zip(currents, by_node.values()):
        wanted = np.array([charge for _, charge in kicks])
        injected = injected_charges(t, data[name], kicks, lattice)
        if np.any(np.abs(injected - wanted) > CHARGE_TOLERANCE * np.abs(wanted)):
            raise MeasureError(f"a kick of {name} injected {injected.min() * 1e15:.4f} to {injected.max() * 1e15:.4f} fC")

    found, fb, outs = tap_edges(t, waves, stop, vdd)
    if len(found) < len(sources) or np.max(np.abs(found[:len(sources)] - sources)) > 1e-15:
        raise MeasureError("the input edges of the kick run are not where the plan put them")
    fb, outs = fb[:len(sources)], outs[:len(sources)]

    # shifts at tap 8 against the plain cycles on each side
    first, count = SETTLE_CYCLES, len(plan)
    kicked = np.array([kick is not None for kick in plan])[first:]
    delays = (fb - sources)[first:count]
    line_shift = kick_shifts(delays, kicked)
    shifts = [(*plan[first + cycle], line_shift[cycle]) for cycle in np.nonzero(kicked)[0]]
    scatter = baseline_scatter(delays, kicked)

    # tap 8 against the held vddl, one edge after each step
    (d_low, d_high) = (fb[low + VDDL_CYCLES - 1] - sources[low + VDDL_CYCLES - 1], fb[-1] - sources[-1])
    if not np.isfinite(d_low + d_high):
        raise MeasureError("an edge of the vddl steps did not reach tap 8")
    return shifts, scatter, (d_high - d_low) / (2 * VDDL_STEP_V), sim.cpu_seconds(text)


def buffer_run(setup, operating, vdd):
    """The tap 8 buffer alone into its loads, with kicks. Its rails replay one period of the
    operating run's tap 8 rails in every cycle, on a 0.5 ps lattice: the out8 edge is fast, and
    kicks in the whole line's run at 5 ps steps moved it by up to 0.6 ps through the time grid
    alone. Returns the shifts at out8 (s), their baseline scatter (s) and the CPU seconds."""
    period = PERIOD_PS * 1e-12
    offset = BUFFER_OFFSET_PS * 1e-12
    lattice = BUFFER_STEP_PS * 1e-12
    t, waves = operating["t"], operating["waves"]
    start = operating["src"] - period + offset
    inside = (t >= start) & (t < start + period)
    if inside.sum() < 20:
        raise MeasureError("the operating run holds too few points of the tap 8 rails")
    edges = {key: (a - offset, b - offset) for key, (a, b) in operating["edges"].items() if key[0] == "buffer"}
    plan = kick_plan(edges, BUFFER_SETTLE_CYCLES, ("buffer",), BUFFER_STEP_PS)
    cycles = len(plan) + 1
    stop = cycles * period

    def replay(node):
        points = [(k * period + tau - start, value) for k in range(cycles)
                  for tau, value in zip(t[inside], waves[node][inside])]
        return " ".join(f"{time:.9e} {value:.6f}" for time, value in points)

    by_node = {}
    for cycle, kick in enumerate(plan):
        if kick is not None:
            _, node, time, charge = kick
            by_node.setdefault(node, []).append((cycle * period + time, charge))
    names = {"xa": "xb8.xa", "xb": "xb8.xb", "tap": "tap8", "gb": "xb8.gb", "out": "out8"}
    sources = [kick_source(index, names[node], kicks, lattice) for index, (node, kicks) in enumerate(by_node.items())]
    currents = [f"@ikick{index}[current]" for index in range(len(by_node))]
    stimuli = [f".param replay=1 stop={stop:.6e} kick_sources={len(sources)}",
               f"Vinp t8p 0 pwl({replay('t8p')})", f"Vinn t8n 0 pwl({replay('t8n')})"] + sources
    text = sim.run_plain(setup, "jitter_buffer", "\n".join(stimuli))
    data = lm.read_wrdata(setup.folder / "jitter_buffer.txt", "time", "v(out8)", *currents)
    for name, (node, kicks) in zip(currents, by_node.items()):
        wanted = np.array([charge for _, charge in kicks])
        injected = injected_charges(data["time"], data[name], kicks, lattice)
        if np.any(np.abs(injected - wanted) > CHARGE_TOLERANCE * np.abs(wanted)):
            raise MeasureError(f"a kick of the buffer's {node} injected {injected.min() * 1e15:.4f} fC")
    rises = lm.crossings(data["time"], data["v(out8)"], vdd / 2, "rise")
    delays = np.full(len(plan), np.nan)
    for cycle in range(len(plan)):
        found = rises[(rises >= cycle * period) & (rises < (cycle + 1) * period)]
        if len(found) == 1:
            delays[cycle] = found[0] - cycle * period
    kicked = np.array([kick is not None for kick in plan])[BUFFER_SETTLE_CYCLES:]
    delays = delays[BUFFER_SETTLE_CYCLES:]
    shift = kick_shifts(delays, kicked)
    shifts = []
    for cycle in np.nonzero(kicked)[0]:
        block, node, time, charge = plan[BUFFER_SETTLE_CYCLES + cycle]
        shifts.append((block, node, time + offset, charge, shift[cycle]))
    return shifts, baseline_scatter(delays, kicked), sim.cpu_seconds(text)


def linearity_errors(curves, extra):
    """Linearity error of every larger kick against the nominal kick at the same time, as
    {(block, node): [(time, error)]}."""
    found = {}
    for block, node, time, charge, shift in extra:
        if (block, node) not in curves:
            raise MeasureError(f"no nominal kicks on {block} {node}")
        taus, h = curves[(block, node)]
        match = np.isclose(taus, time, rtol=0, atol=1e-16)
        if not np.any(match):
            raise MeasureError(f"no nominal kick at the linearity kick of {block} {node}")
        reference = float(h[match][0])
        found.setdefault((block, node), []).append((time, abs(shift / charge - reference) / abs(reference)))
    return found


def sensitivities(shifts, floors, flank=None):
    """h(tau) of every kicked node from the nominal kicks, the worst linearity error (%) of the
    larger kicks at their node's sensitivity peak, and the sign check: positive charge delays a
    falling node's edge and speeds a rising one's. floors holds the baseline scatter at tap 8
    ("line") and at out8 ("buffer"); nodes whose largest shift stays within SIGN_FLOOR times
    theirs are too quiet for a sign and are counted apart. flank, if given, gets the worst
    linearity error over every kick time (%)."""
    nominal, extra = {}, []
    for block, node, start, charge, shift in shifts:
        time = start + STEP_PS[block] * 1e-12 / 2
        if charge == KICK_C[block]:
            nominal.setdefault((block, node), []).append((time, shift / charge))
        else:
            extra.append((block, node, time, charge, shift))
    curves = {key: np.array(sorted(rows)).T for key, rows in nominal.items()}
    worst = 0.0
    for key, errors in linearity_errors(curves, extra).items():
        taus, h = curves[key]
        peak = taus[np.argmax(np.abs(h))]
        at_peak = [error for time, error in errors if np.isclose(time, peak, rtol=0, atol=1e-16)]
        if not at_peak:
            raise MeasureError(f"no linearity kick at the sensitivity peak of {key[0]} {key[1]}")
        worst = max(worst, at_peak[0])
        if flank is not None:
            flank.append(100 * max(error for _, error in errors))
    wrong, quiet = [], []
    for (block, node), (taus, h) in curves.items():
        peak = h[np.argmax(np.abs(h))]
        floor = floors["buffer" if block == "buffer" else "line"]
        if abs(peak) * KICK_C[block] <= SIGN_FLOOR * floor:
            quiet.append(f"{block} {node}")
        elif np.sign(peak) != -dict(BLOCKS[block])[node]:
            wrong.append(f"{block} {node}")
    return curves, worst * 100, wrong, quiet


# Device noise

STAGE_HELD = ("inp", "inn", "mp", "mn", "outp", "outn")
BUFFER_HELD = ("inp", "inn", "xa", "xb", "tap", "gb", "gs", "out")


def noise_run(setup, coarse, fine, operating, kicks):
    """.noise at the bias of every kick time (node voltages of the operating run, held), the
    header's vddl density and the gamma check. Returns the densities by kick, the vddl density
    and gamma."""
    op = operating
    start, stop, per_decade = NOISE_GRID
    sweep = f"dec {per_decade} {start:g} {stop:g}"
    control, files = [], []
    for index, (block, node, time) in enumerate(kicks):
        names = node_names(block)
        at = op["src"] + time
        prefix, held = ("b", BUFFER_HELD) if block == "buffer" else ("s", STAGE_HELD)
        for name in held:
            control.append(f"alter v{prefix}_{name} = {np.interp(at, op['t'], op['waves'][names[name]]):.6f}")
        if block != "buffer":
            control.append(f"alter vs_vddl = {np.interp(at, op['t'], op['waves']['xl.vddl']):.6f}")
        control += [f"noise v(n{prefix}_{node}) v{prefix}_inp {sweep}", f"setplot noise{2 * index + 1}",
                    f"wrdata jitter_noise_{index}.txt onoise_spectrum"]
        files.append(setup.folder / f"jitter_noise_{index}.txt")
    for path in files + [setup.folder / name for name in ("jitter_vddl.txt", "jitter_gamma.txt", "jitter_gamma2.txt", "jitter_gm.txt")]:
        path.unlink(missing_ok=True)
    stimuli = [f".param coarse={coarse} fine={fine} vddl={op['vddl']:.6f} line_current={op['line_current']:.6e}",
               element_params(), f".param kick_noises={len(kicks)}", ".control", *control, ".endc"]
    text = sim.run_plain(setup, "jitter_noise", "\n".join(stimuli))
    densities = [read_noise(path) for path in files]
    vddl_freq, vddl_density = read_noise(setup.folder / "jitter_vddl.txt")
    try:
        gm_rows = np.loadtxt(setup.folder / "jitter_gm.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read the gm sweep: {error}") from None
    if gm_rows.shape != (3, 4):
        raise MeasureError("the gm sweep does not hold three points of two devices")
    temp = float(sim.corner_params(setup.corner)[2])
    gammas = []
    for name, column in (("jitter_gamma.txt", 1), ("jitter_gamma2.txt", 3)):
        white, _ = split_density(*read_noise(setup.folder / name))
        gm = abs(gm_rows[2, column] - gm_rows[0, column]) / 0.010
        gammas.append((thermal_gamma(white, gm, temp), gm))
    return densities, (vddl_freq, vddl_density), gammas, sim.cpu_seconds(text)


# Estimate

SOURCES = (("stages", "entry stage 2 and stages 0 to 8"), ("input", "entry stage 1"), ("vddl", "vddl"),
           ("buffer", "output buffer"), ("dac", "tracking DAC"))


def element_params():
    """The element's levels for a deck, or nothing before bench() has set them, which leaves the
    decks' own default, the DAC's lowest code."""
    if ELEMENT_LEVELS is None:
        return "* the element at the decks' default levels"
    return f".param vtrkp_level={ELEMENT_LEVELS[0]:.6f} vtrkn_level={ELEMENT_LEVELS[1]:.6f}"


def lock_state(setup):
    """The loop bench's lock point at this corner: the DAC where the logic's placement and
    tracking leave it, the band and its lock fine code, and the line's delay per volt on vtrkp
    and vtrkn there."""
    loop.PERIOD_PS = PERIOD_PS
    state = loop.find_lock(setup)
    element = loop.lock_sweep(setup, state.coarse, state.fine_lock, state.levels, name="jitter_lock")
    return state, element


def dac_capacitance(setup, code, name="jitter_dac_c"):
    """Capacitance on vtrkp and vtrkn of the DAC alone at code with its fast path open (F), from
    the impedance a 1 A AC probe into each node sees at 10 GHz, far above its corner."""
    lines = ["* Cacsam tracking DAC at one code: the capacitance on its outputs", ".include header.spice",
             ".include cells.spice", "Vdd vdd 0 {vdd}", "Vfast fast 0 0"]
    lines += [f"Vb{bit} b{bit} 0 {{{code >> bit & 1}*vdd}}" for bit in range(10)]
    lines += ["Xdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 fast vtrkp vtrkn vdd 0 cacsam_track_dac",
              "Iprobep 0 vtrkp dc 0 ac 1", "Iproben 0 vtrkn dc 0 ac 1", ".control", "ac lin 1 1e10 1e10",
              "let p = abs(v(vtrkp))", "let n = abs(v(vtrkn))", "echo dac_zp = $&p", "echo dac_zn = $&n",
              f"echo {sim.END_MARK}", ".endc", ".end"]
    impedance_p, impedance_n = sim.values(sim.run(setup, name, "\n".join(lines) + "\n"), "dac_zp", "dac_zn")
    if impedance_p <= 0 or impedance_n <= 0:
        raise MeasureError("the DAC's outputs read no impedance")
    return 1 / (2 * np.pi * 1e10 * impedance_p), 1 / (2 * np.pi * 1e10 * impedance_n)


def dac_noise_spectrum(freq, slopes, resistances, capacitances, temp_c):
    """Timing spectrum at tap 8 (s^2/Hz) of the DAC's thermal noise: each node's 4kTR behind its
    RC, which integrates to kT/C, through the line's delay per volt on that node (ps/V). The two
    nodes' ladders are apart, so their parts add."""
    freq = np.asarray(freq, dtype=float)
    kt = BOLTZMANN * (temp_c + 273.15)
    total = np.zeros_like(freq)
    for slope, resistance, capacitance in zip(slopes, resistances, capacitances):
        if resistance <= 0 or capacitance <= 0:
            raise MeasureError("the DAC's noise needs a positive resistance and capacitance")
        corner = 1 / (2 * np.pi * resistance * capacitance)
        total += (slope * 1e-12) ** 2 * 4 * kt * resistance / (1 + (freq / corner) ** 2)
    return total


def combine(curves, densities, vddl_noise, vddl_gain, ref_hz=None, dac_noise=None):
    """Timing spectra at tap 8 by source (s^2/Hz on the noise run's grid up to the band's top),
    and the white variance of each block a reference edge.

    curves maps (block, node) to (tau, h); densities holds the (frequency, density) of each
    nominal kick in the order of curves. The line holds LINE_STAGES copies of the kicked stage
    with their own devices, so their variances add. The DLL passes each edge through the line
    once, so nothing accumulates from one period to the next. dac_noise(freq) gives the DAC's part
    (dac_noise_spectrum); without it that part is zero."""
    ref_hz = 1e12 / PERIOD_PS if ref_hz is None else ref_hz
    freq = densities[0][0]
    keep = freq <= BAND_HZ[1] * (1 + 1e-9)
    freq = freq[keep]
    white = {"stage": 0.0, "input": 0.0, "buffer": 0.0}
    flicker = {block: np.zeros(len(freq)) for block in white}
    index = 0
    for (block, node), (tau, h) in curves.items():
        rows = densities[index:index + len(tau)]
        index += len(tau)
        if any(not np.array_equal(f, densities[0][0]) for f, _ in rows):
            raise MeasureError("the noise runs differ in frequency")
        split = [split_density(f, d) for f, d in rows]
        white[block] += white_variance(tau, h, [level for level, _ in split])
        slow = np.array([part[keep] for _, part in split])
        flicker[block] += np.array([flicker_gain(tau, h, slow[:, k]) for k in range(len(freq))])
    if index != len(densities):
        raise MeasureError("the noise runs do not match the kicks")
    v_freq, v_density = vddl_noise
    spectra = {
        "stages": LINE_STAGES * (white_spectrum(white["stage"], freq, ref_hz) + flicker["stage"]),
        "input": white_spectrum(white["input"], freq, ref_hz) + flicker["input"],
        "buffer": white_spectrum(white["buffer"], freq, ref_hz) + flicker["buffer"],
        "vddl": vddl_gain ** 2 * np.exp(np.interp(np.log(freq), np.log(v_freq), np.log(v_density))),
        "dac": dac_noise(freq) if dac_noise else np.zeros(len(freq)),
    }
    return freq, spectra, white


def rms_ps(freq, spectrum):
    return float(np.sqrt(band_variance(freq, spectrum))) * 1e12


# an attosecond rms, far below any source, and far above the floor of band_variance's logarithms
SILENT_VARIANCE = 1e-36


def shares_pct(freq, spectra):
    """Each source's part of the total variance in the band (%). The sources are independent,
    so their variances add."""
    variances = {key: band_variance(freq, spectrum) for key, spectrum in spectra.items()}
    total = sum(variances.values())
    if not total > SILENT_VARIANCE:
        raise MeasureError("the sources give no variance in the band")
    return {key: 100 * value / total for key, value in variances.items()}


def plot(path, freq, spectra, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    carrier = 1e12 / PERIOD_PS
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for key, label in SOURCES:
        axes.semilogx(freq, phase_noise_dbc(spectra[key], carrier), label=f"{label} ({rms_ps(freq, spectra[key]):.3f} ps)")
    total = sum(spectra.values())
    axes.semilogx(freq, phase_noise_dbc(total, carrier), "k", lw=2, label=f"total ({rms_ps(freq, total):.3f} ps)")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise at tap 8 (dBc/Hz)")
    axes.set_title(f"Added phase noise at {carrier / 1e9:.1f} GHz, {corner}, estimate (schematic)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Description": f"generated by make jitter: benches/jitter.py --corner {corner} "
                                                           "--plot, an estimate from charge kicks and .noise (schematic)"})
    plt.close(figure)


def bench(setup, codes=None, plot_path=None):
    global ELEMENT_LEVELS
    vdd = float(sim.corner_params(setup.corner)[1])
    temp = float(sim.corner_params(setup.corner)[2])
    state, element = lock_state(setup)
    ELEMENT_LEVELS = state.levels
    coarse, fine = codes if codes else (state.coarse, state.fine_lock)
    capacitances = dac_capacitance(setup, state.dac)
    resistances = (state.output["r_p"], state.output["r_n"])
    slopes = (element["p_slope"], element["n_slope"])

    def dac_noise(freq):
        return dac_noise_spectrum(freq, slopes, resistances, capacitances, temp)
    operating = operating_run(setup, coarse, fine, vdd)
    shifts, line_floor, vddl_gain, kick_seconds = kick_run(setup, coarse, fine, operating["edges"], vdd, operating["vddl"])
    buffer_shifts, buffer_floor, buffer_seconds = buffer_run(setup, operating, vdd)
    shifts += buffer_shifts
    scatter = {"line": line_floor, "buffer": buffer_floor}
    flank = []
    curves, linearity, wrong, quiet = sensitivities(shifts, scatter, flank)
    kicks = [(block, node, float(time)) for (block, node), (tau, _) in curves.items() for time in tau]
    densities, vddl_noise, gammas, noise_seconds = noise_run(setup, coarse, fine, operating, kicks)
    (gamma, gm), (gamma_long, _) = gammas

    if wrong:
        raise MeasureError(f"kicks moved tap 8 the wrong way at {', '.join(wrong)}")
    if linearity > LINEARITY_LIMIT_PCT:
        raise MeasureError(f"the kick shifts are {linearity:.1f}% off linear")
    if not GAMMA_RANGE[0] <= gamma <= GAMMA_RANGE[1]:
        raise MeasureError(f"the stage device's thermal density is {gamma:.2f} times 4kT gm")

    freq, spectra, white = combine(curves, densities, vddl_noise, vddl_gain, dac_noise=dac_noise)
    if plot_path:
        plot(plot_path, freq, spectra, setup.corner)
    peaks = [np.max(np.abs(h)) for _, h in curves.values()]
    loud = [h for (block, node), (_, h) in curves.items() if f"{block} {node}" not in quiet]
    ends = [max(abs(h[0]), abs(h[-1])) / np.max(np.abs(h)) for h in loud] or [float("nan")]
    result = {
        "lock_coarse": coarse, "lock_fine": fine, "dac_code": state.dac, "vtrkp_v": state.levels[0],
        "vtrkn_v": state.levels[1], "element_ps_per_v_vtrkp": slopes[0], "element_ps_per_v_vtrkn": slopes[1],
        "dac_capacitance_pf": capacitances[0] * 1e12, "dac_resistance_kohm": resistances[0] / 1e3,
        "line_delay_ps": operating["delay_ps"],
        "vddl_v": operating["vddl"], "line_current_ua": operating["line_current"] * 1e6,
        "kick_count": len(shifts), "kick_floor_tap8_fs": scatter["line"] * 1e15,
        "kick_floor_out8_fs": scatter["buffer"] * 1e15,
        "kick_peak_shift_fs": max(peak * KICK_C[block] for (block, _), peak in zip(curves, peaks)) * 1e15,
        "kick_edge_end_ratio": max(ends),
        "kick_linearity_pct": linearity, "kick_linearity_any_time_pct": max(flank, default=float("nan")), "kick_quiet_nodes": len(quiet),
        "noise_gamma": gamma, "noise_gm_us": gm * 1e6, "noise_gamma_40nm": gamma_long, "vddl_sensitivity_ps_per_mv": vddl_gain * 1e9,
        "rj_stage_white_fs": np.sqrt(white["stage"]) * 1e15,
    }
    shares = shares_pct(freq, spectra)
    for key, _ in SOURCES:
        result[f"rj_{key}_ps"] = rms_ps(freq, spectra[key])
        result[f"rj_{key}_share_pct"] = shares[key]
    result["rj_ps"] = rms_ps(freq, sum(spectra.values()))
    result["kick_cpu_minutes"] = (kick_seconds + buffer_seconds) / 60
    result["noise_cpu_minutes"] = noise_seconds / 60
    return result


NOTES = """\
* random jitter is an estimate: ngspice devices are silent in transient, so the timing
* sensitivity of each switching node comes from charge kicks on transistors, and the device
* densities from .noise at the bias points along each edge (one-sided densities, white part
* taken at 1 GHz). Entry stage 2, stage 0 and stages 1 to 8 are ten copies of stage 4. The
* kick run holds vddl with an ideal source at the level that the header settles to, and the
* header's own noise enters through .noise of the header at the line's mean current. The band
* is 10 kHz to 1 GHz at 2.0 GHz, and the bang-bang loop is taken to remove none of it: in lock
* it dithers by a fine code of about 0.5 ps, larger than the slow wander it would have to follow.
* The tracking element sits at the DAC's levels for the code that the logic's placement and
* tracking leave at this corner, from ideal sources. The DAC's own part is its thermal noise,
* 4kTR behind each output's RC (kT/C on the DAC's own capacitor, without the element's, which
* would lower it), through the line's delay per volt on each node at the lock codes.
* kick_linearity_pct is taken at the sensitivity peak of each node that has larger kicks, and
* kick_linearity_any_time_pct over all its kick times, where the flanks' shifts sit near the floor."""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", SLOW_CORNER))
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--codes", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="lock codes to use in place of the band characterisation")
    parser.add_argument("--plot", type=Path, default=None, help="phase noise by source (PNG)")
    sim.add_period_option(parser)
    args = parser.parse_args()
    global PERIOD_PS
    PERIOD_PS = args.period_ps
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "jitter" / "signoff"))
    else:
        folder = args.out or ROOT / "build" / "jitter" / args.corner
    setup = sim.setup(folder.resolve(), args.corner)

    # Sign-off judges the row at the slow corner only, so its other corners stay short and print
    # the lock point alone. At ff_0v735_m40c the line's kicks read shifts of the wrong sign on
    # the mid node of the stage behind the input, so the estimate is not made there.
    short = bool(os.environ.get("SIGNOFF_HEADER")) and setup.corner != SLOW_CORNER
    if short:
        print(f"* the estimate runs at {SLOW_CORNER} only, where the specification sets random jitter, so nothing "
              f"is simulated at {setup.corner}")
        print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
        return 0
    try:
        result = bench(setup, args.codes, args.plot)
    except (sim.SimError, line.MeasureError, lm.MeasureError, MeasureError, loop.BenchError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1
    print(NOTES)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
