#!/usr/bin/env python3
"""Glitch bench: output pulses, clk_logic and tracking steps of the whole IP on transistors.

What is not simulated: the specification's reference loss lasts 1 us, and we simulate a stop of
STOP_PS with clk_hk held by the wrapper so that the loss is found within a few ns. Once the
outputs are gated nothing moves in the IP but the divider's dynamic nodes, and the div4 bench
holds those through a 1 us stop. The relock after the return needs 32 logic cycles of lock, of
which the wrapper loads all but LOCK_LEFT. The boot's acquisition runs on the wrapper's clock,
and the hold and bypass codes of the modes event are loaded as written but not yet across, so
neither runs at its own pace on transistors. clk_hk is the wrapper's, far faster than 50 MHz. A
whole tracking step takes about 700 ns, so on transistors it is measured in two parts (the DAC
on its own deck, and the line's delay against vtrkp), and the whole IP shows only its first
DAC_STEP_WINDOW_PS.
"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The model package is imported first, because benches/model.py has its name.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_model  # noqa: E402
import cacsam_sim  # noqa: E402
import line  # noqa: E402
import loop_measure as lm  # noqa: E402
import outbuf  # noqa: E402
import track  # noqa: E402

ROOT = cacsam_sim.ROOT
KIT_INVERTER = "INVx2_ASAP7_75t_R"
PERIOD_PS = cacsam_sim.NOMINAL_PERIOD_PS
EDGE_PS = 15.0
FIRST_EDGE_PS = 100.0
HANDOVER_PS = 3000
# The boot holds vtrkp and vtrkn at the DAC's levels until VTRK_RELEASE_PS, and the logic's DAC
# fast path stays closed until BOOT_RELEASE_PS.
VTRK_RELEASE_PS = 2000
BOOT_RELEASE_PS = 2200
# Largest time step. 3 ps against 0.8 ps moved the reset run's pulse widths at tt by 0.05% of T,
# and 4 ps against 3 ps moved every event's at ss by 0.045% of T and tap 8's drift by 0.05 ps at
# most (failure note Glitch bench over its CPU budget).
STEP_PS = 4.0
JOBS = 2

# The boot locks just under the fine code's top eighth (112 to 127), where the logic steps the
# DAC up, so that the DAC step event needs only a fine move of two codes. The DAC sits at
# BOOT_DAC, one code under the middle carry. Where the line at coarse 0 is already longer than T
# there (ss), the logic's placement ends at coarse 0 and tracking brings the DAC down until the
# fine code leaves its bottom eighth (0 to 15), so the boot sits there instead and the DAC step
# event keeps a boot of its own at BOOT_DAC. Divider edges after the hand-over let the analog
# settle on the divider's clock before the state dump.
BOOT_FINE = 110
BOOT_DAC = 511
TOP_EIGHTH = 112
LOW_EIGHTH = 15
DAC_BITS = 10
BOOT_EDGES = 3
BOOT_LIMIT_PS = 20000.0
# A boot run keeps every node only after this time. Its end comes 5.3 to 7.3 ns
# after the hand-over (9.19 ns at ff), and the phase of tap 8 over its last LOCK_EDGES edges
# needs the nanoseconds before it.
BOOT_SAVE_FROM_PS = HANDOVER_PS + 2000.0
# The wrapper dumps the logic's state QUIET_PS after a falling clk_logic edge and raises done;
# ngspice stops on the first time point after done crosses vdd/2.
QUIET_PS = 300
BOOT_END_SLACK_PS = 60.0
# Events must start where the boot ended: the mean phase error of their first LOCK_EDGES tap 8
# edges within LOCK_TOLERANCE_PS of that of the boot's last ones. (Tap 8 leads tap 0 by about
# 5.3 ps in lock at tt, so the boot's own figure is the reference.)
LOCK_EDGES = 3
LOCK_TOLERANCE_PS = 2.0
# cycles before a stop against which its last edge is read
LEAD_CYCLES = 3
# boots made again at a tracked lock to bring tap 8 within LOCK_TOLERANCE_PS of T
BOOT_CORRECTIONS = 2

# The loss is found 2.2 ns into a stop at 2 GHz, 2.3 ns before the return.
STOP_PS = 4500.0
# The stop keeps the input edges of the first four tap 8 edges, which show the start in lock.
STOP_AFTER_PS = 1500.0
HK_LIMIT_PS = 5000
RESET_DELAY_PS = 170
LOCK_LEFT = 0

# Gated coarse steps (design review R38) run from zero volts at the shortest input period, where
# the flow times clk_logic at four periods with CLOCK_UNCERTAINTY_PS of setup uncertainty. The
# two cycles before the step must lie within SETTLED_PS of four periods.
CLOCK_PERIOD_PS = cacsam_sim.PERIOD_RANGE_PS[0]
LONGEST_PERIOD_PS = cacsam_sim.PERIOD_RANGE_PS[1]
CLOCK_UNCERTAINTY_PS = 50.0
STEP_LEFT = 2
STEP_EDGES = 3
SETTLED_CYCLES = 2
SETTLED_PS = 10.0
CLOCK_LIMIT_PS = 20000.0
# fine 0 codes of the coarse curve with the element at its lowest code, ascending, so that a
# top code that loses its edge at ss comes last
CLOCK_PROBE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)

# Tracking steps in two parts: the DAC's own deck through each step, and a line-deck sweep of
# vtrkp at the boot's codes, SWEEP_CODES apart around each step's level.
DAC_CARRY = (511, 512)
DAC_STEP_DURATION_NS = 20.0
# Each DAC run is read less the held run from the same start, which carries the same release and
# the element's own drift, so its start and step can be coarser than the DAC bench's (failure note
# on the glitch bench's CPU time).
DAC_PREROLL_NS = 5.0
DAC_STEP_PS = 2.0
SWEEP_CODES = 8
SWEEP_CYCLES = 3
# codes of the first sweep at coarse 0 where tracking sets the lock, from 0 to the placement's top
DAC_SWEEP_LEVELS = 8
# The DAC's slow time constant with the element, the longest of the model's table, which takes a
# code step's own share out of vtrkp's drift over a window.
DAC_TAU_PS = 1e3 * np.loadtxt(ROOT / "model" / "dac_time_constants.csv", delimiter=",", skiprows=2, usecols=1).max()
# whole-IP window after the DAC's code lines change
DAC_STEP_WINDOW_PS = 10000.0

TRACK_STEP, MODES, STOP, RESET, ENABLE, BOOT, COARSE_STEP = range(7)
SEARCH_STEP, RESET_STEP = range(2)
SCRIPT_EVENTS = {TRACK_STEP: ["dac_step"], MODES: ["hold", "bypass_dac", "bypass_fine", "enable_off", "enable_on"],
                 STOP: ["lost", "return", "track", "relock", "reopen"], RESET: ["reset", "codes_move"],
                 ENABLE: [f"enable_{k}" for k in range(1, 9)], BOOT: [], COARSE_STEP: ["step"]}
# scripts whose last event opens every output again
REOPENS = {MODES: "enable_on", STOP: "reopen", ENABLE: "enable_8"}

CODE_LINES = [f"m{k}" for k in range(7, 0, -1)] + [f"u{k}" for k in range(15, 0, -1)]
COARSE_LINES = [f"c{k}" for k in range(5, -1, -1)]
DAC_LINES = [f"trk{k}" for k in range(9, -1, -1)]
PHASES = [f"ph{k}" for k in range(1, 9)]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Event:
    """One run from the boot's end. The code delay moves the code lines by a stated amount after
    clk_logic, so a code change lands at another phase of the input; it stands for the logic's
    clock-to-output and route. The enable delays do the same for each change of the enables,
    which reaches eight buffers whose taps are T/8 apart."""
    name: str
    script: int
    code_delay_ps: int = 0
    stop: str = ""
    masks: tuple = ()
    phases_ps: tuple = ()
    limit_ps: float = 40000.0
    input_period_ps: float = PERIOD_PS

    @property
    def period_ps(self):
        return self.input_period_ps


EVENTS = [
    Event("dac_step", TRACK_STEP, limit_ps=20000.0),
    Event("reset", RESET, limit_ps=30000.0),
    Event("modes", MODES, limit_ps=60000.0),
    Event("stop_high", STOP, stop="high"),
    Event("stop_low", STOP, stop="low"),
    # output 1 and then every output off and on, each at four delays
    Event("enables", ENABLE, masks=(0xFE, 0xFF, 0x00, 0xFF, 0xFE, 0xFF, 0x00, 0xFF),
          phases_ps=(0, 125, 250, 375, 250, 375, 0, 125), limit_ps=40000.0),
]


@dataclass(frozen=True)
class ClockCase:
    """A gated coarse step run from zero volts at CLOCK_PERIOD_PS, at its code delay. The step's
    codes come from the corner's coarse curve: the search's largest step down, or the step of a
    reset from the highest band that the loop can hold."""
    name: str
    kind: int
    code_delay_ps: int = 0


# Code delay 0 is the worst moment of both cases at ff and within 0.3 ps of it at ss, in sweeps
# over half a period in 57 ps steps (--sweep-moments 57 at b56f0d4), where clk_logic's shortest
# cycle moved by 0.3 ps at most.
CLOCK_CASES = [ClockCase("search_step", SEARCH_STEP, 0), ClockCase("reset_step", RESET_STEP, 0)]


# Pulses and codes

def read_run(path):
    """Columns of one run's waveform file; a missing or garbled file fails."""
    names = (["v(xana.tap0)", "v(xana.tap8)", "v(xana.vtrkp)", "v(xana.vtrkn)", "v(rst_n_in)", "v(done)",
              "v(clk_logic)", "v(trk_fast)", "v(xana.xline.vddl)"] + [f"v({name})" for name in PHASES]
             + [f"v({name})" for name in COARSE_LINES + CODE_LINES + DAC_LINES])
    return outbuf.load_wrdata(path, names)


def pulse_figures(t, outs, vdd, start, period=PERIOD_PS * 1e-12):
    """Narrowest high or low pulse after start in percent of T, and the runt count.

    Every output must toggle after start, because a run whose outputs stayed gated would show
    no narrow pulse at all.
    """
    t = np.asarray(t, float)
    for k, v in enumerate(outs):
        rises = outbuf.crossings(t[t >= start], np.asarray(v, float)[t >= start], vdd / 2)
        if len(rises) < 2:
            raise outbuf.MeasureError(f"output {k + 1} does not toggle after {start * 1e9:.2f} ns")
    return outbuf.gate_figures(t, outs, vdd, period, start)


def gated_edges(t, outs, vdd, start):
    """Edges of the outputs after start, in a run whose outputs must stay gated. Each one is a
    pulse that a gated output must not make, so the bench counts it as a runt."""
    return sum(int((outbuf.crossings(t, v, vdd / 2, rising) > start).sum()) for v in outs for rising in (True, False))


def first_change(t, lines, vdd, start):
    """First time after start at which any of the lines crosses vdd/2, or None."""
    times = [edge for v in lines for rising in (True, False)
             for edge in outbuf.crossings(t, v, vdd / 2, rising) if edge > start]
    return min(times) if times else None


def excursion(t, tap0, tap8, lines, vdd, start, period=PERIOD_PS * 1e-12, before_edges=4, after_edges=4):
    """Signed move (ps) of tap 8 across the first change of the lines after start.

    The phase error is the nearest tap 0 edge minus the tap 8 edge, positive when tap 8 is early.
    The move is the error of the first after_edges tap 8 edges after the change, less the mean
    error of the last before_edges tap 8 edges ahead of it, taken where it is largest.
    """
    t = np.asarray(t, float)
    change = first_change(t, lines, vdd, start)
    if change is None:
        raise outbuf.MeasureError("the code lines never change after the start")
    stop = change + (after_edges + 1) * period
    ref = outbuf.crossings(t, tap0, vdd / 2)
    fb = outbuf.crossings(t, tap8, vdd / 2)
    try:
        times, errors = lm.phase_errors(fb[(fb > start) & (fb < stop)], ref[ref < stop + period], period)
    except lm.MeasureError as error:
        raise outbuf.MeasureError(str(error)) from None
    before = errors[times < change][-before_edges:]
    after = errors[times >= change][:after_edges]
    if before.size < 2 or after.size < after_edges:
        raise outbuf.MeasureError("too few tap 8 edges on one side of the change")
    deviation = after - before.mean()
    return float(deviation[np.argmax(np.abs(deviation))]) * 1e12, change


def lock_error(t, tap0, tap8, vdd, start, period=PERIOD_PS * 1e-12, edges=LOCK_EDGES, last=False):
    """Mean phase error (ps) of the first tap 8 edges after start (the last ones of the run with
    last), positive when tap 8 is early. Only tap 8 edges with a tap 0 edge on each side count."""
    ref = outbuf.crossings(t, tap0, vdd / 2)
    fb = outbuf.crossings(t, tap8, vdd / 2)
    if len(ref) < 2:
        raise outbuf.MeasureError("too few tap 0 edges for a phase error")
    fb = fb[(fb > max(start, ref[0])) & (fb < ref[-1])]
    fb = fb[-edges:] if last else fb[:edges]
    try:
        _, errors = lm.phase_errors(fb, ref, period)
    except lm.MeasureError as error:
        raise outbuf.MeasureError(str(error)) from None
    if errors.size < edges:
        raise outbuf.MeasureError(f"fewer than {edges} tap 8 edges after {start * 1e9:.2f} ns")
    return float(errors.mean()) * 1e12


def last_edge_lead(t, reference, wave, vdd, rising=True, cycles=LEAD_CYCLES):
    """How much sooner (ps) a wave's last edge before a stop follows the reference's last edge than
    its edges did over the cycles before, and the time of the wave's last edge. The stop is the
    longest gap between the reference's edges, and the wave's own longest gap marks its last edge,
    so a wave that lags by more than a period is paired correctly."""
    ref = outbuf.crossings(t, reference, vdd / 2, rising)
    out = outbuf.crossings(t, wave, vdd / 2, rising)
    if len(ref) < cycles + 2 or len(out) < cycles + 2:
        raise outbuf.MeasureError("too few edges around the stop")
    k, m = int(np.argmax(np.diff(ref))), int(np.argmax(np.diff(out)))
    if k < cycles or m < cycles:
        raise outbuf.MeasureError(f"fewer than {cycles} edges before the stop")
    if not 0 < out[m] - ref[k] < 2 * np.median(np.diff(ref[:k + 1])):
        raise outbuf.MeasureError("the wave's last edge before its longest gap is not the stop's")
    before = float(np.mean(out[m - cycles:m] - ref[k - cycles:k]))
    return (before - (out[m] - ref[k])) * 1e12, float(out[m])


def window_rise(t, value, start, stop, period):
    """Mean of value over start to stop less its mean over the same window a period earlier."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    if start - period < t[0] or stop > t[-1] or stop <= start:
        raise outbuf.MeasureError("the window lies outside the run")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (value[1:] + value[:-1]) / 2)])
    now, earlier = np.diff(np.interp([start, stop], t, integral)), np.diff(np.interp([start - period, stop - period],
                                                                                    t, integral))
    return float(now[0] - earlier[0]) / (stop - start)


def codes_at(t, coarse_lines, code_lines, vdd, time):
    """Coarse and fine codes on the lines at a time: c5 to c0, then m7 to m1 and u15 to u1."""
    bits = [float(np.interp(time, t, v)) > vdd / 2 for v in coarse_lines]
    coarse = sum(bit << (len(bits) - 1 - k) for k, bit in enumerate(bits))
    levels = [float(np.interp(time, t, v)) > vdd / 2 for v in code_lines]
    fine = 16 * sum(levels[:7]) + sum(levels[7:])
    return coarse, fine


def reset_lead(t, outs, code_lines, reset, vdd):
    """Time (ns) from the last output edge after the reset falls to the first code line change.

    Positive when every output has closed before the codes move.
    """
    t = np.asarray(t, float)
    falls = outbuf.crossings(t, reset, vdd / 2, False)
    if not len(falls):
        raise outbuf.MeasureError("the chip reset never falls")
    asserted = falls[0]
    change = first_change(t, code_lines, vdd, asserted)
    if change is None:
        raise outbuf.MeasureError("the codes never move after the reset")
    edges = [edge for v in outs for rising in (True, False)
             for edge in outbuf.crossings(t, v, vdd / 2, rising) if edge > asserted]
    last = max(edges) if edges else asserted
    return (change - last) * 1e9


def reopened(t, outs, vdd, time):
    """Every output toggles after time; a run whose outputs stay gated fails."""
    for k, v in enumerate(outs):
        if len(outbuf.crossings(t, v, vdd / 2)) == 0 or outbuf.crossings(t, v, vdd / 2)[-1] <= time:
            raise outbuf.MeasureError(f"output {k + 1} stays gated after {time * 1e9:.2f} ns")


def dac_code_at(t, dac_lines, vdd, time):
    """DAC code on the lines trk9 to trk0 at a time."""
    bits = [float(np.interp(time, t, v)) > vdd / 2 for v in dac_lines]
    return sum(bit << (len(bits) - 1 - k) for k, bit in enumerate(bits))


def worst(results):
    """Narrowest pulse and total runts over the runs that toggle their outputs; the runts of
    gated runs count as well."""
    if not results:
        raise outbuf.MeasureError("no run to judge")
    pulses = [result["min_pulse_pct"] for result in results if "min_pulse_pct" in result]
    if not pulses:
        raise outbuf.MeasureError("no run toggled its outputs")
    return min(pulses), sum(result["runt_count"] for result in results)


def events(text):
    """Event times (s) that the wrapper printed, by name."""
    found = {}
    for name, time in re.findall(r"(?m)^glitch_(handover|event \w+) (\d+)\s*$", text):
        found[name.replace("event ", "")] = int(time) * 1e-12
    return found


def complete(names, results):
    """Every named run has a result."""
    missing = [name for name in names if name not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")


# clk_logic across a coarse step

def logic_clock_figures(t, tap0, clock, vdd, start, change, period, settled_cycles=SETTLED_CYCLES,
                        settled_ps=SETTLED_PS):
    """Shortest clk_logic cycle (ps) from the cycle in which the code lines change, the shortest
    tap 0 cycle (ps) over the same span, and the divider's slips.

    Cycles run from one rising edge to the next after start. A cycle counts when it ends after
    change. The settled_cycles cycles that end before it must each lie within settled_ps of four
    periods, so that the figure shows the step and not a start that still settles. Each clk_logic
    edge is paired with the last tap 0 rise ahead of it, and a slip is a tap 0 rise more or fewer
    than four between two pairs. Tap 0 rises after the last pair count too, where a clk_logic
    edge should have followed the fourth of them before the run ended.
    """
    t = np.asarray(t, float)
    if change is None:
        raise outbuf.MeasureError("the coarse code never changes")
    rises = outbuf.crossings(t, clock, vdd / 2)
    rises = rises[rises > start]
    taps = outbuf.crossings(t, tap0, vdd / 2)
    cycles, ends = np.diff(rises), rises[1:]
    before, after = cycles[ends <= change][-settled_cycles:], cycles[ends > change]
    if len(before) < settled_cycles or len(after) < 2:
        raise outbuf.MeasureError(f"{len(before)} clk_logic cycles before the step and {len(after)} after it")
    unsettled = [cycle for cycle in before if abs(cycle - 4 * period) > settled_ps * 1e-12]
    if unsettled:
        raise outbuf.MeasureError(f"clk_logic runs {unsettled[0] * 1e12:.1f} ps cycles before the step, "
                                  f"not four periods")

    pairs = np.searchsorted(taps, rises) - 1
    if pairs[0] < 0:
        raise outbuf.MeasureError("a clk_logic edge comes before any tap 0 edge")
    slips = int(np.abs(np.diff(pairs) - 4).sum())
    pending = int(((taps > taps[pairs[-1]]) & (taps < t[-1] - period)).sum())
    slips += max(0, pending - 3)

    first = rises[np.argmax(ends > change)]
    tap_cycles = np.diff(taps[(taps >= first - period) & (taps <= rises[-1])])
    if len(tap_cycles) < 2:
        raise outbuf.MeasureError("too few tap 0 edges after the step")
    return float(after.min()) * 1e12, float(np.min(tap_cycles)) * 1e12, slips


def clock_row_limit(period_ps=CLOCK_PERIOD_PS):
    """The shortest clk_logic cycle that the flow's timing covers: four periods less the setup
    uncertainty (1768 ps at 2.2 GHz)."""
    return 4 * period_ps - CLOCK_UNCERTAINTY_PS


def search_targets(coarse_delays, period_ps, climb):
    """Coarse codes that the band search applies, in order, from the coarse curve at fine 0.

    The search starts at 0, where a delay past the period means an input too fast. It then climbs
    climb codes at a time (the logic's CLIMB_STEP) up to the first code past the period or up to
    64 - climb, and from the last code short of the period it halves its step, keeping a band
    whose delay passes the period as its new base, as cacsam_sequencer does. It ends at the first
    code past the period or at 63.
    """
    if climb not in (2, 4, 8, 16, 32):
        raise BenchError(f"a climb of {climb} codes is not a power of two from 2 to 32")
    points = sorted((int(c), float(d)) for c, d in coarse_delays if d is not None)
    if len(points) < 2:
        raise BenchError("the coarse curve needs two or more codes")
    codes, delays = np.array(points).T
    if np.any(np.diff(delays) <= 0):
        raise BenchError("the coarse curve is not monotonic")

    def past(code):
        return float(np.interp(code, codes, delays)) > period_ps

    if past(0):
        return [0]
    targets = [0, climb]
    while not past(targets[-1]) and targets[-1] < 64 - climb:
        targets.append(targets[-1] + climb)
    base = targets[-2] if past(targets[-1]) else targets[-1]
    bit = climb
    while bit > 1:
        bit //= 2
        targets.append(base | bit)
        base = base if past(targets[-1]) else targets[-1]
    if base + 1 <= 63 and targets[-1] != base + 1:
        targets.append(base + 1)
    return targets


def slewed(targets, slew=None):
    """Single-code-change steps (from, to) through a list of target codes, each move split into
    steps of at most slew codes (in one step where slew is None)."""
    steps = []
    for start, end in zip(targets, targets[1:]):
        code = start
        while code != end:
            move = end - code if slew is None else int(np.clip(end - code, -slew, slew))
            steps.append((code, code + move))
            code += move
    return steps


def largest_down(steps):
    """The step down that turns on the most bank capacitance (the sum of the bits that it turns
    on), and of those the longest, or None when no step goes down."""
    down = [(start, end) for start, end in steps if end < start]
    if not down:
        return None
    return max(down, key=lambda step: (step[1] & ~step[0], step[0] - step[1]))


def highest_band(coarse_delays, period_ps=LONGEST_PERIOD_PS):
    """Highest coarse code whose delay at fine 0 stays within the longest period, the highest
    band that the loop can hold."""
    past = line.first_past([(c, d) for c, d in coarse_delays if d is not None], period_ps)
    return max(past - 1, 0)


def clock_step(case, coarse_delays, climb, slew=None):
    """Codes (from, to) of a clock case's step at this corner, and the target of the move that
    makes it, for the search's climb of climb codes."""
    if case.kind == SEARCH_STEP:
        targets = search_targets(coarse_delays, CLOCK_PERIOD_PS, climb)
    else:
        targets = [highest_band(coarse_delays), 0]
        if targets[0] == 0:
            raise BenchError("the highest band that the loop can hold is 0, so a reset makes no step")
    step = largest_down(slewed(targets, slew))
    if step is None:
        raise BenchError(f"the search never steps down at {CLOCK_PERIOD_PS:.1f} ps")
    target = next(end for start, end in zip(targets, targets[1:]) if step in slewed([start, end], slew))
    return (*step, target)


# The element's drift over a window

def period_means(t, value, period, start, stop):
    """Means of value over consecutive whole periods from start to stop, as (ends, means)."""
    t, value = np.asarray(t, float), np.asarray(value, float)
    count = int(np.floor((min(stop, t[-1]) - start) / period + 1e-9))
    if start < t[0] - 1e-15 or count < 1:
        raise outbuf.MeasureError("the window holds no whole period")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (value[1:] + value[:-1]) / 2)])
    bounds = start + period * np.arange(count + 1)
    return bounds[1:], np.diff(np.interp(bounds, t, integral)) / period


def node_drift(t, value, period, start, stop):
    """Mean of value over the last whole period before stop less the mean over the first after
    start (V)."""
    _, means = period_means(t, value, period, start, stop)
    if len(means) < 2:
        raise outbuf.MeasureError("the window holds fewer than two periods")
    return float(means[-1] - means[0])


def step_share(code_step_v, step_time, stop):
    """The share of a DAC step of code_step_v at step_time that the DAC's time constant lets
    through by stop (V)."""
    if not code_step_v or step_time is None or stop <= step_time:
        return 0.0
    return code_step_v * (1 - np.exp(-(stop - step_time) / (DAC_TAU_PS * 1e-12)))


def tap8_drift(drift_p, drift_n, slope, share=0.0):
    """Move of tap 8 (ps) that the element gives for a drift of vtrkp and vtrkn at slope (ps/V of
    vtrkp with vtrkn moving the other way), less a DAC step's own share of the drift."""
    return slope * ((drift_p - share) - (drift_n + share)) / 2


def drift_limit_ps(script, period_ps):
    """A tenth of the row that an event is judged by: 0.3 ps for the DAC step (3 ps of
    carry_excursion_transistors), a tenth of min_output_pulse's 40% of the period for the others."""
    return 0.3 if script == TRACK_STEP else 0.04 * period_ps


# Tracking step in two parts

def dac_level(code, vdd):
    return code * vdd / (1 << DAC_BITS)


def sweep_levels(codes, vdd, spread=SWEEP_CODES):
    """vtrkp levels of the line-deck sweep: spread codes below, at and above each code (none below
    0), where a level within half the spread of one already taken is left out."""
    found = []
    for code in sorted(codes):
        low = max(code - spread, 0)
        for level in (low, low + spread, low + 2 * spread):
            if not found or level - found[-1] >= spread / 2:
                found.append(level)
    return [round(dac_level(level, vdd), 6) for level in found]


def delay_at(levels, delays, level):
    """Line delay (ps) at a vtrkp level, from the quadratic through the three swept levels nearest it."""
    pairs = sorted((float(v), float(d)) for v, d in zip(levels, delays) if d is not None)
    if len(pairs) < 3:
        raise outbuf.MeasureError("the vtrkp sweep needs three levels with delays")
    known = np.array(pairs)
    nearest = np.argsort(np.abs(known[:, 0] - level))[:3]
    if np.ptp(known[nearest, 0]) <= 0 or abs(level - known[nearest, 0].mean()) > np.ptp(known[nearest, 0]):
        raise outbuf.MeasureError(f"vtrkp {level:.4f} V lies outside the swept levels")
    return float(np.polyval(np.polyfit(known[nearest, 0], known[nearest, 1], 2), level))


def slope_at(levels, delays, level, delta=1e-4):
    """dD/dvtrkp (ps/V) at a level, from the same quadratic."""
    return (delay_at(levels, delays, level + delta) - delay_at(levels, delays, level - delta)) / (2 * delta)


def effective_level(vtrkp, vtrkn, vdd):
    """The level of an ideal vtrkp with vtrkn = vdd - vtrkp that acts as the pair of nodes does."""
    return (np.asarray(vtrkp, float) + vdd - np.asarray(vtrkn, float)) / 2


def step_moves(time, level, reference_time, reference, period, base, levels, delays):
    """Tap 8's move (ps) over each input period after a DAC step at time 0, from its place before.

    level is the effective vtrkp of the run with the step, and reference that of the same deck
    held at the first code, so that the element's own settling after the fast path's release
    drops out. base is the line's level at the lock point before the step, and levels and delays
    are the line-deck sweep at the lock point.
    """
    time = np.asarray(time, float)
    if time[0] > -period or time[-1] < 2 * period:
        raise outbuf.MeasureError("the DAC run needs a period before the step and two after it")
    difference = np.asarray(level, float) - np.interp(time, reference_time, reference)
    _, before = period_means(time, difference, period, -period, 0.0)
    _, after = period_means(time, difference, period, 0.0, time[-1])
    start = delay_at(levels, delays, base)
    return np.array([delay_at(levels, delays, base + move - before[0]) - start for move in after])


def largest_move(moves, settled):
    """The signed move of largest size among the moves over the run and the settled move."""
    found = list(moves) + [settled]
    return float(found[int(np.argmax(np.abs(found)))])


# Line runs with the element

def line_run(setup, name, segments, start_cycles=line.BAND_START_CYCLES):
    """Delay of each (coarse, fine, vtrkp, period_ps, cycles) segment of one line-deck run, with
    vtrkp from an ideal source and vtrkn at vdd - vtrkp. Rows are (coarse, fine, vtrkp, period_ps,
    delay_ps), the delay None where the edge does not pass the line with its whole swing."""
    steps = [(coarse, fine, period_ps, cycles) for coarse, fine, _, period_ps, cycles in segments]
    starts, windows, periods, stop = line.step_windows(steps, start_cycles)
    schedule = [(0.0, *steps[0][:2])] + [(begin, coarse, fine) for begin, (coarse, fine, _, _) in zip(starts, steps)]
    stimuli = [f".param bench_sources=1 stop={stop:.5e}", line.supply_source("Vline", "vline", (), stop),
               line.supply_source("Vbuf", "vdd", (), stop), line.clock_sources(stop, periods),
               line.code_sources(schedule, stop)] + track.drive_lines([level for _, _, level, _, _ in segments],
                                                                      starts, stop)
    cacsam_sim.run(setup, name, track.deck("\n".join(stimuli)))
    path = setup.folder / f"{name}.dat"
    (setup.folder / "track.dat").replace(path)
    time, taps, waves, vddl, *_ = track.read_waves(path)
    rows = []
    for segment, (first, last) in zip(segments, windows):
        try:
            line.full_swing(time, waves, vddl, first, last)
            delay = line.line_delay(taps, first, last) * 1e12
        except line.MeasureError:
            delay = None
        rows.append((*segment[:4], delay))
    return rows


@dataclass
class LockPoint:
    """The boot's codes and what the line runs found on the way to them. A lock at coarse 0 that
    tracking holds (tracked) carries the line's slope against the DAC code there and the codes of
    the DAC step event's own boot (carry), where those differ from the lock's."""
    coarse: int
    fine: int
    dac: int
    curve: list
    step_ps: float
    note: str
    tracked: bool = False
    ps_per_code: float = 0.0
    carry: "LockPoint" = None


def boot_codes(rows, band, period_ps, fine=BOOT_FINE):
    """Coarse code whose delay at fine is nearest the period, from the band's fine curve shifted by
    the coarse step that the two fine 0 delays on either side of the first code past T give."""
    curve = sorted((f, d) for c, f, d in rows if c == band and d is not None)
    zeros = {c: d for c, f, d in rows if f == 0 and d is not None}
    if len(curve) < 3:
        raise BenchError(f"the band {band} has {len(curve)} fine codes measured")
    steps = [zeros[c + 1] - zeros[c] for c in sorted(zeros) if c + 1 in zeros and c >= band]
    if not steps:
        raise BenchError("no coarse step measured near the band")
    fines, delays = np.array(curve).T
    shift = int(np.clip(np.round((period_ps - float(np.interp(fine, fines, delays))) / steps[0]), -band, 62 - band))
    return band + shift, steps[0]


def long_at_coarse_zero(rows, period_ps, fine=BOOT_FINE):
    """Whether the line at coarse 0 and fine is longer than the period, from (coarse, fine, delay)
    rows of coarse 0's fine curve."""
    curve = sorted((f, d) for c, f, d in rows if c == 0 and d is not None)
    if len(curve) < 2:
        return False
    fines, delays = np.array(curve).T
    return float(np.interp(fine, fines, delays)) > period_ps


def dac_crossing(codes, delays, period_ps):
    """DAC code (fractional) at which the line's delay crosses the period, and the slope there
    (ps a code), from the quadratic through the three measured codes nearest the crossing. A code
    whose edge was lost (None) is left out, and a crossing outside the measured codes fails."""
    pairs = sorted((int(c), float(d)) for c, d in zip(codes, delays) if d is not None)
    if len(pairs) < 3:
        raise BenchError("the DAC sweep needs three codes with delays")
    known = np.array(pairs)
    if np.any(np.diff(known[:, 1]) <= 0):
        raise BenchError("the line's delay does not rise with the DAC code")
    if not known[0, 1] <= period_ps <= known[-1, 1]:
        raise BenchError(f"the line runs {known[0, 1]:.1f} to {known[-1, 1]:.1f} ps over DAC {int(known[0, 0])} "
                         f"to {int(known[-1, 0])}, which misses {period_ps:g} ps")
    above = int(np.searchsorted(known[:, 1], period_ps))
    nearest = known[max(0, min(above - 2, len(known) - 3)):][:3]
    fit = np.polyfit(nearest[:, 0], nearest[:, 1] - period_ps, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and nearest[0, 0] - 1 <= r.real <= nearest[-1, 0] + 1]
    if not roots:
        raise BenchError("no crossing of the period between the nearest DAC codes")
    code = float(min(roots, key=lambda r: abs(r - np.interp(period_ps, known[:, 1], known[:, 0]))))
    return code, float(np.polyval(np.polyder(fit), code))


def dac_correction(error_ps, ps_per_code, tolerance_ps=LOCK_TOLERANCE_PS):
    """DAC codes to add so that tap 8 comes to T, from the boot's phase error (positive when tap 8
    is early) and the line's slope, or 0 where the error is within tolerance. A move is a code at
    least."""
    if abs(error_ps) <= tolerance_ps or not ps_per_code:
        return 0
    move = int(np.round(error_ps / ps_per_code))
    return move or int(np.sign(error_ps / ps_per_code))


def tracked_lock(setup, vdd, period_ps, top, fine=LOW_EIGHTH + 1):
    """The lock that the logic reaches at coarse 0: the DAC code at which the line at coarse 0
    and fine crosses T, with the fine code just out of its bottom eighth, where tracking stops.

    One run takes the line at DAC_SWEEP_LEVELS codes from 0 to top, and a second one
    SWEEP_CODES either side of the crossing that they give."""
    wide = [int(code) for code in np.linspace(0, top, DAC_SWEEP_LEVELS).round()]
    rows = line_run(setup, "glitch_coarse_0", [(0, fine, dac_level(c, vdd), period_ps, SWEEP_CYCLES) for c in wide])
    found = {c: d for c, (*_, d) in zip(wide, rows)}
    shorter = [c for c in wide if found[c] is not None and found[c] <= period_ps]
    if not shorter:
        raise BenchError(f"the line at coarse 0 and fine {fine} is longer than T at every DAC code")
    longer = [c for c in wide if c > shorter[-1] and (found[c] is None or found[c] > period_ps)]
    if not longer:
        raise BenchError(f"the line at coarse 0 and fine {fine} stays within T up to DAC {top}")
    low, high = shorter[-1], longer[0]
    middle = (low + high) / 2 if found[high] is None else np.interp(period_ps, [found[low], found[high]], [low, high])
    middle = int(np.clip(np.round(middle), low + SWEEP_CODES, high - SWEEP_CODES))
    near = [c for c in (middle - SWEEP_CODES, middle, middle + SWEEP_CODES) if c not in found]
    rows = line_run(setup, "glitch_coarse_0_near", [(0, fine, dac_level(c, vdd), period_ps, SWEEP_CYCLES)
                                                    for c in near])
    found.update({c: d for c, (*_, d) in zip(near, rows)})
    codes = sorted(c for c in found if low <= c <= high)
    crossing, slope = dac_crossing(codes, [found[c] for c in codes], period_ps)
    code = int(np.round(crossing))
    return code, slope


def boot_source(event, carry):
    """Folder of the boot that an event starts from: the DAC step event's own where the lock has
    a carry boot, the lock's otherwise."""
    return "boot_carry" if carry is not None and event.script == TRACK_STEP else "boot"


def lock_point(setup, vdd, period_ps=PERIOD_PS, dac=BOOT_DAC, probe_only=False, top=BOOT_DAC):
    """Codes of the boot's lock, and the coarse curve at fine 0 with the element at its lowest code.

    One run takes the coarse curve at fine 0 with the element at dac and at its lowest code. Where
    the line at coarse 0 is shorter than T at dac, the band holding T is measured there as the
    line bench measures a band, and the boot takes the code whose delay at BOOT_FINE is nearest T.
    Where even coarse 0 at BOOT_FINE is longer than T, the logic's placement ends at coarse 0 and
    tracking takes the DAC down, so the boot sits where tracking stops (tracked_lock, with DAC
    codes up to top), and the DAC step event keeps a boot of its own at dac. With probe_only the
    run takes the coarse curve alone.
    """
    dac = 0 if probe_only else dac
    level = dac_level(dac, vdd)
    segments = [(code, 0, 0.0, line.PROBE_PERIOD_PS, line.PROBE_CYCLES) for code in CLOCK_PROBE_CODES]
    if dac:
        segments = [(code, 0, level, line.PROBE_PERIOD_PS, line.PROBE_CYCLES) for code in line.PROBE_CODES] + segments
    rows = line_run(setup, "glitch_probe", segments)
    curve = [(c, d) for c, f, v, p, d in rows if v == 0.0]
    if curve[0][1] is None:
        raise BenchError("no edge passes the line at coarse 0 with the element at its lowest code")
    if probe_only:
        return LockPoint(None, None, 0, curve, 0.0, "coarse curve only")
    known = {c: d for c, f, v, p, d in rows if v == level and d is not None}
    if known.get(0) is None:
        raise BenchError(f"no edge passes the line at coarse 0 with vtrkp at {level:.3f} V")

    carry = LockPoint(0, BOOT_FINE, dac, curve, 0.0, f"coarse 0 at DAC {dac}, longer than T")
    if known[0] < period_ps:
        first = line.first_past(known.items(), period_ps)
        measured = []
        for attempt in range(line.BAND_RETRIES + 1):
            band, steps = line.band_steps(first, period_ps, sorted({0, 64, BOOT_FINE, 127}))
            found = line_run(setup, f"glitch_band_{attempt}", [(c, f, level, p, n) for c, f, p, n in steps])
            if any(d is None for *_, d in found):
                raise BenchError(f"no edge passes the line at {[r[:2] for r in found if r[-1] is None]}")
            measured += [(c, f, p, d) for c, f, _, p, d in found]
            if not line.missed_first_past(measured, first, period_ps):
                break
            known.update({c: d for c, f, _, d in measured if f == 0})
            first = line.first_past(known.items(), period_ps)
        else:
            raise BenchError(f"the first code past {period_ps:g} ps moved on every attempt")
        table = [(c, f, d) for c, f, _, d in measured] + [(c, 0, d) for c, d in known.items()]
        coarse, step = boot_codes(table, band, period_ps)
        if coarse > 0 or not long_at_coarse_zero(table, period_ps):
            return LockPoint(coarse, BOOT_FINE, dac, curve, step, f"band {band} at DAC {dac}")
        carry = LockPoint(coarse, BOOT_FINE, dac, curve, step, f"band {band} at DAC {dac}, longer than T")

    code, slope = tracked_lock(setup, vdd, period_ps, max(top, dac))
    step = (curve[1][1] - curve[0][1]) / (curve[1][0] - curve[0][0]) if curve[1][1] else 0.0
    return LockPoint(0, LOW_EIGHTH + 1, code, curve, step,
                     f"coarse 0, where tracking stops at DAC {code} with fine {LOW_EIGHTH + 1}, "
                     f"{slope:.3f} ps a code (ideal vtrkp)", tracked=True, ps_per_code=slope, carry=carry)


def vtrkp_sweep(corner, folder, coarse, fine, codes, vdd, period_ps=PERIOD_PS):
    """Line delay at the lock point against vtrkp around each DAC code, and the CPU minutes."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder, corner)
    levels = sweep_levels(codes, vdd)
    rows = line_run(setup, "glitch_vtrkp", [(coarse, fine, v, period_ps, SWEEP_CYCLES) for v in levels])
    lost = [v for *_, v, _, d in rows if d is None]
    if lost:
        raise BenchError(f"no edge passes the line at coarse {coarse}, fine {fine} with vtrkp at {lost} V")
    return levels, [d for *_, d in rows], cacsam_sim.cpu_minutes() - before


# The DAC on its own deck

DAC_LEVEL = re.compile(r"(?m)^glitch_dac_level (\d+) (\S+) (\S+)\s*$")


def dac_levels_deck(codes, vdd):
    """Operating points of the DAC with its fast path open, one a code."""
    lines = ["* Cacsam glitch bench: DAC levels", ".include header.spice", ".include cells.spice",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vfast fast 0 0", *(f"Vb{k} b{k} 0 dc 0" for k in range(DAC_BITS)),
             "Xdac " + " ".join(f"b{k}" for k in range(DAC_BITS)) + " fast vtrkp vtrkn vdd vss cacsam_track_dac",
             ".control"]
    for code in codes:
        lines += [f"alter vb{k} dc = {(code >> k & 1) * vdd:g}" for k in range(DAC_BITS)]
        lines += ["op", "let vp = v(vtrkp)", "let vn = v(vtrkn)", f"echo glitch_dac_level {code} $&vp $&vn"]
    lines += [f"echo {cacsam_sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_dac_levels(text, codes):
    found = {int(m[1]): (float(m[2]), float(m[3])) for m in DAC_LEVEL.finditer(text)}
    missing = sorted(set(codes) - set(found))
    if missing:
        raise BenchError(f"the DAC run gives no level for codes {missing}")
    return found


def tracking_steps(carry, lock):
    """The steps of the two-part measurement: the carry and a step at the lock point's code, up and down."""
    steps = [carry, carry[::-1], (lock, lock + 1), (lock + 1, lock)]
    return list(dict.fromkeys(steps))


def dac_pairs(steps):
    """The DAC's runs for the steps: each step, and each step's first code held through the same
    time, which carries the element's own drift and the release's settling."""
    return list(dict.fromkeys([(start, start) for start, _ in steps] + list(steps)))


def dac_wave(corner, folder, start, end, vdd, period_ps=PERIOD_PS, duration_ns=DAC_STEP_DURATION_NS):
    """The DAC's deck with the element's load through one step (held at start where end is start),
    in a folder of its own. Returns (time, level, CPU minutes), with the level the effective vtrkp
    of the pair of nodes."""
    import track_dac

    before = cacsam_sim.cpu_minutes()
    if not hasattr(track_dac, "step_waveforms"):
        raise BenchError("benches/track_dac.py has no step_waveforms for the DAC's part of a tracking step")
    name = f"glitch_dac_{start}_{end}" if end != start else f"glitch_dac_hold_{start}"
    setup = cacsam_sim.setup(Path(folder) / name, corner)
    time, vtrkp, vtrkn = track_dac.step_waveforms(setup, start, end, duration_ns, period_ps=period_ps,
                                                  preroll_ns=DAC_PREROLL_NS, max_step_ps=DAC_STEP_PS,
                                                  reference=False, name=name)
    return time, effective_level(vtrkp, vtrkn, vdd), cacsam_sim.cpu_minutes() - before


def dac_levels_run(corner, folder, codes, vdd):
    """The DAC's levels at each code with its fast path open, and the CPU minutes."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(Path(folder) / "levels", corner)
    levels = parse_dac_levels(cacsam_sim.run(setup, "glitch_dac_levels", dac_levels_deck(codes, vdd)), codes)
    return levels, cacsam_sim.cpu_minutes() - before


def dac_results(steps, waves):
    """The step runs {step: (time, level)} and the held runs {code: (time, level)} out of the
    waves of dac_pairs, by (start, end); a missing run fails."""
    missing = [pair for pair in dac_pairs(steps) if pair not in waves]
    if missing:
        raise BenchError(f"no DAC run for {missing}")
    runs = {step: waves[step][:2] for step in steps}
    held = {start: waves[(start, start)][:2] for start, _ in steps}
    return runs, held


def tracking_figures(runs, held, dac_static, sweep, vdd, period_ps=PERIOD_PS):
    """Tap 8's largest move for each step, the settled move and the number of periods run, from
    the DAC's runs and levels and the line-deck sweep (levels, delays)."""
    levels, delays = sweep
    found = {}
    for (start, end), (time, level) in runs.items():
        base = float(effective_level(*dac_static[start], vdd))
        settled = delay_at(levels, delays, float(effective_level(*dac_static[end], vdd))) - delay_at(levels, delays, base)
        moves = step_moves(time, level, *held[start], period_ps * 1e-12, base, levels, delays)
        found[(start, end)] = (largest_move(moves, settled), settled, len(moves))
    return found


# Boot state

def raw_last_point(path):
    """Time and node voltages at the last point of an ASCII raw file; missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no boot state {path}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2].strip() for k in range(count)]
        kinds = [lines[start + k].split("\t")[3].strip() for k in range(count)]
        values = [line.strip() for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if points < 1 or len(values) != points * count:
            raise ValueError(f"{len(values)} values for {points} points of {count} variables")
        last = values[-count:]
        index, time = last[0].split()
        if int(index) != points - 1 or names[0] != "time":
            raise ValueError("the last point is not numbered as the last")
        numbers = [float(time)] + [float(value) for value in last[1:]]
    except (StopIteration, IndexError, ValueError) as error:
        raise BenchError(f"{path} is not a whole ASCII raw file: {error}") from None
    voltages = {name: value for name, kind, value in zip(names, kinds, numbers) if kind == "voltage"}
    return numbers[0], voltages


STATE_NODES = ["v(xana.tap0)", "v(xana.tap8)", "v(clk_logic)", "v(xana.xline.vddl)", "v(c0)", "v(m1)", "v(oe1)"]
# lines from the logic, held at the boot's end until RELEASE_PS in an event run
TRACK_LINES = [f"trk{k}" for k in range(9, -1, -1)] + ["trk_fast"]
HELD_LINES = COARSE_LINES + CODE_LINES + [f"oe{k}" for k in range(8, 0, -1)] + TRACK_LINES + ["locked", "rst_n_in"]
RELEASE_PS = 30.0


def state_ic(voltages):
    """The start of an event run: every node voltage of the boot's end as an .ic, and each
    line from the logic held at its value until RELEASE_PS. The devices' internal nodes
    (NAME#di, NAME#t), which ngspice solves in its operating point, and the bridge's own
    outputs (a_NAME) are left out."""
    missing = [name for name in STATE_NODES + [f"v({line})" for line in HELD_LINES] if name not in voltages]
    if missing:
        raise BenchError(f"the boot state has no {', '.join(missing)}")
    lines = ["* node voltages at the end of the boot, written by benches/glitch.py",
             f".param release={RELEASE_PS:g}p"]
    lines += [f".param hold_{line}={voltages[f'v({line})']:.9g}" for line in HELD_LINES]
    lines += [f".ic {name}={value:.9g}" for name, value in sorted(voltages.items())
              if "#" not in name and not name.startswith("v(a_")]
    return "\n".join(lines) + "\n"


VARIABLE_KINDS = {"reg", "logic", "integer", "bit", "int"}


def logic_state(path, top="glitch_cosim"):
    """Variables of the logic and their values (VCD bit strings) from the boot's state dump.

    Only variables in module scopes are loaded; nets follow their drivers. A missing, garbled or
    empty dump fails.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no logic state {path}")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text or "$dumpvars" not in text:
        raise BenchError(f"{path} is not a whole VCD dump")
    header, body = text.split("$enddefinitions", 1)
    scopes, variables = [], {}
    tokens = header.split()
    while tokens:
        word = tokens.pop(0)
        if word in ("$scope", "$var"):
            fields = []
            while tokens and tokens[0] != "$end":
                fields.append(tokens.pop(0))
            if not tokens:
                raise BenchError(f"{path} ends inside a declaration")
            tokens.pop(0)
            if word == "$scope":
                if len(fields) != 2:
                    raise BenchError(f"{path} has a scope line that does not parse: {fields}")
                scopes.append(tuple(fields))
                continue
            if len(fields) not in (4, 5) or not fields[1].isdigit():
                raise BenchError(f"{path} has a variable line that does not parse: {fields}")
            kind, width, code, name = fields[:4]
            if kind in VARIABLE_KINDS and all(scope == "module" for scope, _ in scopes) and "[" not in name:
                full = ".".join([scope for _, scope in scopes] + [name])
                variables.setdefault(code, []).append((full, int(width)))
        elif word == "$upscope":
            if not scopes:
                raise BenchError(f"{path} closes a scope that it never opened")
            scopes.pop()
    if scopes:
        raise BenchError(f"{path} leaves a scope open")
    tokens = body.split("$dumpvars", 1)[1].split("$end", 1)[0].split()
    values = {}
    while tokens:
        token = tokens.pop(0)
        if token[0] in "bB":
            if not tokens:
                raise BenchError(f"{path} ends inside a value")
            values[tokens.pop(0)] = token[1:]
        elif token[0] in "01xzXZ" and len(token) > 1:
            values[token[1:]] = token[0]
        else:
            raise BenchError(f"{path} has a value that does not parse: {token}")
    state = []
    for code, names in variables.items():
        if code not in values:
            raise BenchError(f"{path} gives no value for {names[0][0]}")
        for name, width in names:
            if not name.startswith(f"{top}.core."):
                raise BenchError(f"{path} holds {name}, outside {top}.core")
            state.append((name, width, values[code].lower().rjust(width, "0" if values[code][0] in "01" else values[code][0].lower())))
    if len(state) < 50:
        raise BenchError(f"{path} holds {len(state)} variables, too few for the logic")
    return sorted(state)


def state_svh(state):
    lines = [f"`DEPOSIT({name}, {width}'b{bits})" for name, width, bits in state]
    return "// logic state at the end of the boot, written by benches/glitch.py\n" + "\n".join(lines) + "\n"


# Deck

def compile_logic(folder, parameters, state_folder=None):
    image = Path(folder) / "glitch_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "glitch_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "glitch_cosim", "-o", str(image)]
    if state_folder is not None:
        command += ["-DLOAD_STATE", f"-I{state_folder}"]
    command += [f"-Pglitch_cosim.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image.name


def rtl_parameter(name, path=ROOT / "rtl" / "cacsam_logic.sv"):
    """The default of one of cacsam_logic's parameters, or None where it has no such parameter."""
    found = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", Path(path).read_text())
    return int(found[1]) if found else None


def settle_cycles(path=ROOT / "rtl" / "cacsam_logic.sv"):
    """The logic's SETTLE_CYCLES, which the wrapper's boot and modes event load against."""
    cycles = rtl_parameter("SETTLE_CYCLES", path)
    if cycles is None:
        raise BenchError("the logic has no SETTLE_CYCLES")
    return cycles


def coarse_slew(path=ROOT / "rtl" / "cacsam_logic.sv"):
    """The logic's COARSE_SLEW, or None where it makes a coarse move in one step."""
    return rtl_parameter("COARSE_SLEW", path)


def climb_step(path=ROOT / "rtl" / "cacsam_logic.sv"):
    """The logic's CLIMB_STEP, the band search's step up."""
    step = rtl_parameter("CLIMB_STEP", path)
    if step is None:
        raise BenchError("the logic has no CLIMB_STEP")
    return step


def event_parameters(event):
    parameters = {"SCRIPT": event.script, "CODE_DELAY": event.code_delay_ps, "HK_LIMIT": HK_LIMIT_PS,
                  "RESET_DELAY": RESET_DELAY_PS, "LOCK_LEFT": LOCK_LEFT, "DAC_WINDOW_PS": int(DAC_STEP_WINDOW_PS)}
    if event.script == TRACK_STEP:
        parameters["STEP_LEFT"] = 1
    if event.script in (TRACK_STEP, MODES):
        cycles = rtl_parameter("TRACK_CYCLES")
        if cycles is None:
            raise BenchError(f"event {event.name} needs the logic's TRACK_CYCLES")
        parameters["TRACK_CYCLES"] = cycles
    parameters["SETTLE_CYCLES"] = settle_cycles()
    if event.script == ENABLE:
        changes = len(SCRIPT_EVENTS[ENABLE])
        if len(event.masks) != changes or len(event.phases_ps) != changes:
            raise BenchError(f"event {event.name} needs {changes} enable changes")
        if any(new == old for old, new in zip(event.masks, event.masks[1:])):
            raise BenchError(f"event {event.name} has a change that leaves the enables as they are")
        parameters["ENABLE_CHANGES"] = changes
        parameters["ENABLE_MASKS"] = "64'h" + "".join(f"{mask:02X}" for mask in reversed(event.masks))
        parameters["ENABLE_PHASES"] = "128'h" + "".join(f"{phase:04X}" for phase in reversed(event.phases_ps))
    return parameters


def vtrk_hold(dac):
    """Deck parameters that hold vtrkp and vtrkn at the DAC's levels from zero volts until VTRK_RELEASE_PS."""
    low, high = dac / (1 << DAC_BITS), ((1 << DAC_BITS) - 1 - dac) / (1 << DAC_BITS)
    return f"vtrk_release={VTRK_RELEASE_PS:g}p vtrk_low={{vdd*{low:.9g}}} vtrk_high={{vdd*{high:.9g}}}"


def start_ic(dac, vdd):
    """Initial conditions of a run from zero volts: the power-on RC node at vdd, and the DAC's
    nodes at the level of its code."""
    low, high = dac / (1 << DAC_BITS), ((1 << DAC_BITS) - 1 - dac) / (1 << DAC_BITS)
    return (".ic v(xana.xbias.rc)={vdd}\n"
            f".ic v(xana.vtrkp)={{vdd*{low:.9g}}} v(xana.vtrkn)={{vdd*{high:.9g}}}\n")


def boot_edges(period_ps=PERIOD_PS, until_ps=1e9):
    """Input edges of the boot deck's pulse sources: (start time in ps, rising)."""
    edges, rise = [], FIRST_EDGE_PS
    while rise < until_ps:
        edges += [(rise, True), (rise + period_ps / 2, False)]
        rise += period_ps
    return edges


def stop_span(stop, edges):
    """Span of a stop in event time: from just after the first rising (high) or falling (low)
    edge past STOP_AFTER_PS, for STOP_PS."""
    first = next(time for time, rising in edges if time >= STOP_AFTER_PS and rising == (stop == "high"))
    return first + 50.0, first + 50.0 + STOP_PS


def event_edges(boot_end_ps, period_ps, stop, limit_ps, boot_period_ps=PERIOD_PS):
    """Input edges (event time in ps, rising) after the boot's end: the boot's next edge, then
    one each half period_ps. A stop drops every edge in its span. Also returns the level at the
    start, as a fraction of the swing."""
    previous = [edge for edge in boot_edges(boot_period_ps, boot_end_ps + 1) if edge[0] <= boot_end_ps][-1]
    level = (1.0 if previous[1] else 0.0) if boot_end_ps >= previous[0] + EDGE_PS else \
        ((boot_end_ps - previous[0]) / EDGE_PS if previous[1] else 1.0 - (boot_end_ps - previous[0]) / EDGE_PS)
    following = [edge for edge in boot_edges(boot_period_ps, boot_end_ps + boot_period_ps + 1)
                 if edge[0] > boot_end_ps][0]
    edges, time, rising = [], following[0] - boot_end_ps, following[1]
    while time < limit_ps:
        edges.append((time, rising))
        time, rising = time + period_ps / 2, not rising
    tail = []
    if previous[0] + EDGE_PS > boot_end_ps:
        tail = [(previous[0] + EDGE_PS - boot_end_ps, previous[1])]
    if stop:
        begin, end = stop_span(stop, edges)
        edges = [edge for edge in edges if not begin <= edge[0] < end]
    return level, tail, edges


def clock_pwl(level, tail, edges, inverted):
    """PWL of the input from its level at the start, with EDGE_PS transitions, inverted for the
    driver that follows. tail is an edge under way at the start, as [(its end, rising)]. An edge
    that would not change the level (one after a stop) is left out."""
    def volts(fraction):
        return f"{{{(1.0 - fraction if inverted else fraction):.6g}*vdd}}"
    points = [f"0 {volts(level)}"] + [f"{end:g}p {volts(1.0 if rising else 0.0)}" for end, rising in tail]
    high = tail[-1][1] if tail else level > 0.5
    for time, rising in edges:
        if rising == high:
            continue
        points += [f"{time:g}p {volts(0.0 if rising else 1.0)}", f"{time + EDGE_PS:g}p {volts(1.0 if rising else 0.0)}"]
        high = rising
    return "PWL(" + " ".join(points) + ")"


def event_stimuli(event, boot_end_ps, step_ps):
    level, tail, edges = event_edges(boot_end_ps, event.period_ps, event.stop, event.limit_ps, event.input_period_ps)
    return "\n".join([f".param boot=0 step={step_ps:g}p run_limit={event.limit_ps:g}p clock_stop=1",
                      f"Vin_p drive_p 0 {clock_pwl(level, tail, edges, True)}",
                      f"Vin_n drive_n 0 {clock_pwl(level, tail, edges, False)}"])


run_checked = cacsam_sim.run_past_reversals


def simulate(setup, name, stimuli, step_ps, boot_end):
    """One run in its own folder. A run that stalls with a time step too small is made once
    more with a step a fifth smaller, and fails if that stalls too."""
    try:
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(step_ps)), boot_end, step_ps * 1e-12)
    except cacsam_sim.SimError as error:
        if "Timestep too small" not in str(error):
            raise
        step_ps *= 0.8
        text = run_checked(setup, name, cacsam_sim.plain_deck("glitch", stimuli(step_ps)), boot_end, step_ps * 1e-12)
    return text, step_ps




# Runs

def boot(corner, folder, lock, vdd, step_ps, period_ps=PERIOD_PS):
    """The boot run: lock at the lock point's codes, then the state dump.

    Returns the boot's end (ps), its codes, tap 8's phase error at its end (ps), its CPU minutes
    and its step, and leaves glitch_state.ic and glitch_state.svh in the folder."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    for stale in ("glitch_boot.raw", "glitch_state.vcd", "glitch_state.ic", "glitch_state.svh"):
        (setup.folder / stale).unlink(missing_ok=True)
    compile_logic(setup.folder, {"SCRIPT": BOOT, "PRESET_COARSE": lock.coarse, "PRESET_FINE": lock.fine,
                                 "PRESET_DAC": lock.dac, "HANDOVER_PS": HANDOVER_PS, "BOOT_RELEASE_PS": BOOT_RELEASE_PS,
                                 "BOOT_EDGES": BOOT_EDGES, "QUIET_PS": QUIET_PS, "HK_LIMIT": HK_LIMIT_PS,
                                 "SETTLE_CYCLES": settle_cycles()})
    (setup.folder / "glitch_start.ic").write_text(start_ic(lock.dac, vdd))

    def stimuli(step):
        return (f".param boot=1 keep_state=1 period={period_ps:g}p step={step:g}p run_limit={BOOT_LIMIT_PS:g}p "
                f"save_from={BOOT_SAVE_FROM_PS:g}p {vtrk_hold(lock.dac)}")
    text, step_ps = simulate(setup, "glitch_boot", stimuli, step_ps, HANDOVER_PS * 1e-12)
    match = re.search(r"(?m)^glitch_boot_state (\d+) coarse (\d+) fine (\d+) dac (\d+)\s*$", text)
    if match is None or re.search(r"(?m)^error:", text):
        raise BenchError("the boot did not reach its state dump in lock (see glitch_boot.log)")
    dumped, codes = int(match[1]), tuple(int(value) for value in match.group(2, 3, 4))
    end, voltages = raw_last_point(setup.folder / "glitch_boot.raw")
    end_ps = end * 1e12
    if not 0 <= end_ps - dumped <= BOOT_END_SLACK_PS:
        raise BenchError(f"the boot stopped at {end_ps:.1f} ps, not just after its state dump at {dumped} ps")
    (setup.folder / "glitch_state.ic").write_text(state_ic(voltages))
    (setup.folder / "glitch_state.svh").write_text(state_svh(logic_state(setup.folder / "glitch_state.vcd")))
    (setup.folder / "glitch_boot.raw").unlink()
    data = read_run(setup.folder / "glitch.txt")
    boot_lock = lock_error(data["time"], data["v(xana.tap0)"], data["v(xana.tap8)"], vdd, 0.0, period_ps * 1e-12,
                           last=True)
    return end_ps, codes, boot_lock, cacsam_sim.cpu_minutes() - before, step_ps


def analyse(event, text, path, vdd, boot_codes, boot_lock):
    if re.search(r"(?m)^error:", text):
        raise BenchError(f"event {event.name}: the wrapper reports " + re.search(r"(?m)^error:.*$", text)[0])
    found = events(text)
    missing = [name for name in ["handover"] + SCRIPT_EVENTS[event.script] if name not in found]
    if missing:
        raise BenchError(f"event {event.name}: the wrapper never reached {', '.join(missing)}")
    data = read_run(path)
    t = data["time"]
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError(f"event {event.name} reached its {event.limit_ps / 1e3:g} ns limit before its last event")
    period = event.period_ps * 1e-12
    start = found["handover"]
    outs = [data[f"v({name})"] for name in PHASES]
    tap0, tap8 = data["v(xana.tap0)"], data["v(xana.tap8)"]
    coarse_lines = [data[f"v({name})"] for name in COARSE_LINES]
    code_lines = [data[f"v({name})"] for name in CODE_LINES]
    dac_lines = [data[f"v({name})"] for name in DAC_LINES]
    result = {}

    # the state at the start: the boot's codes on the lines, and tap 8 where the boot left it
    loaded = (*codes_at(t, coarse_lines, code_lines, vdd, start + 100e-12), dac_code_at(t, dac_lines, vdd, start + 100e-12))
    if loaded != tuple(boot_codes):
        raise BenchError(f"event {event.name} starts at codes {loaded}, not {tuple(boot_codes)}")
    result["lock_error_ps"] = lock_error(t, tap0, tap8, vdd, start, period)
    if abs(result["lock_error_ps"] - boot_lock) > LOCK_TOLERANCE_PS:
        raise BenchError(f"event {event.name} starts with tap 8 at {result['lock_error_ps']:.2f} ps, "
                         f"the boot ended at {boot_lock:.2f} ps")

    result["min_pulse_pct"], result["runt_count"] = pulse_figures(t, outs, vdd, start, period)
    if event.script == STOP:
        # the stop's last edge through the line, and vddl along its path against a period before
        rising = event.stop == "high"
        first = outbuf.crossings(t, tap0, vdd / 2, rising)
        result["last_edge_lead_ps"], arrival = last_edge_lead(t, tap0, tap8, vdd, rising)
        # The gate holds some outputs at the other level through a low stop, so their edges
        # around it are not the line's, and only a high stop is read output by output.
        for name, wave in zip(PHASES, outs if rising else []):
            result[f"last_edge_lead_{name}_ps"] = last_edge_lead(t, tap0, wave, vdd, rising)[0]
        last = first[int(np.argmax(np.diff(first)))]
        result["last_edge_vddl_rise_mv"] = window_rise(t, data["v(xana.xline.vddl)"], last, arrival, period) * 1e3
    if event.script == RESET:
        result["reset_lead_ns"] = reset_lead(t, outs, coarse_lines + code_lines + dac_lines, data["v(rst_n_in)"], vdd)
    if event.script in REOPENS:
        reopened(t, outs, vdd, found[REOPENS[event.script]])
    # a DAC step with the outputs open, whose own share of vtrkp's move is not drift
    step_time = first_change(t, dac_lines, vdd, start + (RELEASE_PS + 70.0) * 1e-12)
    step_v = 0.0
    if step_time is not None:
        step_v = dac_level(dac_code_at(t, dac_lines, vdd, t[-1]) - dac_code_at(t, dac_lines, vdd, start + 100e-12), vdd)
    if event.script == TRACK_STEP:
        move, step_time = excursion(t, tap0, tap8, dac_lines, vdd, start + (RELEASE_PS + 70.0) * 1e-12, period)
        before = dac_code_at(t, dac_lines, vdd, step_time - 50e-12)
        after = dac_code_at(t, dac_lines, vdd, step_time + 150e-12)
        if after != before + 1:
            raise BenchError(f"event {event.name}: the DAC went from {before} to {after}, not one code up")
        result.update(dac_before=before, dac_after=after, dac_lines_ns=step_time * 1e9, tap8_move_ps=move)
    # The drift ends where the logic closes the DAC's fast path, whose switch moves both nodes at once.
    until = first_change(t, [data["v(trk_fast)"]], vdd, start + (RELEASE_PS + 70.0) * 1e-12) or t[-1]
    result["vtrkp_drift_mv"] = node_drift(t, data["v(xana.vtrkp)"], period, start, until) * 1e3
    result["vtrkn_drift_mv"] = node_drift(t, data["v(xana.vtrkn)"], period, start, until) * 1e3
    result["dac_share_mv"] = step_share(step_v, step_time, until) * 1e3
    for name in SCRIPT_EVENTS[event.script]:
        result[f"{name}_ns"] = found[name] * 1e9
    result["end_ns"] = t[-1] * 1e9
    return result


def run_event(corner, folder, boot_folder, event, boot_end_ps, boot_codes, boot_lock, vdd, step_ps):
    """One event in a worker process of its own, so that its CPU time is that of its own children."""
    before = cacsam_sim.cpu_minutes()
    setup = cacsam_sim.setup(folder / event.name, corner, kit_cells=[KIT_INVERTER])
    (setup.folder / "glitch.txt").unlink(missing_ok=True)
    shutil.copyfile(boot_folder / "glitch_state.ic", setup.folder / "glitch_start.ic")
    compile_logic(setup.folder, event_parameters(event), state_folder=boot_folder)
    text, step_ps = simulate(setup, f"glitch_{event.name}", lambda step: event_stimuli(event, boot_end_ps, step),
                             step_ps, 0.0)
    result = analyse(event, text, setup.folder / "glitch.txt", vdd, boot_codes, boot_lock)
    result["cpu_minutes"] = cacsam_sim.cpu_minutes() - before
    result["step_ps"] = step_ps
    return result


def analyse_clock_case(text, path, vdd, step, period_ps=CLOCK_PERIOD_PS):
    """Figures of a gated coarse step: the codes around it, clk_logic's shortest cycle, tap 0's
    shortest cycle, the divider's slips and the edges of the gated outputs."""
    if re.search(r"(?m)^error:", text):
        raise BenchError("the wrapper reports " + re.search(r"(?m)^error:.*$", text)[0])
    found = events(text)
    if "handover" not in found or "step" not in found:
        raise BenchError("the wrapper never reached its step")
    data = read_run(path)
    t = data["time"]
    if data["v(done)"][-1] < vdd / 2:
        raise BenchError("the run reached its limit before the wrapper's end")
    start = found["handover"]
    coarse_lines = [data[f"v({name})"] for name in COARSE_LINES]
    code_lines = [data[f"v({name})"] for name in CODE_LINES]
    change = first_change(t, coarse_lines, vdd, start)
    if change is None:
        raise BenchError("the coarse code never changes after the hand-over")
    codes = (codes_at(t, coarse_lines, code_lines, vdd, change - 50e-12)[0],
             codes_at(t, coarse_lines, code_lines, vdd, change + 150e-12)[0])
    if codes != tuple(step[:2]):
        raise BenchError(f"the coarse code went from {codes[0]} to {codes[1]}, not {step[0]} to {step[1]}")
    cycle, tap_cycle, slips = logic_clock_figures(t, data["v(xana.tap0)"], data["v(clk_logic)"], vdd, start, change,
                                                  period_ps * 1e-12)
    runts = gated_edges(t, [data[f"v({name})"] for name in PHASES], vdd, start)
    return {"clk_logic_min_cycle_ps": cycle, "tap0_min_cycle_ps": tap_cycle, "divider_slips": slips,
            "runt_count": runts, "coarse_lines_ns": change * 1e9, "end_ns": t[-1] * 1e9}


def run_clock_case(corner, folder, case, step, code_delay_ps, vdd, step_ps):
    """A gated coarse step from zero volts in a worker of its own, at CLOCK_PERIOD_PS."""
    before = cacsam_sim.cpu_minutes()
    name = f"{case.name}_{code_delay_ps}"
    setup = cacsam_sim.setup(folder / name, corner, kit_cells=[KIT_INVERTER])
    (setup.folder / "glitch.txt").unlink(missing_ok=True)
    (setup.folder / "glitch_start.ic").write_text(start_ic(0, vdd))
    compile_logic(setup.folder, {"SCRIPT": COARSE_STEP, "STEP_FROM": step[0], "STEP_TARGET": step[2], "STEP_FINE": 0,
                                 "STEP_LEFT": STEP_LEFT, "STEP_EDGES": STEP_EDGES, "CODE_DELAY": code_delay_ps,
                                 "HANDOVER_PS": HANDOVER_PS})

    def stimuli(largest):
        return (f".param boot=1 keep_state=0 period={CLOCK_PERIOD_PS:.4f}p step={largest:g}p "
                f"run_limit={CLOCK_LIMIT_PS:g}p {vtrk_hold(0)}")
    text, step_ps = simulate(setup, f"glitch_{name}", stimuli, step_ps, HANDOVER_PS * 1e-12)
    result = analyse_clock_case(text, setup.folder / "glitch.txt", vdd, step)
    result.update(code_delay_ps=code_delay_ps, cpu_minutes=cacsam_sim.cpu_minutes() - before, step_ps=step_ps)
    return result


def clock_line(case, step, result):
    return (f"* {case.name}: coarse {step[0]} -> {step[1]} at a code delay of {result['code_delay_ps']} ps, "
            f"T {CLOCK_PERIOD_PS:.1f} ps: clk_logic's shortest cycle {result['clk_logic_min_cycle_ps']:.1f} ps "
            f"(the flow times {clock_row_limit():.0f} ps), tap 0's {result['tap0_min_cycle_ps']:.1f} ps, "
            f"{result['divider_slips']} divider slips, {result['runt_count']} edges on the gated outputs")


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def sweep_moments(pool, corner, folder, cases, steps, vdd, args):
    """Each clock case at code delays from 0 over half a period in steps of args.sweep_moments ps."""
    delays = list(range(0, int(CLOCK_PERIOD_PS / 2) + 1, args.sweep_moments))
    futures = {(case.name, delay): pool.submit(run_clock_case, corner, folder / "sweep", case, steps[case.name],
                                               delay, vdd, args.step)
               for case in cases for delay in delays}
    failures = []
    for case in cases:
        rows = []
        for delay in delays:
            try:
                result = futures[(case.name, delay)].result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"{case.name} at {delay} ps: {error}")
                continue
            print(clock_line(case, steps[case.name], result) + f", {result['cpu_minutes']:.2f} CPU minutes")
            rows.append(result)
        if rows:
            worst_row = min(rows, key=lambda row: row["clk_logic_min_cycle_ps"])
            print(f"* {case.name}: worst code delay {worst_row['code_delay_ps']} ps")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--events", help="comma-separated event names (default: all)")
    parser.add_argument("--cases", help="comma-separated clk_logic cases (default: all)")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step in ps")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs simulated at once")
    parser.add_argument("--boot-dac", type=int, help="DAC code of the boot's lock (default: BOOT_DAC, under the logic's ceiling)")
    parser.add_argument("--sweep-moments", type=int, default=0,
                        help="run only the clk_logic cases, at code delays this many ps apart over half a period")
    cacsam_sim.add_period_option(parser)
    args = parser.parse_args(argv)
    period_ps = args.period_ps

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "glitch" / corner)
    setup = cacsam_sim.setup(folder, corner, kit_cells=[KIT_INVERTER])
    vdd = cacsam_sim.corner_params(setup.corner)[1]
    chosen_events = EVENTS if not args.events else [event for event in EVENTS if event.name in args.events.split(",")]
    chosen_cases = CLOCK_CASES if not args.cases else [case for case in CLOCK_CASES if case.name in args.cases.split(",")]
    if not chosen_events and not chosen_cases:
        raise BenchError(f"no event or case named {args.events or args.cases}")
    chosen_events = [dataclasses.replace(event, input_period_ps=period_ps) for event in chosen_events]
    slew = coarse_slew()

    ceiling = rtl_parameter("DAC_CEILING")
    if ceiling is None:
        raise BenchError("the logic has no DAC_CEILING")
    dac = min(BOOT_DAC, ceiling - 1) if args.boot_dac is None else args.boot_dac
    place = min(rtl_parameter("PLACE_TARGET") or BOOT_DAC + 1, ceiling)
    lock = lock_point(setup, vdd, period_ps, dac, probe_only=bool(args.sweep_moments), top=place)
    climb = climb_step()
    steps = {case.name: clock_step(case, lock.curve, climb, slew) for case in CLOCK_CASES}
    characterise_minutes = cacsam_sim.cpu_minutes()
    print(f"* coarse curve at fine 0, DAC 0: " + ", ".join(f"{c} {d:.1f}" if d else f"{c} lost" for c, d in lock.curve)
          + f"; search climbs {climb} codes, coarse moves of {slew or 'any'} codes a cycle; "
          + ", ".join(f"{name} {a} -> {b}" for name, (a, b, _) in steps.items()))
    if args.sweep_moments:
        with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            failures = sweep_moments(pool, setup.corner, folder, chosen_cases, steps, vdd, args)
        print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")
        if failures:
            raise BenchError("; ".join(failures))
        return
    print(f"* boot at coarse {lock.coarse}, fine {lock.fine}, DAC {lock.dac} ({lock.note}), coarse step "
          f"{lock.step_ps:.1f} ps; largest time step {args.step:g} ps")
    carry = lock.carry if any(event.script == TRACK_STEP for event in chosen_events) else None
    if carry is not None:
        print(f"* DAC step event from a boot of its own at coarse {carry.coarse}, fine {carry.fine}, "
              f"DAC {carry.dac} ({carry.note})")

    results, failures, boots = {}, [], {}
    boot_minutes = 0.0
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        booted = pool.submit(boot, setup.corner, folder / "boot", lock, vdd, args.step, period_ps)
        carry_booted = None
        if carry is not None:
            carry_booted = pool.submit(boot, setup.corner, folder / "boot_carry", carry, vdd, args.step, period_ps)
        cases = {case.name: pool.submit(run_clock_case, setup.corner, folder, case, steps[case.name],
                                        case.code_delay_ps, vdd, args.step) for case in chosen_cases}

        # The sweep that placed a tracked lock drives vtrkp from an ideal source, which leaves the
        # line a few ps off its length on the transistor DAC, so the boot is made again at the
        # DAC code that its own phase error asks for.
        for attempt in range(BOOT_CORRECTIONS + 1):
            boots["boot"] = booted.result()
            boot_end_ps, boot_codes, boot_lock, minutes, boot_step = boots["boot"]
            boot_minutes += minutes
            print(f"* boot: state at {boot_end_ps / 1e3:.4f} ns, coarse {boot_codes[0]} fine {boot_codes[1]} "
                  f"DAC {boot_codes[2]}, tap 8 {boot_lock:+.2f} ps from tap 0, step {boot_step:g} ps, "
                  f"{minutes:.2f} CPU minutes")
            move = dac_correction(boot_lock, lock.ps_per_code) if lock.tracked else 0
            if not move or attempt == BOOT_CORRECTIONS:
                break
            lock = dataclasses.replace(lock, dac=lock.dac + move)
            print(f"* boot again at DAC {lock.dac}")
            booted = pool.submit(boot, setup.corner, folder / "boot", lock, vdd, args.step, period_ps)
        if carry_booted is not None:
            boots["boot_carry"] = carry_booted.result()
            boot_minutes += boots["boot_carry"][3]
            end_ps, codes, error, minutes, step = boots["boot_carry"]
            print(f"* boot for the DAC step: state at {end_ps / 1e3:.4f} ns, coarse {codes[0]} fine {codes[1]} "
                  f"DAC {codes[2]}, tap 8 {error:+.2f} ps from tap 0, step {step:g} ps, {minutes:.2f} CPU minutes")

        # The lock point's DAC code is where the placement leaves it, unless tracking holds the
        # lock at coarse 0.
        lock_dac = lock.dac if lock.tracked else place
        tracking = tracking_steps(DAC_CARRY, lock_dac)
        sweep_codes = sorted({code for step in tracking for code in step})
        futures = {}
        for event in chosen_events:
            source = boot_source(event, carry)
            end_ps, codes, error, *_ = boots[source]
            futures[event.name] = pool.submit(run_event, setup.corner, folder, folder / source, event, end_ps, codes,
                                              error, vdd, args.step)
        swept = pool.submit(vtrkp_sweep, setup.corner, folder / "vtrkp", lock.coarse, lock.fine, sweep_codes, vdd,
                            period_ps)
        dac_levels = pool.submit(dac_levels_run, setup.corner, folder / "dac", sweep_codes, vdd)
        dac_waves = {pair: pool.submit(dac_wave, setup.corner, folder / "dac", *pair, vdd, period_ps)
                     for pair in dac_pairs(tracking)}
        for name, future in list(cases.items()) + list(futures.items()):
            try:
                results[name] = future.result()
            except (RuntimeError, ValueError) as error:
                failures.append(f"{name}: {error}")
        try:
            levels, delays, sweep_minutes = swept.result()
        except (RuntimeError, ValueError) as error:
            failures.append(f"vtrkp sweep: {error}")
            levels, delays, sweep_minutes = None, None, 0.0
        runs, dac_minutes, waves = None, 0.0, {}
        for pair, future in dac_waves.items():
            try:
                waves[pair] = future.result()
                dac_minutes += waves[pair][2]
            except (RuntimeError, ValueError) as error:
                failures.append(f"DAC run {pair[0]} -> {pair[1]}: {error}")
        try:
            dac_static, minutes = dac_levels.result()
            dac_minutes += minutes
            runs, held = dac_results(tracking, waves)
        except (RuntimeError, ValueError) as error:
            failures.append(f"DAC runs: {error}")
            runs = None

    figures = []
    slope = None
    if levels is not None:
        slope = slope_at(levels, delays, dac_level(lock.dac, vdd))
        print("* line at coarse {}, fine {} against vtrkp (ideal source): ".format(lock.coarse, lock.fine)
              + ", ".join(f"{v:.4f} V {d:.2f} ps" for v, d in zip(levels, delays))
              + f"; {slope:.0f} ps/V at DAC {lock.dac}")
    if levels is not None and runs is not None:
        moves = tracking_figures(runs, held, dac_static, (levels, delays), vdd, period_ps)
        for (start, end), (largest, settled, count) in moves.items():
            print(f"* tracking step {start} -> {end}: DAC on its own deck with the element's load for "
                  f"{DAC_STEP_DURATION_NS:g} ns (part 1), line against vtrkp at the lock point (part 2): tap 8 moves "
                  f"{largest:+.3f} ps at most from its place before the step, {settled:+.3f} ps settled")
            figures.append((f"tracking_{start}_{end}_ps", largest))
        for direction, sign in (("up", 1), ("down", -1)):
            found = [value[0] for (start, end), value in moves.items() if (end - start) * sign > 0]
            figures.append((f"carry_excursion_{direction}_ps", max(found, key=abs)))
        figures.insert(0, ("carry_excursion_ps", max(abs(value[0]) for value in moves.values())))

    for event in chosen_events:
        result = results.get(event.name)
        if result is None:
            continue
        if slope is not None:
            result["tap8_drift_ps"] = tap8_drift(result["vtrkp_drift_mv"] / 1e3, result["vtrkn_drift_mv"] / 1e3,
                                                 slope, result["dac_share_mv"] / 1e3)
            limit = drift_limit_ps(event.script, event.period_ps)
            if abs(result["tap8_drift_ps"]) > limit:
                failures.append(f"{event.name}: tap 8 drifts {result['tap8_drift_ps']:+.3f} ps through the element "
                                f"over the window, more than {limit:g} ps")
        details = ", ".join(f"{key} {value:.4g}" for key, value in result.items())
        print(f"* event {event.name}: {details}")
    for case in chosen_cases:
        if case.name in results:
            print(clock_line(case, steps[case.name], results[case.name]))

    if failures:
        raise BenchError("; ".join(failures))
    complete([event.name for event in chosen_events] + [case.name for case in chosen_cases], results)
    ordered = [results[event.name] for event in chosen_events] + [results[case.name] for case in chosen_cases]
    if chosen_events:
        narrowest, runts = worst(ordered)
        figures = [("min_pulse_pct", narrowest), ("runt_count", runts)] + figures
        figures += [(f"{event.name}_min_pulse_pct", results[event.name]["min_pulse_pct"]) for event in chosen_events]
    figures += [("reset_lead_ns", results[event.name]["reset_lead_ns"])
                for event in chosen_events if event.script == RESET]
    if chosen_cases:
        figures += [("clk_logic_min_cycle_ps", min(results[case.name]["clk_logic_min_cycle_ps"] for case in chosen_cases)),
                    ("divider_slips", sum(results[case.name]["divider_slips"] for case in chosen_cases))]
        figures += [(f"{case.name}_{key}", results[case.name][key]) for case in chosen_cases
                    for key in ("clk_logic_min_cycle_ps", "tap0_min_cycle_ps")]
    figures += [(f"{event.name}_tap8_drift_ps", results[event.name]["tap8_drift_ps"])
                for event in chosen_events if "tap8_drift_ps" in results[event.name]]
    figures += [(f"{name}_cpu_minutes", results[name]["cpu_minutes"]) for name in results]
    figures += [("boot_lock_error_ps", boot_lock), ("boot_cpu_minutes", boot_minutes),
                ("characterise_cpu_minutes", characterise_minutes),
                ("vtrkp_sweep_cpu_minutes", sweep_minutes), ("dac_cpu_minutes", dac_minutes)]
    print_figures(figures)
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (cacsam_sim.SimError, outbuf.MeasureError, line.MeasureError, BenchError) as error:
        print(f"glitch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
