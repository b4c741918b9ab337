#!/usr/bin/env python3
"""Line bench: delay per code of cacsam_line on transistors, at one corner."""

import argparse
import csv
import dataclasses
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PERIOD_PS = sim.NOMINAL_PERIOD_PS
SLOW_PERIOD_PS = 1000.0
SLOWEST_PERIOD_PS = 2000.0
SOURCE_EDGE_PS = 15.0
CODE_EDGE_PS = 20.0
START_CYCLES = 4
COARSE_CYCLES = 2
FINE_CYCLES = 3
STAGES = 8
# Every stage's mid node is written and held to the swing test, the entry stages and the dummy too
MID_STAGES = ("e1", "e2") + tuple(f"s{k}" for k in range(10))
# line.dat: 9 taps, vddl, the line's supply current, the mid nodes, vtrkp and vtrkn
LINE_COLUMNS = 2 * (9 + 2 + len(MID_STAGES) + 2)
MID_COLUMNS = tuple(23 + 2 * k for k in range(len(MID_STAGES)))
VTRKP_COLUMN = 23 + 2 * len(MID_STAGES)

# Band characterisation for the model and loop benches
# At ss the codes from 29 up lose a 2 GHz edge while 1.8 GHz wants about code 19, so one probe
# code must fall between. At tt 1.8 GHz wants about code 35 and code 45 loses its edge, so 35
# and 40 are probed too.
PROBE_CODES = (0, 10, 20, 30, 35, 40, 45, 60)
# The probe stays at 2 GHz whatever the input period, because its codes were placed by 2 GHz edges.
PROBE_PERIOD_PS = sim.NOMINAL_PERIOD_PS
PROBE_CYCLES = 2
BAND_FINE_CODES = (0, 64, 127)
LINE_BAND_FINE_CODES = (0, 32, 64, 96, 127)
BAND_CYCLES = 3
BAND_BACK = 2
# The first edges after the start run slow through the last stages. With the entry stages ahead
# of tap 0, the third edge's tail fell into the first window at ss after two periods, and
# stage 8 read 74 ps instead of 62 ps. The long-gate line settles from its initial state over
# about six periods at ss (band 7, fine 87): after four, a trial with heavier rails still lost
# stage 8's full swing in the drift run's first window, so a sweep's first window opens after six.
BAND_START_CYCLES = 6
BAND_RETRIES = 2
FIRST_PAST_TOLERANCE_PS = 1.5

# DAC codes of the tracking element
DAC_TOP = 1023

# Codes of the coarse probe at a corner whose rows need no full coarse sweep
SPARSE_CODES = tuple(range(0, 64, 8)) + (63,)

# The loop tracks up to two coarse steps of fine delay above fine 0 at the band.
TRACKED_COARSE_STEPS = 2

# Drift sensitivity at the lock codes
DRIFT_VDD_MV = 20.0
DRIFT_TEMP_C = 20.0
DRIFT_CYCLES = (3, 4, 5)

# Fine codes of the sweep: every eighth code for the delay curve, and both sides of each
# segment boundary and of the top end, where the largest fine step can be. Each pair is
# entered from the code below it, so the slow vddl tail after a jump is the same for both
# codes of the pair and drops out of their step.
FINE_CODES = sorted({*range(0, 128, 8), 1, 125, 126, 127,
                     *(16 * j - 2 for j in range(1, 8)), *(16 * j - 1 for j in range(1, 8)), *(16 * j for j in range(1, 8))})


class MeasureError(RuntimeError):
    pass


# Waveform measurements

def rising_crossings(time, value):
    """Times where value crosses zero going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasureError("waveform is garbled")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def stage_delay(taps, stage, start, stop):
    """Delay of one stage for the first edge that enters it after start and leaves it before stop.

    taps holds the rising differential crossings of every tap. The edge must pass tap stage-1 at
    or after start and reach tap stage, its next crossing, no later than stop.
    """
    before, after = taps[stage - 1], taps[stage]
    for entry in before[before >= start]:
        later = after[after > entry]
        if len(later) == 0 or later[0] > stop:
            break
        return later[0] - entry
    raise MeasureError(f"no edge crosses stage {stage} between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")


def line_delay(taps, start, stop, stages=STAGES):
    """Tap 0 to tap N delay in a window with steady codes, as the sum of its stage delays.

    In the periodic steady state every edge sees the same stage delays, so the sum equals the
    delay of one edge through the line, and the window only has to hold one stage crossing.
    """
    if len(taps) < stages + 1:
        raise MeasureError("fewer taps than stages")
    return sum(stage_delay(taps, stage, start, stop) for stage in range(1, stages + 1))


def full_swing(time, waves, vddl, start, stop, fraction=0.9):
    """Fail unless every wave swings past fraction of vddl both ways in [start, stop].

    A mid node that stops short of its rail within half a period carries the previous edge into
    the next one, and its delay no longer follows the code. A dying clock leaves small swings
    whose zero crossings would pass for edges.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few points in the window")
    level = fraction * float(np.min(vddl[inside]))
    weak = [k for k in range(waves.shape[1])
            if waves[inside, k].max() < level or waves[inside, k].min() > -level]
    if weak:
        raise MeasureError(f"waves {weak} swing less than {level:.3f} V")


def largest_step(delays):
    """Largest absolute difference between neighbouring entries of a code sweep."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("a step needs two or more finite delays")
    return float(np.max(np.abs(np.diff(delays))))


def largest_unit_step(codes, delays):
    """Largest delay step between two neighbouring codes (codes one apart) in a sweep."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2:
        raise MeasureError("codes and delays differ in length or hold no step")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    pairs = np.nonzero(np.diff(codes) == 1)[0]
    if len(pairs) == 0:
        raise MeasureError("the sweep holds no pair of neighbouring codes")
    return float(np.max(np.abs(delays[pairs + 1] - delays[pairs])))


def average_power(time, current, supply, start, stop):
    """Mean of supply times the current drawn from the source, over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few points in the power window")
    grid = np.linspace(start, stop, 20001)
    drawn = -np.interp(grid, time, current)
    return float(supply * np.trapezoid(drawn, grid) / (stop - start))


# Deck

def fine_lines(fine):
    """Header line levels (1 = segment off) for a fine code."""
    if not 0 <= fine <= 127:
        raise ValueError(f"fine code {fine} out of range")
    return [int(k <= fine // 16) for k in range(1, 8)], [int(k <= fine % 16) for k in range(1, 16)]


def code_sources(schedule, stop):
    """PWL sources for c0..c5, m1..m7 and u1..u15 from a list of (time_s, coarse, fine)."""
    edge = CODE_EDGE_PS * 1e-12
    levels = {}
    for time, coarse, fine in schedule:
        m, u = fine_lines(fine)
        bits = [coarse >> k & 1 for k in range(6)] + m + u
        for name, bit in zip([f"c{k}" for k in range(6)] + [f"m{k}" for k in range(1, 8)]
                             + [f"u{k}" for k in range(1, 16)], bits):
            levels.setdefault(name, []).append((time, bit))
    lines = []
    for name, steps in levels.items():
        points = [(0.0, steps[0][1])]
        for (time, bit), (_, before) in zip(steps[1:], steps[:-1]):
            if bit != before:
                points += [(time, before), (time + edge, bit)]
        points.append((stop, steps[-1][1]))
        pwl = " ".join(f"{time:.5e} {{{bit}*vdd}}" for time, bit in points)
        lines.append(f"V{name} {name} 0 pwl({pwl})")
    return "\n".join(lines)


def clock_edges(stop, period_ps=None):
    """Rising edge times and periods of the input up to stop.

    period_ps is one period (PERIOD_PS if None), or a list of (start_s, period_ps) segments in
    time order; an edge takes the period of the last segment that has started by then.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    segments = [(0.0, float(period_ps))] if np.isscalar(period_ps) else [(float(t), float(p)) for t, p in period_ps]
    if not segments or segments[0][0] > 0 or any(p <= 0 for _, p in segments):
        raise ValueError("a period schedule starts at time 0 with positive periods")
    edges = []
    time = segments[0][1] * 1e-12 / 5
    while time < stop:
        period = [p for t, p in segments if t <= time][-1] * 1e-12
        edges.append((time, period))
        time += period
    return edges


def clock_sources(stop, period_ps=None):
    """Complementary PWL clock pair; each feeds two inverters of the kit's INVx2 devices."""
    edge = SOURCE_EDGE_PS * 1e-12
    true, comp = ["0 0"], ["0 {vdd}"]
    for time, period in clock_edges(stop, period_ps):
        true += [f"{time:.5e} 0", f"{time + edge:.5e} {{vdd}}", f"{time + period / 2:.5e} {{vdd}}",
                 f"{time + period / 2 + edge:.5e} 0"]
        comp += [f"{time:.5e} {{vdd}}", f"{time + edge:.5e} 0", f"{time + period / 2:.5e} 0",
                 f"{time + period / 2 + edge:.5e} {{vdd}}"]
    return f"Vsrcp srcp 0 pwl({' '.join(true)})\nVsrcn srcn 0 pwl({' '.join(comp)})"


def supply_source(name, node, steps, stop, shift=0.0):
    """Supply at vdd, moved by each (time_s, delta_v) of steps with a 50 ps ramp, or held shift
    volts off vdd for the whole run."""
    if steps and shift:
        raise ValueError("a supply takes either steps or a shift for the whole run")
    if not steps:
        return f"{name} {node} 0 {{vdd{shift:+.4f}}}" if shift else f"{name} {node} 0 {{vdd}}"
    points, level = ["0 {vdd}"], 0.0
    for time, delta in steps:
        points += [f"{time:.5e} {{vdd{level:+.4f}}}", f"{time + 50e-12:.5e} {{vdd{delta:+.4f}}}"]
        level = delta
    points.append(f"{stop:.5e} {{vdd{level:+.4f}}}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def dac_bits(code):
    """The DAC's ten bit lines for a code, LSB first."""
    if not 0 <= code <= DAC_TOP:
        raise ValueError(f"DAC code {code} out of range")
    return [code >> k & 1 for k in range(10)]


def dac_sources(schedule, stop):
    """The DAC's bit lines as PWL sources from a list of (time_s, code), and its fast path held
    open, as the logic leaves it while the outputs are open."""
    edge = CODE_EDGE_PS * 1e-12
    lines = ["Vtrkfast trk_fast 0 0"]
    for bit in range(10):
        levels = [(time, dac_bits(code)[bit]) for time, code in schedule]
        points = [(0.0, levels[0][1])]
        for (time, level), (_, before) in zip(levels[1:], levels[:-1]):
            if level != before:
                points += [(time, before), (time + edge, level)]
        points.append((stop, levels[-1][1]))
        lines.append(f"Vtrk{bit} trk{bit} 0 pwl(" + " ".join(f"{time:.5e} {{{level}*vdd}}" for time, level in points) + ")")
    return "\n".join(lines)


# At ff a DAC-0 coarse run stalled with "Timestep too small" on the input driver's node dp at a
# 5 ps largest step. It ran through at 4 ps, but its delays read 0.3 ps short, which moved the
# first code past the period on every attempt. At 4.9 ps they read within 0.2 ps of 5 ps.
STALLED_STEPS_PS = (4.9, 4.0)


def run_stalled_again(setup, name, stimuli):
    """Run the line deck; a run that stalls with a time step too small is made again at each
    largest step of STALLED_STEPS_PS in turn, and fails if the last one stalls too."""
    for step_ps in (None, *STALLED_STEPS_PS):
        try:
            text = stimuli if step_ps is None else f"{stimuli}\n.param max_step={step_ps:g}p"
            return sim.run_plain(setup, "line", text, run_name=name)
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or step_ps == STALLED_STEPS_PS[-1]:
                raise
            print(f"* {name} stalled at a {step_ps or 5:g} ps step, run again at a smaller one")


def simulate(setup, name, schedule, stop, period_ps=None, supply=(), temperature=None, dac=0, shift=0.0,
             dac_schedule=None, release=None):
    """Run one code schedule; returns time, tap crossings, tap and mid-node waves, vddl and line current.

    dac is the DAC's code, held with its fast path closed, and shift moves both supplies (and
    so the DAC's levels) for the whole run. A dac_schedule [(time_s, code)] steps the DAC's code
    with its fast path open instead, from its first code. The bench holds vtrkp and vtrkn at the
    first code's level until release (s), by default the schedule's first change after time 0,
    where a sweep's start ends.
    """
    if dac_schedule:
        dac = dac_schedule[0][1]
    dac_bits(dac)
    if release is None:
        release = next((time for time, *_ in schedule if time > 0), stop / 2)
    stimuli = [f".param bench_sources=1 stop={stop:.5e} dac={dac} supply_shift={shift:.4f} trk_release={release:.5e}",
               supply_source("Vline", "vline", supply, stop, shift), supply_source("Vbuf", "vdd", supply, stop, shift),
               clock_sources(stop, period_ps), code_sources(schedule, stop)]
    if dac_schedule:
        stimuli += [".param bench_dac=2", dac_sources(dac_schedule, stop)]
    if temperature is not None:
        stimuli.append(f".control\noption temp={temperature:g}\n.endc")
    run_stalled_again(setup, name, "\n".join(stimuli))
    path = setup.folder / f"{name}.dat"
    try:
        data = np.loadtxt((setup.folder / "line.dat").replace(path))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != LINE_COLUMNS or len(data) < 100:
        raise MeasureError(f"{path} has {data.shape} values, not the written columns")
    time = data[:, 0]
    waves = data[:, 1:18:2]
    taps = [rising_crossings(time, waves[:, k]) for k in range(9)]
    # the mid nodes carry the bank and the element and lose their swing first, while the taps
    # still look whole
    waves = np.column_stack([waves] + [data[:, column] for column in MID_COLUMNS])
    return time, taps, waves, data[:, 19], data[:, 21]


def step_windows(steps, start_cycles=START_CYCLES):
    """Start time of each step of a schedule, its measured window, and the period schedule.

    steps holds (coarse, fine, period_ps, cycles). The run opens with start_cycles periods of
    the first step, and each window is the last one and a half periods of its step.
    """
    if not steps:
        raise MeasureError("a sweep needs at least one code")
    time = start_cycles * steps[0][2] * 1e-12
    starts, windows, periods = [], [], [(0.0, steps[0][2])]
    for coarse, fine, period_ps, cycles in steps:
        period = period_ps * 1e-12
        if cycles < 2:
            raise MeasureError("a code must be held for two periods or more")
        if period_ps != periods[-1][1]:
            periods.append((time, period_ps))
        starts.append(time)
        windows.append((time + (cycles - 1.5) * period, time + cycles * period))
        time += cycles * period
    return starts, windows, periods, time


def sweep_steps(setup, name, steps, supply=(), temperature=None, start_cycles=START_CYCLES):
    """Measure the delay of each (coarse, fine, period_ps, cycles) step of one run.

    Each code is held for its cycles periods of its own input period. A code whose edge does
    not pass the line gets None. Returns the rows (coarse, fine, period_ps, delay_ps) and the
    record (time, vddl, line current, step starts, windows).
    """
    starts, windows, periods, stop = step_windows(steps, start_cycles)
    # the first code is applied from the start, so its window also sees a settled vddl
    schedule = [(0.0, *steps[0][:2])] + [(begin, coarse, fine) for begin, (coarse, fine, _, _) in zip(starts, steps)]
    time, taps, waves, vddl, current = simulate(setup, name, schedule, stop, periods, supply, temperature)
    rows = []
    for (coarse, fine, period_ps, _), (first, last) in zip(steps, windows):
        try:
            full_swing(time, waves, vddl, first, last)
            delay = line_delay(taps, first, last) * 1e12
        except MeasureError:
            delay = None
        rows.append((coarse, fine, period_ps, delay))
    return rows, (time, vddl, current, starts, windows)


def sweep(setup, name, codes, cycles, period_ps=None, start_cycles=START_CYCLES):
    """Step through (coarse, fine) codes, each held for cycles periods, and measure each delay.

    A code whose edge does not pass the line gets None. The measured window is the last one and
    a half periods of each code, so vddl and the bank bottom plates have a period to settle.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    rows, (time, vddl, current, starts, _) = sweep_steps(setup, name, [(*code, period_ps, cycles) for code in codes],
                                                         start_cycles=start_cycles)
    return [(coarse, fine, delay) for coarse, fine, _, delay in rows], \
        (time, vddl, current, starts[0], cycles * period_ps * 1e-12)


def tap_reading(time, outs, vdd, start, stop, offset_ps=0.0):
    """Taps 1 to 8 as the sampler reads them, at tap 0's last rising edge in [start, stop] plus
    offset_ps, as a string from tap 1 to tap 8. None when tap 0 has no rising edge there, so that
    tap 0 and clk_logic with it have stopped. outs holds the buffer outputs out0 to out8."""
    if len(outs) != OUTPUTS:
        raise MeasureError(f"{len(outs)} output waves, not {OUTPUTS}")
    time = np.asarray(time, dtype=float)
    rises = rising_crossings(time, np.asarray(outs[0], dtype=float) - vdd / 2)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        return None
    moment = rises[-1] + offset_ps * 1e-12
    if moment > time[-1]:
        raise MeasureError("the reading falls after the end of the run")
    return "".join("1" if np.interp(moment, time, np.asarray(wave, dtype=float)) > vdd / 2 else "0"
                   for wave in outs[1:])


@dataclasses.dataclass
class CodeReading:
    """One code of read_codes: its delay (None where no edge passes to tap 8) and the taps' reading
    (None where tap 0 has stopped)."""
    coarse: int
    fine: int
    dac: int
    period_ps: float
    delay_ps: float | None
    taps: str | None


def read_codes(setup, name, steps, dac=0, start_cycles=BAND_START_CYCLES):
    """Delay and tap reading of each (coarse, fine, period_ps, cycles) step of one run, the DAC held
    at dac through its closed fast path. The reading is taken in each step's window, the last one
    and a half periods of the step."""
    starts, windows, periods, stop = step_windows(steps, start_cycles)
    schedule = [(0.0, *steps[0][:2])] + [(begin, coarse, fine) for begin, (coarse, fine, _, _) in zip(starts, steps)]
    time, taps, waves, vddl, _ = simulate(setup, name, schedule, stop, periods, dac=dac)
    outs_time, outs = read_outputs(setup, name)
    vdd = float(sim.corner_params(setup.corner)[1])
    found = []
    for (coarse, fine, period_ps, _), (first, last) in zip(steps, windows):
        try:
            full_swing(time, waves, vddl, first, last)
            delay = float(line_delay(taps, first, last) * 1e12)
        except MeasureError:
            delay = None
        found.append(CodeReading(coarse, fine, dac, period_ps, delay, tap_reading(outs_time, outs, vdd, first, last)))
    return found


def passed(rows, name):
    """The rows of a sweep, failing if any code lost its edge in the line."""
    lost = [(coarse, fine) for coarse, fine, delay in rows if delay is None]
    if lost:
        raise MeasureError(f"{name}: no edge passes the line at codes {lost}")
    return rows


def coarse_steps(rows):
    """Delay steps between neighbouring coarse codes that were measured in the same sweep."""
    steps = []
    for sweep_rows in rows:
        delays = {coarse: delay for coarse, fine, delay in sweep_rows if fine == 0 and delay is not None}
        steps += [delays[c + 1] - delays[c] for c in sorted(delays) if c + 1 in delays]
    if not steps:
        raise MeasureError("the coarse sweep holds no pair of neighbouring codes")
    return np.array(steps)


def lock_band(coarse_delays):
    """The coarse code that the sequencer would track from at 2 GHz: two below the first past T.
    A code that lost its edge (None) counts as past T."""
    past = [coarse for coarse, delay in sorted(coarse_delays) if delay is None or delay > PERIOD_PS]
    return max(0, (past[0] if past else 63) - 2)


def first_past(coarse_delays, period_ps):
    """First coarse code whose delay at fine 0 exceeds the period, from a sparse coarse curve.

    coarse_delays holds (coarse, delay_ps) at fine 0, in any order. Between measured codes the
    delay is interpolated linearly. Returns 0 when code 0 is already past the period.
    """
    points = sorted((int(c), float(d)) for c, d in coarse_delays if d is not None)
    if len(points) < 2:
        raise MeasureError("a coarse curve needs two or more measured codes")
    codes, delays = np.array(points).T
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("the coarse curve is not monotonic")
    if delays[0] > period_ps:
        return 0
    if delays[-1] <= period_ps:
        raise MeasureError(f"no measured coarse code reaches {period_ps:g} ps")
    every = np.arange(int(codes[0]), int(codes[-1]) + 1)
    return int(every[np.argmax(np.interp(every, codes, delays) > period_ps)])


def band_steps(first, period_ps, fine_codes):
    """Codes of one band's segment: fine 0 just below and at the first code past the period,
    then the fine codes at the band, ascending.

    A code at fine 0 that follows another at fine 0 only waits for the bank and is held two
    periods. The first code of a segment follows the last one of the segment before, whose
    vddl may lie 80 mV lower, and is held three like every fine step.
    """
    band = max(first - BAND_BACK, 0)
    checks = [(code, 0) for code in (first - 1, first) if code >= 0 and code != band]
    codes = checks + [(band, fine) for fine in fine_codes]
    cycles = [BAND_CYCLES] + [PROBE_CYCLES if fine == 0 and previous == 0 else BAND_CYCLES
                              for (_, previous), (_, fine) in zip(codes, codes[1:])]
    return band, [(coarse, fine, period_ps, count) for (coarse, fine), count in zip(codes, cycles)]


def missed_first_past(rows, first, period_ps, tolerance_ps=FIRST_PAST_TOLERANCE_PS):
    """True when the measured fine-0 delays show that first is not the first code past the period.

    A code within tolerance_ps of the period may read on either side of it from one run to the
    next (vddl keeps some history of the code before), so it counts as past the period and
    also as short of it.
    """
    delays = {coarse: delay for coarse, fine, period, delay in rows if fine == 0 and period == period_ps}
    if first not in delays:
        raise MeasureError(f"coarse {first} at fine 0 was not measured at {period_ps:g} ps")
    return (delays[first] < period_ps - tolerance_ps
            or (first > 0 and delays.get(first - 1, 0.0) > period_ps + tolerance_ps))


def probe_firsts(probe, periods_ps):
    """First code past each period, predicted from fine-0 rows (coarse, fine, period_ps, delay_ps)
    as characterise_bands predicts it ahead of its runs. A row whose edge was lost (None) is left out."""
    known = {coarse: delay for coarse, _, _, delay in probe if delay is not None}
    return {period: first_past(known.items(), period) for period in periods_ps}


@dataclasses.dataclass
class BandTable:
    """Result of characterise_bands: the table's path and rows, and the band of each period."""
    csv: Path
    rows: list
    bands: dict
    first_past: dict


def band_codes(periods_ps, fine_codes):
    """The periods in ascending order and the fine codes of each. fine_codes is one ascending list
    for every period, or a dict of lists by period."""
    periods = sorted({float(period) for period in periods_ps})
    codes = {period: tuple(fine_codes[period] if isinstance(fine_codes, dict) else fine_codes) for period in periods}
    if not periods or any(len(set(c)) != len(c) or list(c) != sorted(c) or not c for c in codes.values()):
        raise MeasureError("the band characterisation needs periods and ascending, distinct fine codes")
    return periods, codes


def band_run_steps(firsts, periods, codes):
    """Steps of one band run: the segment of each period in turn, from its first code past the
    period. periods and codes are as band_codes returns them."""
    return [step for period in periods for step in band_steps(firsts[period], period, codes[period])[1]]


def band_run(setup, name, attempt, steps):
    """Rows (coarse, fine, period_ps, delay_ps) of one band run, failing where an edge was lost."""
    rows, _ = sweep_steps(setup, f"{name}_{attempt}", steps, start_cycles=BAND_START_CYCLES)
    lost = [(c, f, p) for c, f, p, d in rows if d is None]
    if lost:
        raise MeasureError(f"{name}: no edge passes the line at (coarse, fine, period) {lost}")
    return rows


def characterise_bands(setup, periods_ps, fine_codes=BAND_FINE_CODES, name="line_bands", probe=None, first_run=None):
    """Line delay per code for the coarse bands that hold the given input periods.

    A band is the coarse code that the sequencer tracks from: BAND_BACK codes below the first
    coarse code whose delay at fine 0 exceeds the period. The runs (transistors, at the setup's
    corner) are:
      1. fine 0 at PROBE_CODES with a 500 ps input, to predict the first code past each period;
      2. for each period, at that input period: fine 0 at the first code past it and the code
         below (to confirm the prediction), then the fine codes at the band. fine_codes is one
         ascending list for every period, or a dict of lists by period.
    A period whose prediction was wrong is measured again from the corrected code. A code that
    appears twice keeps its first measurement in the order above.

    Writes NAME.csv in the run folder with the columns coarse, fine, delay_ps and period_ps (the
    input period of the measurement), readable by cacsam_model.LineTable. Probe codes that lose
    their edge at 500 ps (the top codes at ss) are left out. Returns a BandTable: csv (path),
    rows [(coarse, fine, delay_ps, period_ps)], bands {period_ps: coarse}, first_past
    {period_ps: coarse}. A band costs 3 x len(fine codes) + 4 reference cycles of the line, the
    probe 14, and each run BAND_START_CYCLES (6) more to start, about 2.6 CPU seconds a cycle at
    tt. Three periods with the default fine codes take 61 cycles, 2.6 CPU minutes at tt;
    (0, 32, 64, 96, 127) at 500 ps adds 6.

    probe, when given, holds fine-0 rows (coarse, fine, period_ps, delay_ps) that the caller has
    measured already, None where the edge was lost, and takes the place of run 1.

    first_run, when given, is (steps, rows) of a band_run that the caller made ahead of the probe
    on guessed first codes. Its rows stand for the first band run only when its steps are exactly
    those that the probe gives, and the run is made here otherwise.
    """
    periods, codes = band_codes(periods_ps, fine_codes)
    if probe is None:
        probe, _ = sweep_steps(setup, f"{name}_probe", [(code, 0, PROBE_PERIOD_PS, PROBE_CYCLES) for code in PROBE_CODES],
                               start_cycles=BAND_START_CYCLES)
    known = {coarse: delay for coarse, _, _, delay in probe if delay is not None}
    firsts = probe_firsts(probe, periods)

    measured, todo = [], list(periods)
    for attempt in range(BAND_RETRIES + 1):
        steps = band_run_steps(firsts, todo, codes)
        if attempt == 0 and first_run is not None and list(first_run[0]) == steps:
            rows = list(first_run[1])
        else:
            rows = band_run(setup, name, attempt, steps)
        measured += rows
        known.update({coarse: delay for coarse, fine, _, delay in rows if fine == 0})
        todo = [period for period in todo if missed_first_past(rows, firsts[period], period)]
        if not todo:
            break
        for period in todo:
            firsts[period] = first_past(known.items(), period)
    else:
        raise MeasureError(f"{name}: the first code past {todo} ps moved on every attempt")

    table = {}
    for coarse, fine, period, delay in measured + [(c, 0, p, d) for c, _, p, d in probe if d is not None]:
        table.setdefault((coarse, fine), (delay, period))
    path = setup.folder / f"{name}.csv"
    with open(path, "w", newline="") as file:
        file.write(f"# line delay tap 0 to tap 8 at {setup.corner}, transistors, benches/line.py characterise_bands\n")
        writer = csv.writer(file)
        writer.writerow(["coarse", "fine", "delay_ps", "period_ps"])
        for (coarse, fine), (delay, period) in sorted(table.items()):
            writer.writerow([coarse, fine, f"{delay:.3f}", f"{period:g}"])
    return BandTable(path, [(c, f, d, p) for (c, f), (d, p) in sorted(table.items())],
                     {period: band_steps(firsts[period], period, codes[period])[0] for period in periods}, dict(firsts))


# vddl time constant

# Fine steps for vddl's time constant at the lock band: the top end, the middle and the low end
# of the fine range, each code held for the pair's own hold. A jump of 50 codes or more leaves
# vddl a slow tail of a nanosecond or more, and a step taken on it read up to half the time
# constant of the same step taken from a settled level (at ss the first step after the start
# fitted no lag at all). So each pair is entered at its high code, stepped down once to let
# the tail pass, and only then stepped up and down for the fit. The middle and low pairs are a
# whole unit of sixteen apart, which toggles a single header line and moves vddl 4 to 11 mV.
# The third figure is each pair's hold in periods, about three time constants at ss, where the
# top reads 600 to 700 ps, the middle 350 ps and the low end 220 ps.
VDDL_STEPS = ((119, 127, 4), (64, 80, 3), (0, 16, 2))
VDDL_GRID_PS = 1.0
VDDL_TAU_BOUNDS = (0.02, 3.0)
VDDL_MIN_STEP_V = 0.3e-3
VDDL_MAX_RESIDUAL = 0.1


def lag_basis(s, tau, period):
    """Period average of a first-order step response at s after the step, as weights on the
    levels before (v0) and after (v1) it."""
    s = np.asarray(s, dtype=float)
    inside = np.clip(s, 0.0, period)
    decayed = tau * (1 - np.exp(-inside / tau))
    before = (period - inside + decayed) / period
    tail = np.exp(-np.clip(s - period, 0.0, None) / tau) * tau * (1 - np.exp(-period / tau)) / period
    before = np.where(s > period, tail, before)
    return before, 1 - before


def period_average(time, value, start, stop, period, grid=VDDL_GRID_PS * 1e-12):
    """Running mean over one period on a uniform grid from start to stop, which removes the
    line's ripple at the input period. Returns the times at the ends of the windows and the means."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError("the vddl waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the vddl waveform is garbled")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the vddl waveform does not span {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    width = int(round(period / grid))
    points = np.arange(start, stop + grid / 2, grid)
    sums = np.concatenate([[0.0], np.cumsum(np.interp(points, time, value))])
    means = (sums[width:] - sums[:-width]) / width
    return points[width - 1:], means


def lag_fit(time, value, step, stop, period, direction):
    """Time constant (s) of a first-order lag fitted to vddl across a fine step at step (s).

    The fit is made to the period average of vddl from half a period before the step to stop,
    with the levels before and after the step free. direction is +1 for a step up in fine code,
    which turns header units off, so vddl must fall, and -1 for a step down. A step smaller than
    VDDL_MIN_STEP_V, a move the wrong way, a fit at the edge of its range or one whose residual
    exceeds VDDL_MAX_RESIDUAL of the step fails. Returns tau, v0, v1 and the relative residual.
    """
    from scipy.optimize import minimize_scalar

    if direction not in (1, -1):
        raise MeasureError(f"direction {direction} is neither +1 nor -1")
    ends, means = period_average(time, value, step - 1.5 * period, stop, period)
    keep = ends >= step - period / 2
    ends, means = ends[keep], means[keep]
    since = ends - step

    def solve(tau):
        basis = np.column_stack(lag_basis(since, tau, period))
        levels, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return levels, float(np.sqrt(np.mean((basis @ levels - means) ** 2)))

    low, high = (np.log(bound * period) for bound in VDDL_TAU_BOUNDS)
    trials = np.linspace(low, high, 60)
    best = int(np.argmin([solve(np.exp(x))[1] for x in trials]))
    if best in (0, len(trials) - 1):
        raise MeasureError("the vddl step fits no time constant inside the search range")
    found = minimize_scalar(lambda x: solve(np.exp(x))[1], bounds=(trials[best - 1], trials[best + 1]),
                            method="bounded", options={"xatol": 1e-4})
    tau = float(np.exp(found.x))
    (v0, v1), residual = solve(tau)
    size = v1 - v0
    if abs(size) < VDDL_MIN_STEP_V:
        raise MeasureError(f"vddl moved {size * 1e3:.2f} mV across the step, too little to fit")
    if np.sign(size) != -direction:
        raise MeasureError(f"vddl moved {size * 1e3:+.2f} mV on a fine step {'up' if direction > 0 else 'down'}")
    if residual > VDDL_MAX_RESIDUAL * abs(size):
        raise MeasureError(f"vddl is not a first-order lag: residual {residual / abs(size):.0%} of the step")
    if stop - step < 2 * tau:
        raise MeasureError(f"the hold of {(stop - step) * 1e12:.0f} ps is short for a {tau * 1e12:.0f} ps lag")
    return tau, float(v0), float(v1), residual / abs(size)


def vddl_schedule(coarse, steps=VDDL_STEPS, period_ps=None):
    """Code schedule of the time-constant run and the measured steps.

    The run starts at the first pair's high code for BAND_START_CYCLES periods. Each pair
    (low, high, hold) is entered at its high code, then goes to low, high and low again, every
    code held for hold periods, and the last two steps are measured. Returns the schedule
    [(time_s, coarse, fine)], the steps [(time_s, end_s, fine_from, fine_to)] and the stop time.
    """
    if not steps or any(not 0 <= low < high <= 127 or hold < 2 for low, high, hold in steps):
        raise MeasureError("vddl steps need 0 <= low < high <= 127 and a hold of two periods or more")
    period_ps = PERIOD_PS if period_ps is None else period_ps
    period = period_ps * 1e-12
    time = BAND_START_CYCLES * period
    schedule = [(0.0, coarse, steps[0][1])]
    measured = []
    for index, (low, high, hold) in enumerate(steps):
        codes = [low, high, low] if not index else [high, low, high, low]
        for number, fine in enumerate(codes):
            schedule.append((time, coarse, fine))
            if number >= len(codes) - 2:
                measured.append((time, time + hold * period, codes[number - 1], fine))
            time += hold * period
    return schedule, measured, time


def vddl_time_constants(setup, coarse, steps=VDDL_STEPS, period_ps=None, name="line_vddl"):
    """vddl's time constant at the given coarse code, from fine steps up and down, in one run.

    Each (low, high, hold) of steps is stepped up and back down at period_ps. Returns rows
    (coarse, fine, direction, tau_ps), fine being the middle of the step and direction +1 up and
    -1 down. The default steps take 38 reference cycles of the line.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    schedule, measured, stop = vddl_schedule(coarse, steps, period_ps)
    time, _, _, vddl, _ = simulate(setup, name, schedule, stop, period_ps)
    edge = CODE_EDGE_PS * 1e-12 / 2
    rows = []
    for begin, end, before, after in measured:
        direction = 1 if after > before else -1
        try:
            tau, *_ = lag_fit(time, vddl, begin + edge, min(end, time[-1]), period_ps * 1e-12, direction)
        except MeasureError as error:
            raise MeasureError(f"{name}: fine {before} to {after} at coarse {coarse}: {error}") from None
        rows.append((coarse, (before + after) // 2, direction, tau * 1e12))
    return rows


def vddl_figures(rows):
    """Printed figures of vddl_time_constants, named by the part of the fine range."""
    names = {}
    for coarse, fine, direction, tau in sorted(rows, key=lambda row: (row[1], -row[2])):
        part = "low" if fine < 32 else "top" if fine > 96 else "middle"
        names[f"vddl_tau_{part}_{'up' if direction > 0 else 'down'}_ps"] = tau
    return names


def print_vddl_table(rows, out=print):
    """The tau table as one line a coarse and fine code."""
    by_code = {}
    for coarse, fine, direction, tau in rows:
        by_code.setdefault((coarse, fine), {})[direction] = tau
    for (coarse, fine), taus in sorted(by_code.items()):
        parts = ", ".join(f"{'up' if d > 0 else 'down'} {t:.0f} ps" for d, t in sorted(taus.items(), reverse=True))
        out(f"* vddl time constant at coarse {coarse}, fine {fine}: {parts}")


def lock_fine(curve, period_ps):
    """Fine code where a band's delay reaches the period, interpolated between measured codes."""
    fines, delays = np.array(sorted(curve)).T
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("the fine curve is not monotonic")
    if not delays[0] <= period_ps <= delays[-1]:
        raise MeasureError(f"the band spans {delays[0]:.1f} to {delays[-1]:.1f} ps, not {period_ps:g} ps")
    return int(round(float(np.interp(period_ps, delays, fines))))


def sensitivity(low, high, delta):
    """Slope of a symmetric difference."""
    if low is None or high is None or delta <= 0:
        raise MeasureError("a sensitivity needs both delays and a positive step")
    return (high - low) / (2 * delta)


def drift_steps(coarse, fine, period_ps=None):
    period_ps = PERIOD_PS if period_ps is None else period_ps
    return [(coarse, fine, period_ps, cycles) for cycles in DRIFT_CYCLES]


def supply_drift(setup, coarse, fine, period_ps=None, name="line_drift"):
    """The supply run of the drift: one code held at vdd, then vdd - DRIFT_VDD_MV, then
    vdd + DRIFT_VDD_MV (line and buffer supplies together, as in a supply drift). Returns the
    three delays (ps, None where no edge passed) and the power at vdd (mW)."""
    period_ps = PERIOD_PS if period_ps is None else period_ps
    delta = DRIFT_VDD_MV * 1e-3
    steps = drift_steps(coarse, fine, period_ps)
    starts = step_windows(steps, BAND_START_CYCLES)[0]
    supply = [(starts[1], -delta), (starts[2], delta)]
    rows, (time, _, current, _, windows) = sweep_steps(setup, f"{name}_vdd", steps, supply, start_cycles=BAND_START_CYCLES)
    vdd = float(sim.corner_params(setup.corner)[1])
    first, last = windows[0]
    power = average_power(time, current, vdd, last - 2 * period_ps * 1e-12, last) * 1e3
    return [delay for *_, delay in rows], power


def temperature_move(corner):
    """The temperature step of the drift, down where the corner is above 85 C, so that it stays
    inside -40 to 105 C."""
    return -DRIFT_TEMP_C if float(sim.corner_params(corner)[2]) > 85 else DRIFT_TEMP_C


def temperature_drift(setup, coarse, fine, period_ps=None, name="line_drift"):
    """The temperature run of the drift: the code at vdd with the temperature moved by
    temperature_move. Returns its delay (ps, None where no edge passed)."""
    temperature = float(sim.corner_params(setup.corner)[2])
    warm, _ = sweep_steps(setup, f"{name}_temp", drift_steps(coarse, fine, period_ps)[:1],
                          temperature=temperature + temperature_move(setup.corner), start_cycles=BAND_START_CYCLES)
    return warm[0][3]


def drift_sensitivity(supply, warm, moved, coarse, fine, name="line_drift"):
    """Delay change at one code per mV of vdd and per degree C, about the corner, from the two
    runs, which don't depend on each other (about 29 reference cycles of the line in all): supply
    as supply_drift returns it, warm the delay of temperature_drift and moved its temperature
    step (C). Returns delay_ps, ps_per_mv, ps_per_c and the power at vdd (mw)."""
    (nominal, low, high), power = supply
    if nominal is None or warm is None:
        raise MeasureError(f"{name}: no edge passes the line at coarse {coarse} fine {fine}")
    return {"delay_ps": nominal, "ps_per_mv": sensitivity(low, high, DRIFT_VDD_MV),
            "ps_per_c": (warm - nominal) / moved, "power_mw": power}


def first_lost(rows):
    """First fine-0 code of a sweep whose edge does not pass the line, or None."""
    return next((coarse for coarse, fine, delay in rows if fine == 0 and delay is None), None)


def coarse_sweeps(setup):
    """Every coarse code at fine 0, and (63, 127) where a code is lost at 2 GHz.

    The 2 GHz sweep runs in two halves, and the upper half only where the lower one loses no
    code, because at the slow corner the codes above 30 or so make a mid-node edge longer than
    half a 2 GHz period. Every code from the first lost one up is measured at 1 GHz, starting
    one code lower so that every step is taken between two codes of the same sweep, and
    (63, 127) at 1 GHz or, where even that is too fast, at 0.5 GHz. Codes that lose their
    edge at 1 GHz too (coarse 63 at fine 0 at ss, where the weaker first-inverter PMOS leaves
    the mid node at 89% of vddl after half a 1 GHz period) are measured again at 0.5 GHz with
    (63, 127), from one code lower. Where no code is lost, (63, 127) is left to the caller.
    Returns the sweeps (lists of (coarse, fine, delay)), the first code lost at 2 GHz, the first
    code lost at 1 GHz (None where none is, or where no code is lost at 2 GHz) and the longest
    period used.
    """
    half = [(coarse, 0) for coarse in range(32)]
    sweeps = [sweep(setup, "line_coarse", half, COARSE_CYCLES)[0]]
    lost = first_lost(sweeps[0])
    if lost is None:
        upper = [(coarse, 0) for coarse in range(31, 64)]
        sweeps.append(sweep(setup, "line_coarse_upper", upper, COARSE_CYCLES)[0])
        lost = first_lost(sweeps[1])
    max_period = PERIOD_PS
    if lost is not None:
        slow_codes = [(coarse, 0) for coarse in range(max(lost - 1, 0), 64)] + [(63, 127)]
        slow_rows, _ = sweep(setup, "line_slow", slow_codes, COARSE_CYCLES, SLOW_PERIOD_PS)
        max_period = SLOW_PERIOD_PS
        lost_slow = first_lost(slow_rows)
        if lost_slow is not None:
            slowest_codes = [(coarse, 0) for coarse in range(max(lost_slow - 1, 0), 64)] + [(63, 127)]
            slowest, _ = sweep(setup, "line_slowest", slowest_codes, COARSE_CYCLES, SLOWEST_PERIOD_PS)
            slow_rows = [row for row in slow_rows if row[2] is not None and row[0] < lost_slow and row[1] == 0]
            sweeps.append(passed(slow_rows, "line_slow"))
            sweeps.append(passed(slowest, "line_slowest"))
            return sweeps, lost, lost_slow, SLOWEST_PERIOD_PS
        if slow_rows[-1][2] is None:
            slowest, _ = sweep(setup, "line_slowest", [(63, 127)], COARSE_CYCLES, SLOWEST_PERIOD_PS)
            slow_rows[-1] = passed(slowest, "line_slowest")[0]
            max_period = SLOWEST_PERIOD_PS
        sweeps.append(passed(slow_rows, "line_slow"))
    return sweeps, lost, None, max_period


def top_code(setup):
    """(63, 127) alone at 1 GHz, or at 0.5 GHz where that is still too fast; its delay and input period.

    Every code at fine 0 can pass a 2 GHz input while the top code at fine 127 does not (ff at
    0.665 V and 105 C), so the bench measures it again here rather than fail.
    """
    for period in (SLOW_PERIOD_PS, SLOWEST_PERIOD_PS):
        rows, _ = sweep(setup, f"line_top_{period:g}", [(63, 127)], COARSE_CYCLES, period)
        if rows[0][2] is not None:
            return rows[0][2], period
    raise MeasureError(f"no edge passes the line at (63, 127) even at {SLOWEST_PERIOD_PS:g} ps")


def coarse_curve(sweeps):
    """(coarse, delay) at fine 0 for every measured code, from the first sweep that passes it."""
    curve = {}
    for rows in sweeps:
        for coarse, fine, delay in rows:
            if fine == 0 and delay is not None:
                curve.setdefault(coarse, delay)
    return sorted(curve.items())


def characterise(setup):
    """Delay (ps) against (coarse, fine): every coarse code at fine 0, a fine sweep at the 2 GHz
    lock band, and fine 127 at coarse 0, at both neighbours of the lock band and at coarse 63.
    Writes line_codes.csv in the run folder and returns the rows as (coarse, fine, delay_ps).
    This is the tuning-curve sweep (make tuning), about 10 CPU minutes a corner."""
    sweeps, lost, lost_slow, max_period = coarse_sweeps(setup)
    characterise.max_period = max_period
    band = lock_band(coarse_curve(sweeps))

    # codes after a coarse jump are held twice, and the second window counts
    codes = [(band, fine) for fine in FINE_CODES]
    codes += [(coarse, 127) for coarse in sorted({0, max(band - 1, 0), min(band + 1, 63)}) for _ in range(2)]
    if not lost:
        codes += [(63, 127)] * 2
    fine_rows, record = sweep(setup, "line_fine", codes, FINE_CYCLES)
    passed(fine_rows, "line_fine")

    table = {(coarse, 0): delay for coarse, delay in coarse_curve(sweeps)}
    table.update({(63, 127): d for c, f, d in sweeps[-1] if (c, f) == (63, 127)})
    table.update({(c, f): d for c, f, d in fine_rows})
    with open(setup.folder / "line_codes.csv", "w", newline="") as file:
        file.write(f"# line delay tap 0 to tap 8 at {setup.corner}, transistors, benches/line.py --tuning\n")
        if lost_slow is not None:
            file.write(f"# coarse {lost} to {lost_slow - 1} at 1 GHz, coarse {lost_slow} to 63 and (63, 127) "
                       "at 0.5 GHz, every other code at 2 GHz\n")
        elif lost:
            file.write(f"# coarse {lost} to 63 at 1 GHz, (63, 127) at {1e3 / max_period:g} GHz, "
                       "every other code at 2 GHz\n")
        writer = csv.writer(file)
        writer.writerow(["coarse", "fine", "delay_ps"])
        for (coarse, fine), delay in sorted(table.items()):
            writer.writerow([coarse, fine, f"{delay:.3f}"])
    characterise.record = record
    characterise.band = band
    characterise.sweeps = sweeps
    characterise.lost = lost
    return [(coarse, fine, delay) for (coarse, fine), delay in sorted(table.items())]


def figures(rows, band, sweeps):
    table = {(coarse, fine): delay for coarse, fine, delay in rows}
    steps = coarse_steps(sweeps)
    # coarse delays from the coarse sweeps alone, 2 GHz where both have a code
    coarse = {c: d for sweep_rows in reversed(sweeps) for c, f, d in sweep_rows if f == 0 and d is not None}
    local_step = max(coarse[band + 1] - coarse[band], coarse[band] - coarse[band - 1]) \
        if 0 < band < 63 else float(np.max(steps))
    # a code entered by a jump only settles the pair above it, so it starts no step of its own
    fine = [(f, table[(band, f)]) for f in FINE_CODES if f == 0 or f - 1 in FINE_CODES]
    fine_range = table[(band, 127)] - table[(band, 0)]
    used = [(f, d) for f, d in fine if d <= table[(band, 0)] + TRACKED_COARSE_STEPS * local_step]
    return {
        "delay_min_ps": table[(0, 0)],
        "delay_max_ps": table[(63, 127)],
        "coarse_step_max_ps": float(np.max(np.abs(steps))),
        "coarse_step_min_ps": float(np.min(steps)),
        "lock_band": band,
        "band_coarse_step_ps": local_step,
        "fine_range_ps": fine_range,
        "fine_range_coarse_steps": fine_range / local_step,
        "fine_range_largest_steps": fine_range / float(np.max(np.abs(steps))),
        "fine_range_coarse0_ps": table[(0, 127)] - table[(0, 0)],
        "fine_step_max_ps": largest_unit_step(*zip(*fine)),
        "fine_step_used_max_ps": largest_unit_step(*zip(*used)),
    }


def band_step(coarse_delays, band):
    """The larger of the two coarse steps on either side of the band, at fine 0."""
    delays = dict(coarse_delays)
    steps = [delays[band + 1] - delays[band] if band + 1 in delays else None,
             delays[band] - delays[band - 1] if band - 1 in delays else None]
    steps = [step for step in steps if step is not None]
    if not steps:
        raise MeasureError(f"no neighbour of coarse {band} was measured")
    return max(steps)


def tracked_top(curve, local_step, steps=TRACKED_COARSE_STEPS):
    """Highest fine code whose delay stays within steps coarse steps of fine 0, from the band's curve."""
    fines, delays = np.array(sorted(curve), dtype=float).T
    if fines[0] != 0 or local_step <= 0 or np.any(np.diff(delays) <= 0):
        raise MeasureError("the tracked range needs a rising fine curve from fine 0 and a positive step")
    reach = delays[0] + steps * local_step
    if reach >= delays[-1]:
        return int(fines[-1])
    return int(np.floor(np.interp(reach, delays, fines)))


def tracked_step_codes(top):
    """Fine codes that hold every segment boundary up to top and the last unit step below it.

    Each boundary 16j is measured with the two codes below it, so the first one absorbs the
    jump from the code before and the other two give the unit step at the top of the segment
    and the step across the boundary.
    """
    if not 2 <= top <= 127:
        raise MeasureError(f"a tracked range up to fine {top} holds no unit step")
    ends = [16 * j for j in range(1, 8) if 16 * j <= top] + [top]
    return sorted({code for end in ends for code in (end - 2, end - 1, end)})


def tracked_fine_step(rows, reach):
    """Largest unit step of fine delay whose upper code lies within reach, from rows in measured order.

    rows holds (fine, delay_ps) in the order of the sweep. A step counts only between a code and
    the one just before it in the sweep, one code lower, so a code entered by a jump starts no step.
    """
    if any(delay is None or not np.isfinite(delay) for _, delay in rows):
        raise MeasureError("a fine code of the tracked range lost its edge")
    steps = [after - before for (low, before), (high, after) in zip(rows, rows[1:])
             if high == low + 1 and after <= reach]
    if not steps:
        raise MeasureError("the tracked range holds no pair of neighbouring fine codes")
    return float(np.max(np.abs(steps)))


def bench_figures(sweeps, band, curve, delay_max):
    """Figures of the line bench from its coarse sweeps, the fine curve at the band and (63, 127)."""
    coarse = {c: d for sweep_rows in reversed(sweeps) for c, f, d in sweep_rows if f == 0 and d is not None}
    if 0 not in coarse:
        raise MeasureError("coarse 0 at fine 0 was not measured")
    steps = coarse_steps(sweeps)
    fines = dict(curve)
    if 0 not in fines or 127 not in fines:
        raise MeasureError("the fine curve needs fine 0 and fine 127")
    local_step = band_step(coarse.items(), band)
    fine_range = fines[127] - fines[0]
    return {
        "delay_min_ps": coarse[0],
        "delay_max_ps": delay_max,
        "coarse_step_max_ps": float(np.max(np.abs(steps))),
        "coarse_step_min_ps": float(np.min(steps)),
        "lock_band": band,
        "band_coarse_step_ps": local_step,
        "fine_range_ps": fine_range,
        "fine_range_coarse_steps": fine_range / local_step,
        "fine_range_largest_steps": fine_range / float(np.max(np.abs(steps))),
    }


# Bank steps

# The coarse code steps across every bit boundary of the bank, up and down, at fine 0. A switch
# that turns on under a high rail pulls its bottom plate's charge out of the mid node, so the
# edges in flight at the step move further than the step's own settled shift.
BANK_BOUNDARIES = ((0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32))
BANK_STEP_FINE = 0
# Moment of a step, from the input's rising edge to the middle of the code lines' ramp. 90 ps was
# the worst of the sweep over half a period at tt (make bank-steps at cd00a8c, 31 to 32 up, 51.9 ps),
# though every moment came within 8 ps of it on the binary bank.
BANK_STEP_MOMENT_PS = 90.0
BANK_STEP_HOLD = 5
# At ss the falling output edges still crept by 3 ps a period after six periods from the start.
BANK_STEP_START_CYCLES = 10
# The settled delay on either side of a step is each tap's last edge there. After a step across
# 31 to 32 the delay still creeps by 0.1 to 0.5 ps a period after five periods at tt (the off
# bits' floating plates), so the last edge is the closest to the settled value, and the last two
# only have to agree to within the row's own 3 ps, or the hold was too short to measure anything.
BANK_SETTLED_EDGES = 2
BANK_SETTLED_SPREAD_PS = 3.0
OUTPUTS = 9


@dataclasses.dataclass
class BankStep:
    """One measured code step: codes, the start of the code ramp, the end of its hold and the input period."""
    coarse_from: int
    coarse_to: int
    start: float
    end: float
    period: float

    @property
    def direction(self):
        return "up" if self.coarse_to > self.coarse_from else "down"


def output_edges(time, outs, vdd):
    """Rising and falling crossings of vdd/2 of every buffer output, as (rises, falls) pairs."""
    if len(outs) != OUTPUTS:
        raise MeasureError(f"{len(outs)} output waves, not {OUTPUTS}")
    edges = []
    for k, wave in enumerate(outs):
        wave = np.asarray(wave, dtype=float)
        try:
            edges.append((rising_crossings(time, wave - vdd / 2), rising_crossings(time, vdd / 2 - wave)))
        except MeasureError as error:
            raise MeasureError(f"out{k}: {error}") from None
    return edges


def edge_delays(edges, inputs, reference):
    """Delay of each edge from the input edge that brings it nearest to reference, with that
    input edge's index."""
    edges = np.asarray(edges, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.size < 2 or np.any(np.diff(inputs) <= 0) or not np.all(np.isfinite(edges)):
        raise MeasureError("input edges or tap edges are garbled")
    index = np.clip(np.searchsorted(inputs, edges - reference), 1, inputs.size - 1)
    nearer = np.abs(edges - inputs[index - 1] - reference) < np.abs(edges - inputs[index] - reference)
    index = np.where(nearer, index - 1, index)
    return edges - inputs[index], index


def step_displacement(edges, inputs, step, settled=BANK_SETTLED_EDGES, spread_ps=None):
    """Largest distance (s) of one tap's edges in [step.start, step.end) outside the interval
    between its settled delays before and after the step.

    A delay is taken from the input edge of the same cycle. An input cycle that lost its edge,
    or holds two, counts as a displacement of a whole period.
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < step.start]
    after = edges[(edges >= step.start) & (edges < step.end)]
    if before.size < settled or after.size < settled + 1:
        raise MeasureError(f"too few edges on one side of the step at {step.start * 1e9:.3f} ns")
    earlier = np.asarray(inputs, dtype=float)
    earlier = earlier[earlier <= before[-1]]
    if earlier.size == 0:
        raise MeasureError("a tap edge comes before the first input edge")
    reference = before[-1] - earlier[-1]

    old, old_index = edge_delays(before[-settled:], inputs, reference)
    new, new_index = edge_delays(after, inputs, reference)
    spread = (BANK_SETTLED_SPREAD_PS if spread_ps is None else spread_ps) * 1e-12
    for name, settled_delays in (("before", old), ("after", new[-settled:])):
        if np.ptp(settled_delays) > spread:
            raise MeasureError(f"the tap has not settled {name} the step at {step.start * 1e9:.3f} ns "
                               f"({np.ptp(settled_delays) * 1e12:.2f} ps apart)")
    low, high = sorted((old[-1], new[-1]))
    outside = float(np.max(np.maximum(0.0, np.maximum(low - new, new - high))))
    cycles = np.concatenate([old_index[-1:], new_index])
    if np.any(np.diff(cycles) != 1):
        outside = max(outside, step.period)
    return outside


def narrowest_pulse(rises, falls, start, stop):
    """Narrowest high or low pulse (s) that ends in [start, stop).

    A pulse that ends after stop belongs to the step at stop, which can cut it short.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    edges = np.concatenate([rises, falls])
    order = np.argsort(edges)
    edges, rising = edges[order], np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    if not np.all(np.isfinite(edges)) or np.any(rising[1:] == rising[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    widths = np.diff(edges)
    inside = (edges[1:] >= start) & (edges[1:] < stop)
    if not inside.any():
        raise MeasureError(f"no whole pulse between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(widths[inside].min())


def bank_step_figures(edges, inputs, step):
    """Displacement (ps) and narrowest pulse (% of the period) of one step at every output, with the
    worst of each and its output. edges holds (rises, falls) of out0 to out8."""
    if len(edges) != OUTPUTS:
        raise MeasureError(f"edges of {len(edges)} outputs, not {OUTPUTS}")
    displacements, pulses = [], []
    for k, (rises, falls) in enumerate(edges):
        try:
            displacements.append(max(step_displacement(rises, inputs, step),
                                     step_displacement(falls, inputs, step)) * 1e12)
            pulses.append(100 * narrowest_pulse(rises, falls, step.start, step.end) / step.period)
        except MeasureError as error:
            raise MeasureError(f"out{k}, step {step.coarse_from} to {step.coarse_to}: {error}") from None
    worst, narrow = int(np.argmax(displacements)), int(np.argmin(pulses))
    return {"displacement_ps": displacements[worst], "worst_tap": worst,
            "min_pulse_pct": pulses[narrow], "pulse_tap": narrow,
            "displacements_ps": displacements, "pulses_pct": pulses}


def bank_step_plan(steps, hold=BANK_STEP_HOLD, start_cycles=BANK_STEP_START_CYCLES, fine=BANK_STEP_FINE):
    """Code schedule for a list of measured steps (coarse_from, coarse_to, moment_ps, period_ps).

    Each code is held for hold periods of its step's input period. A step whose coarse_from is
    not the code before is entered by a jump, held like a step but not measured. Every code
    change falls moment_ps after an input rising edge. Returns the schedule [(time_s, coarse,
    fine)], the measured BankSteps, the period schedule and the stop time.
    """
    if not steps or hold < BANK_SETTLED_EDGES + 1:
        raise MeasureError("bank steps need a step and a hold of three periods or more")
    holds, code = [], steps[0][0]
    for coarse_from, coarse_to, moment, period in steps:
        if not (0 <= coarse_from <= 63 and 0 <= coarse_to <= 63 and coarse_from != coarse_to
                and 0 <= moment < period):
            raise MeasureError(f"step {coarse_from} to {coarse_to} at {moment} ps is not a step within a period")
        if coarse_from != code:
            holds.append((coarse_from, moment, period, None))
        holds.append((coarse_to, moment, period, coarse_from))
        code = coarse_to

    first = steps[0][3] * 1e-12
    edge = first / 5 + start_cycles * first
    schedule, periods, changes = [(0.0, steps[0][0], fine)], [(0.0, steps[0][3])], []
    for coarse, moment, period, coarse_from in holds:
        if period != periods[-1][1]:
            # a period segment starts just ahead of the edge that takes it, never after it
            periods.append((edge - 1e-12, period))
        change = edge + (moment - CODE_EDGE_PS / 2) * 1e-12
        schedule.append((change, coarse, fine))
        changes.append((change, coarse_from, coarse, period * 1e-12))
        edge += hold * period * 1e-12
    stop = edge + (holds[-1][1] - CODE_EDGE_PS / 2) * 1e-12
    ends = [change for change, *_ in changes[1:]] + [stop]
    measured = [BankStep(coarse_from, coarse, change, end, period)
                for (change, coarse_from, coarse, period), end in zip(changes, ends) if coarse_from is not None]
    return schedule, measured, periods, stop + 10e-12


def read_outputs(setup, name):
    """Buffer outputs of the last line run, kept as NAME_out.dat; returns time and out0 to out8."""
    path = setup.folder / f"{name}_out.dat"
    try:
        data = np.loadtxt((setup.folder / "line_out.dat").replace(path))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * OUTPUTS or len(data) < 100:
        raise MeasureError(f"{path} has {data.shape} values, not the written columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(OUTPUTS)]


def run_bank_steps(setup, name, steps, hold=BANK_STEP_HOLD, keep_errors=False):
    """Simulate the steps of bank_step_plan in one run and measure each.

    Returns rows (BankStep, figures) where figures is bank_step_figures' dict, or None for a
    step whose codes did not pass a whole edge in the hold before or after it at its period.
    With keep_errors a step that can't be measured gets its error's text instead of failing.
    """
    schedule, measured, periods, stop = bank_step_plan(steps, hold)
    time, _, waves, vddl, _ = simulate(setup, name, schedule, stop, periods)
    outs_time, outs = read_outputs(setup, name)
    vdd = float(sim.corner_params(setup.corner)[1])
    edges = output_edges(outs_time, outs, vdd)
    inputs = np.array([edge for edge, _ in clock_edges(stop, periods)])
    rows = []
    for step in measured:
        try:
            full_swing(time, waves, vddl, step.start - 1.5 * step.period, step.start)
            full_swing(time, waves, vddl, step.end - 1.5 * step.period, step.end)
        except MeasureError:
            rows.append((step, None))
            continue
        try:
            rows.append((step, bank_step_figures(edges, inputs, step)))
        except MeasureError as error:
            if not keep_errors:
                raise
            rows.append((step, str(error)))
    return rows


def measure_bank_steps(setup, name, steps, hold=BANK_STEP_HOLD, keep_errors=False):
    """run_bank_steps, with every step that lost an edge run again at the next slower input.

    Returns the rows in the order of steps; a step lost even at the slowest input keeps None.
    """
    rows = run_bank_steps(setup, name, steps, hold, keep_errors)
    for period in (SLOW_PERIOD_PS, SLOWEST_PERIOD_PS):
        lost = [index for index, (step, found) in enumerate(rows) if found is None and round(step.period * 1e12) < period]
        if not lost:
            break
        again = run_bank_steps(setup, f"{name}_{period:g}",
                               [(*steps[index][:3], period) for index in lost], hold, keep_errors)
        for index, row in zip(lost, again):
            rows[index] = row
    return rows


def bank_boundary_steps(lost=None, lost_slow=None, moment=BANK_STEP_MOMENT_PS, boundaries=BANK_BOUNDARIES):
    """Steps up and down across each boundary, each at the fastest input that its codes pass.

    lost and lost_slow are the first fine-0 codes that lose their edge at 2 and 1 GHz (None
    where none does), as coarse_sweeps finds them.
    """
    steps = []
    for low, high in boundaries:
        period = PERIOD_PS if lost is None or high < lost else \
            SLOW_PERIOD_PS if lost_slow is None or high < lost_slow else SLOWEST_PERIOD_PS
        steps += [(low, high, moment, period), (high, low, moment, period)]
    return steps


def bank_step_table(rows, out=print):
    """One printed line a step: boundary, direction, displacement with its tap, narrowest pulse with its tap."""
    out("* bank step   dir    displacement  tap   narrowest pulse  tap")
    for step, found in rows:
        boundary = f"{min(step.coarse_from, step.coarse_to)}-{max(step.coarse_from, step.coarse_to)}"
        if found is None or isinstance(found, str):
            out(f"* {boundary:>9}   {step.direction:<4}   {found or f'lost an edge at {step.period * 1e12:g} ps'}")
            continue
        out(f"* {boundary:>9}   {step.direction:<4}   {found['displacement_ps']:9.2f} ps  out{found['worst_tap']}"
            f"   {found['min_pulse_pct']:10.2f} %     out{found['pulse_tap']}")


def bank_step_worst(rows):
    """bank_step_gated_displacement_ps and bank_step_gated_min_pulse_pct over the rows; a lost step
    fails. The binary bank steps only while the outputs are gated, so these gate nothing."""
    lost = [(step.coarse_from, step.coarse_to) for step, found in rows if found is None]
    if lost or not rows:
        raise MeasureError(f"bank steps {lost or 'none'} passed no whole edge at their period")
    return {"bank_step_gated_displacement_ps": max(found["displacement_ps"] for _, found in rows),
            "bank_step_gated_min_pulse_pct": min(found["min_pulse_pct"] for _, found in rows)}


def bank_steps(setup, lost=None, lost_slow=None):
    """The bank-step figures and their CPU time, with the table printed."""
    spent = sim.cpu_minutes()
    rows = measure_bank_steps(setup, "line_bank_steps", bank_boundary_steps(lost, lost_slow))
    bank_step_table(rows)
    result = bank_step_worst(rows)
    result["bank_step_gated_cpu_s"] = (sim.cpu_minutes() - spent) * 60
    return result


# Tracking element

# The logic's placement parameters are read from the RTL's defaults. Where the RTL does not carry
# one yet, its stand-in here is used, and the bench prints which.
RTL_LOGIC = ROOT / "rtl" / "cacsam_logic.sv"
LOGIC_STAND_INS = {"DAC_CEILING": 640, "PLACE_TARGET": 512, "PLACE_STEP": 64, "STEP_BACK": 2}
# Values given with --logic, to try the logic's parameters on the line before the RTL takes them
LOGIC_OVERRIDES = {}

# Tracking starts at fine mid, and the ceiling and the span are read there too.
ELEMENT_FINE = 64
CEILING_GRID = 32
# From the bench's initial state the line took about ten periods to reach its full swing with the
# element high and the line well past T (ss, coarse 0, DAC 832, 688 ps), so runs that look for the
# ceiling, or hold the element at it, start for twelve.
CEILING_START_CYCLES = 12
CEILING_RETRIES = 3
PLACEMENT_RETRIES = 3

# Ends of the specification's ranges, for the drift that the span must cover
SUPPLY_RANGE_V = (0.665, 0.735)
TEMPERATURE_RANGE_C = (-40.0, 105.0)
# A drift under half a picosecond needs no span, and its ratio prints as the cap.
DRIFT_FLOOR_PS = 0.5
RATIO_CAP = 99.0

# DAC steps with the fast path open: each code held for 4 ns, a small part of the slow path's
# time constant, with the step at the bank steps' moment
DAC_STEP_HOLD_PS = 4000.0
DAC_CARRY = (511, 512)
# The delay before a step is a line through this many edges, which carries the line's own slow
# settling through the hold. At ss the falling output edges still crept by 1.5 ps from the 10th to
# the 30th period after the start while vtrkp and vtrkn stood within 0.1 mV, and at the 12th
# period the creep still bent too much for a straight line over a hold, so the first step comes
# 24 periods after the start.
DAC_TREND_EDGES = 6
DAC_STEP_START_CYCLES = 24


def logic_parameters(path=RTL_LOGIC, stand_ins=None):
    """The placement parameters' defaults in the logic's RTL as {name: (value, source)}, source
    "rtl" or "stand-in" where the RTL has no such parameter. A parameter whose default is not a
    plain number fails."""
    stand_ins = LOGIC_STAND_INS if stand_ins is None else stand_ins
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the logic's parameters: {error}") from None
    found = {}
    for name, value in stand_ins.items():
        if name in LOGIC_OVERRIDES:
            found[name] = (LOGIC_OVERRIDES[name], "option")
            continue
        match = re.search(rf"(?m)^\s*parameter\b[^=;]*\b{name}\s*=\s*([^,;)\s]+)", text)
        if match is None:
            found[name] = (value, "stand-in")
            continue
        number = re.fullmatch(r"(?:\d*'[dD])?(\d+)", match[1].replace("_", ""))
        if number is None:
            raise MeasureError(f"the logic's {name} defaults to {match[1]!r}, not a number")
        found[name] = (int(number[1]), "rtl")
    return found


@dataclasses.dataclass
class Placement:
    """Where the logic leaves the element: the coarse code and DAC code at the end of the
    placement, the coarse code that tracking starts from, and each (dac, coarse) step."""
    coarse: int
    dac: int
    track_coarse: int
    steps: list


def place(first_band, past, params):
    """The logic's placement, one DAC step at a time.

    first_band is the first coarse code with D > T at fine 0 and DAC 0, and past(coarse, dac)
    tells whether D > T there at fine 0. The DAC rises by PLACE_STEP toward PLACE_TARGET (never
    above DAC_CEILING), and after each step the coarse code comes down while D > T still holds
    one code lower, until the DAC reaches its target or the coarse code reaches 0. Tracking
    starts STEP_BACK codes lower.
    """
    step, target, ceiling, back = (params[name] for name in ("PLACE_STEP", "PLACE_TARGET", "DAC_CEILING", "STEP_BACK"))
    if step < 1 or not 0 <= first_band <= 63:
        raise MeasureError(f"no placement from band {first_band} in steps of {step}")
    limit = min(target, ceiling)
    coarse, dac, steps = first_band, 0, []
    while dac < limit and coarse > 0:
        dac = min(dac + step, limit)
        while coarse > 0 and past(coarse - 1, dac):
            coarse -= 1
        steps.append((dac, coarse))
    return Placement(coarse, dac, max(coarse - back, 0), steps)


def placement_codes(params):
    """The DAC codes that the placement steps through, in order."""
    step, limit = params["PLACE_STEP"], min(params["PLACE_TARGET"], params["DAC_CEILING"])
    if step < 1 or limit < 1:
        return []
    return sorted({min(step * k, limit) for k in range(1, -(-limit // step) + 1)})


def final_dac(codes, past_at_zero):
    """The DAC code where the placement stops: the first code of the sequence at which coarse 0
    is past the period, or its last code. past_at_zero(dac) must rise with the code, so the
    search halves the sequence and asks about a few codes only."""
    if not codes:
        raise MeasureError("the placement has no DAC step")
    if not past_at_zero(codes[-1]):
        return codes[-1]
    low, high = -1, len(codes) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if past_at_zero(codes[middle]):
            high = middle
        else:
            low = middle
    return codes[high]


def first_past_measured(delays, period_ps):
    """Lowest coarse code with a delay past the period, from measured (coarse, delay) at one DAC
    code, when the measurements settle it: that code is past and the one below is not (or it is
    code 0). Returns None where they do not settle it. A lost code (None) counts as past."""
    known = dict(delays)
    past = sorted(c for c, d in known.items() if d is None or d > period_ps)
    for coarse in past:
        if coarse == 0 or (coarse - 1 in known and known[coarse - 1] is not None and known[coarse - 1] <= period_ps):
            return coarse
    return None


def nearest_coarse(delays, period_ps, top=63):
    """The coarse code whose delay lies nearest the period, from measured (coarse, delay) at one DAC
    code and fine code, when the measurements settle it: the period lies between two neighbouring
    measured codes, or beyond the lowest or highest code of the range. Returns None where they do
    not. A lost code (None) reads as far past the period, so it is never nearer than a measured one
    below the period, and a lost code next to the crossing is returned as the nearest."""
    known = dict(delays)
    if not known:
        return None
    codes = sorted(known)
    reading = {c: (np.inf if known[c] is None else known[c]) for c in codes}
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and reading[low] <= period_ps <= reading[high]:
            if known[high] is None:
                return high
            return low if period_ps - reading[low] <= reading[high] - period_ps else high
    if codes[0] == 0 and reading[0] >= period_ps:
        return 0
    if codes[-1] == top and reading[top] <= period_ps:
        return top
    return None


def highest_passing(passes, start, top=DAC_TOP, grid=CEILING_GRID):
    """Highest DAC code that passes, on a grid of codes (multiples of grid, start and top), from a
    test that passes below some code and fails above it. start is tried first, then top, then
    the grid is halved between the last code that passed and the first that failed. Code 0 is
    taken to pass. Returns the highest passing code and the lowest failing one (None when top
    passes)."""
    if not 0 <= start <= top:
        raise MeasureError(f"the search starts at {start}, outside 0 to {top}")
    codes = sorted({*range(0, top + 1, grid), start, top})
    tried = {0: True}

    def test(code):
        if code not in tried:
            tried[code] = bool(passes(code))
        return tried[code]

    if test(start) and test(top):
        return top, None
    low = max(code for code, passed in tried.items() if passed)
    high = min(code for code, passed in tried.items() if not passed)
    while True:
        between = [code for code in codes if low < code < high]
        if not between:
            return low, high
        middle = between[len(between) // 2]
        if test(middle):
            low = middle
        else:
            high = middle


def drift_to_ends(ps_per_mv, ps_per_c, vdd, temperature, supply_range=SUPPLY_RANGE_V,
                  temperature_range=TEMPERATURE_RANGE_C):
    """Largest delay change up and down (both >= 0, ps) from the corner to the corners of the
    supply and temperature ranges, from the delay's sensitivities."""
    changes = [ps_per_mv * (supply - vdd) * 1e3 + ps_per_c * (end - temperature)
               for supply in supply_range for end in temperature_range]
    return max(0.0, max(changes)), max(0.0, -min(changes))


def span_ratio(span_ps, drift_ps, floor=DRIFT_FLOOR_PS, cap=RATIO_CAP):
    """A span over the drift that it must cover, capped; no drift at all reads as the cap."""
    if span_ps is None or drift_ps is None or drift_ps < 0:
        raise MeasureError("a span ratio needs a span and a drift")
    if drift_ps < floor:
        return cap
    return float(min(cap, max(0.0, span_ps) / drift_ps))


def window_mean(time, value, start, stop):
    """Mean of a wave over [start, stop], which removes its ripple when the window is a period."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"the wave does not span {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def tap_duty(time, wave, start, stop):
    """Fraction of [start, stop] in which a differential tap is above zero."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10 or stop <= start:
        raise MeasureError("too few points in the duty window")
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, wave) > 0))


@dataclasses.dataclass
class ElementPoint:
    """One code held in an element run: delay (None where no edge crossed the line), whether every
    tap and mid node kept 90% of its swing, the narrowest output pulse in % of the period (None
    where an output had no whole pulse), the lowest and highest tap duty in %, and vddl."""
    dac: int
    coarse: int
    fine: int
    period_ps: float
    delay_ps: float
    swing: bool
    pulse_pct: float
    duty_pct: tuple
    vddl: float


def window_points(time, taps, waves, vddl, edges, dac, steps, windows):
    """The ElementPoints of the windows of one run, from its waves and output edges."""
    points = []
    for (coarse, fine, period_ps, _), (first, last) in zip(steps, windows):
        period = period_ps * 1e-12
        try:
            full_swing(time, waves, vddl, first, last)
            swing = True
        except MeasureError:
            swing = False
        try:
            delay = line_delay(taps, first, last) * 1e12
        except MeasureError:
            delay = None
        try:
            pulse = min(narrowest_pulse(rises, falls, first, last) for rises, falls in edges) / period * 100
        except MeasureError:
            pulse = None
        duties = [100 * tap_duty(time, waves[:, k], last - period, last) for k in range(1, 9)]
        inside = (time >= first) & (time <= last)
        points.append(ElementPoint(dac, coarse, fine, period_ps, delay, swing, pulse, (min(duties), max(duties)),
                                   float(np.mean(vddl[inside]))))
    return points


class ElementRuns:
    """Runs of the line at one DAC code each, the DAC's fast path closed and its nodes started at
    the code's level, at one input period, supply shift and temperature. Every measured point is
    kept, and the CPU time of the runs is summed."""

    def __init__(self, setup, period_ps=None, prefix="line_element", shift=0.0, temperature=None):
        self.setup = setup
        self.period_ps = PERIOD_PS if period_ps is None else period_ps
        self.prefix = prefix
        self.shift = shift
        self.temperature = temperature
        self.points = []
        self.runs = 0
        self.cpu_s = 0.0
        self.edges = None
        self.record = None

    def measure(self, dac, codes, cycles=BAND_CYCLES, period_ps=None, start_cycles=BAND_START_CYCLES):
        """Hold each (coarse, fine) of codes in turn at the DAC code and return their points."""
        period_ps = self.period_ps if period_ps is None else period_ps
        steps = [(coarse, fine, period_ps, cycles) for coarse, fine in codes]
        starts, windows, periods, stop = step_windows(steps, start_cycles)
        schedule = [(0.0, *codes[0])] + [(begin, coarse, fine) for begin, (coarse, fine) in zip(starts, codes)]
        name = f"{self.prefix}_{self.runs}"
        spent = sim.cpu_minutes()
        time, taps, waves, vddl, current = simulate(self.setup, name, schedule, stop, periods,
                                                    temperature=self.temperature, dac=dac, shift=self.shift)
        outs_time, outs = read_outputs(self.setup, name)
        vdd = float(sim.corner_params(self.setup.corner)[1]) + self.shift
        edges = output_edges(outs_time, outs, vdd)
        self.edges = (edges, np.array([edge for edge, _ in clock_edges(stop, periods)]))
        self.record = (time, current, windows[-1])
        self.runs += 1
        points = window_points(time, taps, waves, vddl, edges, dac, steps, windows)
        self.cpu_s += (sim.cpu_minutes() - spent) * 60
        self.points += points
        return points

    def delays(self, dac, fine, period_ps=None):
        """Measured (coarse, delay) at one DAC code, fine code and period, the latest of each coarse."""
        period_ps = self.period_ps if period_ps is None else period_ps
        return sorted({p.coarse: p.delay_ps for p in self.points
                       if p.dac == dac and p.fine == fine and p.period_ps == period_ps}.items())

    def point(self, dac, coarse, fine, period_ps=None):
        period_ps = self.period_ps if period_ps is None else period_ps
        found = [p for p in self.points if (p.dac, p.coarse, p.fine, p.period_ps) == (dac, coarse, fine, period_ps)]
        return found[-1] if found else None


def bracket_codes(delays, period_ps, guess, top=63, step_ps=None):
    """Coarse codes to measure next so that the period falls between two neighbouring measured
    codes: the codes of guess that lie on the period's side of every measured code (else the two
    next to them), the codes between the nearest two on either side of it, or guess where
    nothing is measured yet. Between two measured codes the two codes next to the interpolated
    crossing are taken. With step_ps, the coarse step near the period, the two codes next to
    the measured ones on one side are instead those the step puts on either side of the period."""
    below = [c for c, d in delays if d is not None and d <= period_ps]
    above = [c for c, d in delays if d is None or d > period_ps]
    known = dict(delays)
    if not below and not above:
        codes = guess
    elif not below:
        low = min(above)
        jump = int(np.ceil((known[low] - period_ps) / step_ps)) if step_ps and known[low] is not None else 1
        codes = [c for c in guess if c < low] or [low - jump - 1, low - jump]
    elif not above:
        high = max(below)
        jump = int(np.ceil((period_ps - known[high]) / step_ps)) if step_ps else 1
        codes = [c for c in guess if c > high] or [high + jump, high + jump + 1]
    else:
        low, high = max(below), min(above)
        if known[high] is None:
            codes = list(range(low + 1, high))[:2]
        else:
            crossing = low + (period_ps - known[low]) / (known[high] - known[low]) * (high - low)
            codes = [c for c in (int(np.floor(crossing)), int(np.floor(crossing)) + 1) if low < c < high] \
                or list(range(low + 1, high))[:2]
    return sorted({c for c in codes if 0 <= c <= top} - {c for c, _ in delays})


def dac0_reference(base, fine_offset):
    """DAC-0 delay of (coarse, fine) for a prediction: the DAC-0 curve base [(coarse, delay)] at
    fine 0, raised by fine_offset at fine mid, and None at any other fine code."""
    codes, delays = np.array([(c, d) for c, d in base if d is not None], dtype=float).T

    def reference(coarse, fine):
        level = float(np.interp(coarse, codes, delays))
        return level if fine == 0 else level + fine_offset if fine == ELEMENT_FINE else None
    reference.codes = [int(code) for code in codes]
    return reference


def coarse_step_near(reference, codes):
    """The DAC-0 reference's mean coarse step a code over its measured codes around codes."""
    measured = reference.codes
    middle = int(np.mean(codes)) if codes else 0
    low = max([c for c in measured if c <= middle], default=measured[0])
    high = min([c for c in measured if c > middle], default=measured[-1])
    if high <= low:
        low, high = measured[0], measured[-1]
    return max((reference(high, 0) - reference(low, 0)) / (high - low), 1e-3)


def element_added(runs, dac, reference):
    """The element's added delay at a DAC code, for a prediction: the mean over the points measured
    at it, else interpolated over the DAC codes measured so far (0 at DAC 0), and carried on at
    the last slope above them."""
    known = {0: 0.0}
    for code in sorted({p.dac for p in runs.points} - {0}):
        pairs = [p.delay_ps - reference(p.coarse, p.fine) for p in runs.points
                 if p.dac == code and p.delay_ps is not None and reference(p.coarse, p.fine) is not None]
        if pairs:
            known[code] = float(np.mean(pairs))
    if dac in known:
        return known[dac]
    codes = np.array(sorted(known))
    values = np.array([known[c] for c in codes])
    if dac > codes[-1] and len(codes) > 1:
        slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
        return float(values[-1] + max(slope, 0.0) * (dac - codes[-1]))
    return float(np.interp(dac, codes, values))


def predicted_first_past(reference, added, period_ps, fine=0):
    """First coarse code past the period predicted from the DAC-0 reference raised by added ps, and
    the code below it."""
    curve = [(c, reference(c, fine) + added) for c in reference.codes]
    guess = first_past(curve, period_ps) if curve[-1][1] > period_ps else 63
    return [c for c in (guess - 1, guess) if c >= 0]


def element_placement(runs, first_band, reference, params, period_ps=None):
    """The logic's placement on this line, from runs at the DAC codes that it needs.

    The DAC stops at the first code of its sequence at which coarse 0 is past the period, or at
    the end of the sequence, and the coarse code comes down to the lowest code past the period
    at that DAC code. That is where the step-by-step placement (place) ends too, because the
    delay rises with both codes. The fine codes of the band sweep are measured at the tracking
    coarse code. Returns the Placement and that fine curve [(fine, delay)].
    """
    period_ps = runs.period_ps if period_ps is None else period_ps
    codes = placement_codes(params)
    back = params["STEP_BACK"]
    if first_band == 0 or not codes:
        runs.measure(0, [(0, fine) for fine in LINE_BAND_FINE_CODES], period_ps=period_ps)
        return Placement(0, 0, 0, []), fine_curve(runs, 0, 0, period_ps)

    def past_at_zero(dac):
        point = runs.point(dac, 0, 0, period_ps)
        if point is None:
            point = runs.measure(dac, [(0, 0)], cycles=PROBE_CYCLES, period_ps=period_ps)[0]
        return point.delay_ps is None or point.delay_ps > period_ps

    dac = final_dac(codes, past_at_zero)
    for attempt in range(PLACEMENT_RETRIES + 2):
        coarse = first_past_measured(runs.delays(dac, 0, period_ps), period_ps)
        if coarse is not None:
            coarse = min(coarse, first_band)
            track = max(coarse - back, 0)
            if all(runs.point(dac, track, fine, period_ps) for fine in LINE_BAND_FINE_CODES):
                break
            checks = []
        elif attempt > PLACEMENT_RETRIES:
            continue
        else:
            guess = predicted_first_past(reference, element_added(runs, dac, reference), period_ps)
            checks = bracket_codes(runs.delays(dac, 0, period_ps), period_ps, guess, step_ps=coarse_step_near(reference, guess))
            track = max(min(checks + [first_band]) + 1 - back, 0) if checks else max(first_band - back, 0)
        fines = [(track, fine) for fine in LINE_BAND_FINE_CODES if runs.point(dac, track, fine, period_ps) is None]
        runs.measure(dac, [(c, 0) for c in checks] + fines, period_ps=period_ps)
    else:
        raise MeasureError(f"the placement's coarse code at DAC {dac} is not settled after {PLACEMENT_RETRIES} runs")
    steps = [(code, runs.point(code, 0, 0, period_ps).delay_ps) for code in codes
             if code <= dac and runs.point(code, 0, 0, period_ps) is not None]
    return Placement(coarse, dac, track, steps), fine_curve(runs, dac, track, period_ps)


def fine_curve(runs, dac, coarse, period_ps):
    """(fine, delay) measured at a DAC code and coarse code, every fine code of the band sweep."""
    found = [runs.point(dac, coarse, fine, period_ps) for fine in LINE_BAND_FINE_CODES]
    if any(p is None for p in found):
        raise MeasureError(f"the fine codes at coarse {coarse}, DAC {dac} were not all measured")
    return [(p.fine, p.delay_ps) for p in found]


def swing_at_period(runs, dac, reference, period_ps=None):
    """Whether the line keeps its swing at a DAC code with the coarse code that brings it nearest
    the period at fine mid, and that point. The coarse codes are predicted from the DAC-0
    reference and the element's added delay measured so far, and more are measured until the
    nearest one is settled."""
    period_ps = runs.period_ps if period_ps is None else period_ps
    for attempt in range(CEILING_RETRIES + 1):
        measured = runs.delays(dac, ELEMENT_FINE, period_ps)
        nearest = nearest_coarse(measured, period_ps)
        if nearest is not None:
            point = runs.point(dac, nearest, ELEMENT_FINE, period_ps)
            return point.swing and point.delay_ps is not None, point
        if attempt == CEILING_RETRIES:
            break
        guess = predicted_first_past(reference, element_added(runs, dac, reference), period_ps, ELEMENT_FINE)
        codes = bracket_codes(measured, period_ps, guess, step_ps=coarse_step_near(reference, guess))
        if not codes:
            break
        runs.measure(dac, [(c, ELEMENT_FINE) for c in codes], period_ps=period_ps, start_cycles=CEILING_START_CYCLES)
    raise MeasureError(f"no coarse code settles nearest the period at DAC {dac}")


# Sensitivities with the DAC on the line's supply

def element_sensitivity(setup, name, dac, codes, period_ps=None):
    """Delay change per mV of vdd and per degree C at a DAC code, with the DAC on the moved supply.

    A supply drift is far slower than the DAC's time constant, so the DAC's levels follow it,
    and each supply and temperature gets a run of its own with the DAC started at its level
    there. The last of codes [(coarse, fine)] is the point of the sensitivity; the nominal run
    also holds the others before it. Returns the nominal points, delay_ps, ps_per_mv, ps_per_c,
    power_mw at the point, and the runs' CPU seconds.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    delta = DRIFT_VDD_MV * 1e-3
    temperature = float(sim.corner_params(setup.corner)[2])
    moved = -DRIFT_TEMP_C if temperature > 85 else DRIFT_TEMP_C
    nominal = ElementRuns(setup, period_ps, f"{name}_nominal")
    points = nominal.measure(dac, codes)
    time, current, (first, last) = nominal.record
    others = {}
    for key, shift, warm in (("low", -delta, None), ("high", delta, None), ("temp", 0.0, temperature + moved)):
        runs = ElementRuns(setup, period_ps, f"{name}_{key}", shift=shift, temperature=warm)
        others[key] = runs.measure(dac, codes[-1:])[0].delay_ps
        nominal.cpu_s += runs.cpu_s
    point = points[-1]
    if point.delay_ps is None or others["temp"] is None:
        raise MeasureError(f"{name}: no edge passes the line at coarse {point.coarse}, fine {point.fine}, DAC {dac}")
    vdd = float(sim.corner_params(setup.corner)[1])
    return {"points": points, "delay_ps": point.delay_ps,
            "ps_per_mv": sensitivity(others["low"], others["high"], DRIFT_VDD_MV),
            "ps_per_c": (others["temp"] - point.delay_ps) / moved,
            "power_mw": average_power(time, current, vdd, last - 2 * period_ps * 1e-12, last) * 1e3,
            "cpu_s": nominal.cpu_s}


# DAC steps with the fast path open

def dac_step_plan(steps, period_ps=None, hold_ps=DAC_STEP_HOLD_PS, start_cycles=DAC_STEP_START_CYCLES,
                  moment_ps=BANK_STEP_MOMENT_PS):
    """DAC schedule of a run of chained code steps [(code_from, code_to)], the first code held from
    the start for start_cycles periods and each later code for hold_ps. Every change falls
    moment_ps after an input rising edge. Returns the schedule [(time_s, code)], the measured
    steps [(code_from, code_to, start_s, end_s)] and the stop time."""
    period_ps = PERIOD_PS if period_ps is None else period_ps
    cycles = int(round(hold_ps / period_ps))
    if not steps or cycles < BANK_SETTLED_EDGES + 1 or not 0 <= moment_ps < period_ps:
        raise MeasureError("DAC steps need a step, a hold of three periods or more and a moment within a period")
    period = period_ps * 1e-12
    edge = period / 5 + start_cycles * period
    schedule, measured, code = [(0.0, steps[0][0])], [], steps[0][0]
    for code_from, code_to in steps:
        if code_from != code or code_from == code_to:
            raise MeasureError(f"DAC step {code_from} to {code_to} does not follow code {code}")
        dac_bits(code_to)
        change = edge + (moment_ps - CODE_EDGE_PS / 2) * 1e-12
        schedule.append((change, code_to))
        measured.append([code_from, code_to, change])
        edge += cycles * period
        code = code_to
    stop = edge + (moment_ps - CODE_EDGE_PS / 2) * 1e-12
    ends = [start for *_, start in measured[1:]] + [stop]
    return schedule, [(a, b, start, end) for (a, b, start), end in zip(measured, ends)], stop + 10e-12


def settled_displacement(edges, inputs, start, end, shift_ps, period, trend_edges=DAC_TREND_EDGES):
    """Largest distance (s) of one output's edges in [start, end) outside the interval from its delay
    before the step to that delay moved by shift_ps, the step's settled shift.

    The delay before the step is a straight line through its last trend_edges edges ahead of it,
    carried on through the hold, so that the line's own slow settling from the bench's start
    counts against neither side. A lost or doubled cycle counts as a whole period.
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[edges < start]
    after = edges[(edges >= start) & (edges < end)]
    if before.size < trend_edges or after.size < BANK_SETTLED_EDGES:
        raise MeasureError(f"too few edges on one side of the DAC step at {start * 1e9:.3f} ns")
    earlier = np.asarray(inputs, dtype=float)
    earlier = earlier[earlier <= before[-1]]
    if earlier.size == 0:
        raise MeasureError("an output edge comes before the first input edge")
    reference = before[-1] - earlier[-1]
    old, old_index = edge_delays(before[-trend_edges:], inputs, reference)
    new, new_index = edge_delays(after, inputs, reference)
    slope, level = np.polyfit(before[-trend_edges:] - start, old, 1)
    trend = level + slope * (after - start)
    low = np.minimum(trend, trend + shift_ps * 1e-12)
    high = np.maximum(trend, trend + shift_ps * 1e-12)
    outside = float(np.max(np.maximum(0.0, np.maximum(low - new, new - high))))
    if np.any(np.diff(np.concatenate([old_index, new_index])) != 1):
        outside = max(outside, period)
    return outside


def last_delays(edges, inputs, references):
    """Delay (ps) of every output's last rising and falling edge from its own input edge, each
    taken from the input edge that brings it nearest its reference (s)."""
    found = []
    for (rises, falls), (rise_reference, fall_reference) in zip(edges, references):
        found.append(tuple(float(edge_delays(np.asarray(wave)[-1:], inputs, reference)[0][0]) * 1e12
                           for wave, reference in ((rises, rise_reference), (falls, fall_reference))))
    return found


def first_references(edges, inputs, before):
    """Delay (s) of every output's last rising and falling edge ahead of before, from the input edge
    of its cycle: the references that pair each edge with its own input edge."""
    references = []
    for rises, falls in edges:
        pair = []
        for wave in (rises, falls):
            wave = np.asarray(wave, dtype=float)
            wave = wave[wave < before]
            earlier = np.asarray(inputs)[np.asarray(inputs) <= wave[-1]] if wave.size else []
            if len(earlier) == 0:
                raise MeasureError("an output has no edge ahead of the first DAC step")
            pair.append(wave[-1] - earlier[-1])
        references.append(tuple(pair))
    return references


def dac_steps(setup, name, coarse, fine, steps, settled_runs, period_ps=None):
    """Code steps of the DAC with its fast path open, at one coarse and fine code, in one run.

    steps chain from the first code, which the run starts at. Every output edge in a step's hold
    is judged against the interval between its delay before the step and that delay moved by the
    step's settled shift, the difference between two runs held at the old and the new code with
    the same start (settled_runs, an ElementRuns), so that the line's own settling drops out.
    Returns rows
    (code_from, code_to, displacement_ps, worst output, narrowest pulse %, output, vtrkp move mV)
    and the CPU seconds.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    period = period_ps * 1e-12
    spent = sim.cpu_minutes()
    schedule, measured, stop = dac_step_plan(steps, period_ps)
    # The hold on vtrkp and vtrkn ends where a sweep's start does, long before the first step. Its
    # release moved vtrkn by about 1 mV within a period (tt, DAC 512), and that move must not
    # count against the step.
    time, _, waves, vddl, _ = simulate(setup, name, [(0.0, coarse, fine)], stop, period_ps, dac_schedule=schedule,
                                       release=(BAND_START_CYCLES + 0.2) * period)
    outs_time, outs = read_outputs(setup, name)
    vdd = float(sim.corner_params(setup.corner)[1])
    edges = output_edges(outs_time, outs, vdd)
    inputs = np.array([edge for edge, _ in clock_edges(stop, period_ps)])
    vtrkp = read_control(setup, name)
    references = first_references(edges, inputs, measured[0][2])
    settled = {}
    for code in sorted({code for step in steps for code in step}):
        settled_runs.measure(code, [(coarse, fine)], period_ps=period_ps)
        static_edges, static_inputs = settled_runs.edges
        settled[code] = last_delays(static_edges, static_inputs, references)
    rows = []
    for code_from, code_to, start, end in measured:
        full_swing(time, waves, vddl, start - 1.5 * period, start)
        displacements, pulses = [], []
        for k, (rises, falls) in enumerate(edges):
            rise_shift, fall_shift = (new - old for new, old in zip(settled[code_to][k], settled[code_from][k]))
            try:
                displacements.append(max(settled_displacement(rises, inputs, start, end, rise_shift, period),
                                         settled_displacement(falls, inputs, start, end, fall_shift, period)) * 1e12)
                pulses.append(100 * narrowest_pulse(rises, falls, start, end) / period)
            except MeasureError as error:
                raise MeasureError(f"out{k}, DAC step {code_from} to {code_to}: {error}") from None
        worst, narrow = int(np.argmax(displacements)), int(np.argmin(pulses))
        move = (window_mean(time, vtrkp, end - period, end) - window_mean(time, vtrkp, start - period, start)) * 1e3
        rows.append((code_from, code_to, displacements[worst], worst, pulses[narrow], narrow, move))
    return rows, (sim.cpu_minutes() - spent) * 60


def read_control(setup, name):
    """vtrkp of a line run, kept as NAME.dat."""
    try:
        data = np.loadtxt(setup.folder / f"{name}.dat")
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {name}.dat: {error}") from None
    if data.ndim != 2 or data.shape[1] != LINE_COLUMNS:
        raise MeasureError(f"{name}.dat has {data.shape} values, not the written columns")
    return data[:, VTRKP_COLUMN]


# The element's figures at one corner

def placement_note(params):
    """One note line naming the placement parameters and where each comes from."""
    return "* placement parameters: " + ", ".join(
        f"{name} {value}" + {"rtl": "", "stand-in": " (stand-in, not in the RTL yet)",
                             "option": " (given with --logic)"}[source]
        for name, (value, source) in params.items())


def element_bench(setup, base, band, band_curve, lock_fine0, period_ps=None, out=print):
    """The element's figures at the 2 GHz placement: the logic's placement on this line, the DAC
    ceiling with the line nearest T, the element's span from T at the tracking coarse code, the
    tap duty over the fine range there, the delay sensitivities placed and at DAC 0, the DAC's
    code steps with its fast path open, and the span against the drift to the ends of the ranges.

    base holds the DAC-0 curve [(coarse, delay)] at fine 0, which must settle the first code past
    the period, and band_curve the DAC-0 fine curve [(fine, delay)] at the band.
    """
    period_ps = PERIOD_PS if period_ps is None else period_ps
    spent = sim.cpu_minutes()
    found = logic_parameters()
    out(placement_note(found))
    params = {name: value for name, (value, _) in found.items()}
    ceiling_rtl = params["DAC_CEILING"]
    first_band = first_past_measured(base, period_ps)
    if first_band is None:
        raise MeasureError("the DAC-0 coarse curve does not settle the first code past the period")
    fine_offset = dict(band_curve)[ELEMENT_FINE] - dict(band_curve)[0]
    reference = dac0_reference(base, fine_offset)
    runs = ElementRuns(setup, period_ps)

    # placement
    placement, curve = element_placement(runs, first_band, reference, params, period_ps)
    track, dac = placement.track_coarse, placement.dac
    out(f"* placement: first band {first_band} at DAC 0, DAC " + ", ".join(
        f"{code} (coarse 0 {delay:.1f} ps)" for code, delay in placement.steps)
        + f"; stops at coarse {placement.coarse}, DAC {dac}; tracking from coarse {track}, fine {ELEMENT_FINE}")
    result = {"first_band": first_band, "place_coarse": placement.coarse, "place_dac": dac, "track_coarse": track}
    fines = [runs.point(dac, track, fine, period_ps) for fine in LINE_BAND_FINE_CODES]
    for point in fines:
        duty = "" if point.delay_ps is None else f"{point.delay_ps:.1f} ps, "
        pulse = "no whole output pulse" if point.pulse_pct is None else f"narrowest output pulse {point.pulse_pct:.2f} %"
        out(f"* placed, fine {point.fine}: {duty}tap duty {point.duty_pct[0]:.2f} to {point.duty_pct[1]:.2f} %, "
            f"{pulse}, swing {'kept' if point.swing else 'lost'}")
    if any(p.delay_ps is None or not p.swing for p in fines):
        raise MeasureError(f"the line loses its swing at the placement (coarse {track}, DAC {dac})")
    result["element_pulse_min_pct"] = min(p.pulse_pct for p in fines)
    result["element_duty_min_pct"] = min(p.duty_pct[0] for p in fines)
    result["element_duty_max_pct"] = max(p.duty_pct[1] for p in fines)
    result["placed_fine_range_ps"] = curve[-1][1] - curve[0][1]
    delays = [d for _, d in curve]
    if delays[0] <= period_ps <= delays[-1]:
        result["place_lock_fine"] = lock_fine(curve, period_ps)
    else:
        out(f"* the placed line spans {delays[0]:.1f} to {delays[-1]:.1f} ps over the fine range, so the loop moves "
            "the DAC before it locks")

    # ceiling, the span's top first
    guess = predicted_first_past(reference, element_added(runs, ceiling_rtl, reference), period_ps, ELEMENT_FINE)
    runs.measure(ceiling_rtl, sorted({(c, ELEMENT_FINE) for c in guess} | {(track, ELEMENT_FINE)}), period_ps=period_ps,
                 start_cycles=CEILING_START_CYCLES)
    ceiling, failed = highest_passing(lambda code: swing_at_period(runs, code, reference, period_ps)[0], ceiling_rtl)
    at_ceiling = swing_at_period(runs, ceiling, reference, period_ps)[1]
    out(f"* DAC ceiling {ceiling}" + (f" (code {failed} loses the swing)" if failed is not None else " (the top code)")
        + f": coarse {at_ceiling.coarse} at fine {ELEMENT_FINE}, {at_ceiling.delay_ps:.1f} ps, narrowest output pulse "
        f"{at_ceiling.pulse_pct:.2f} %; the logic's DAC_CEILING {ceiling_rtl} lies "
        + ("at or below it" if ceiling_rtl <= ceiling else "above it"))
    result.update({"dac_ceiling_code": ceiling, "dac_ceiling_margin_codes": ceiling - ceiling_rtl,
                   "dac_ceiling_coarse": at_ceiling.coarse, "dac_ceiling_delay_ps": at_ceiling.delay_ps,
                   "dac_ceiling_pulse_pct": at_ceiling.pulse_pct})

    # sensitivities, placed and at DAC 0; the DAC-0 run also gives the span's bottom
    placed = element_sensitivity(setup, "line_placed", dac, [(track, ELEMENT_FINE)], period_ps)
    lowest = element_sensitivity(setup, "line_lowest", 0, [(track, ELEMENT_FINE), (band, lock_fine0)], period_ps)
    bottom = lowest["points"][0]
    top = runs.point(ceiling_rtl, track, ELEMENT_FINE, period_ps)
    if top.delay_ps is None or not top.swing:
        top = runs.measure(ceiling_rtl, [(track, ELEMENT_FINE)], period_ps=SLOW_PERIOD_PS,
                           start_cycles=CEILING_START_CYCLES)[0]
        out(f"* at DAC_CEILING and coarse {track} the line loses its swing at {period_ps:g} ps, so the span's top "
            f"is taken at {SLOW_PERIOD_PS:g} ps")
    if top.delay_ps is None or bottom.delay_ps is None:
        raise MeasureError(f"no edge passes the line at coarse {track}, fine {ELEMENT_FINE} at DAC 0 or DAC_CEILING")
    below, above = period_ps - bottom.delay_ps, top.delay_ps - period_ps
    vdd, temperature = (float(value) for value in sim.corner_params(setup.corner)[1:3])
    slower, faster = drift_to_ends(placed["ps_per_mv"], placed["ps_per_c"], vdd, temperature)
    out(f"* span from T at coarse {track}, fine {ELEMENT_FINE}: {below:.1f} ps down to DAC 0 ({bottom.delay_ps:.1f} ps), "
        f"{above:.1f} ps up to DAC {ceiling_rtl} ({top.delay_ps:.1f} ps); drift to the ends of the ranges "
        f"{slower:.1f} ps slower, {faster:.1f} ps faster")
    result.update({
        "element_span_below_ps": below, "element_span_above_ps": above,
        "drift_slower_ps": slower, "drift_faster_ps": faster,
        "span_ratio_low": span_ratio(below, slower), "span_ratio_high": span_ratio(above, faster),
        "placed_delay_ps": placed["delay_ps"],
        "placed_delay_vdd_ps_per_mv": placed["ps_per_mv"], "placed_delay_temp_ps_per_c": placed["ps_per_c"],
        "lock_fine": lock_fine0, "lock_delay_ps": lowest["delay_ps"],
        "delay_vdd_ps_per_mv": lowest["ps_per_mv"], "delay_temp_ps_per_c": lowest["ps_per_c"],
        "line_power_mw": placed["power_mw"],
    })

    # DAC steps at the placement: one code up and back, and the largest carry down and back
    statics = ElementRuns(setup, period_ps, "line_dac_settled")
    steps = [(dac, dac + 1), (dac + 1, dac)] if dac < DAC_TOP else [(dac, dac - 1), (dac - 1, dac)]
    carry_low, carry_high = DAC_CARRY
    runs_of_steps = []
    if dac == carry_high:
        steps += [(carry_high, carry_low), (carry_low, carry_high)]
        runs_of_steps.append((track, steps))
    else:
        runs_of_steps.append((track, steps))
        nearest = swing_at_period(runs, carry_high, reference, period_ps)[1]
        runs_of_steps.append((nearest.coarse, [(carry_high, carry_low), (carry_low, carry_high)]))
    rows, step_cpu = [], 0.0
    for index, (coarse, chain) in enumerate(runs_of_steps):
        found, cpu = dac_steps(setup, f"line_dac_steps_{index}", coarse, ELEMENT_FINE, chain, statics, period_ps)
        rows += [(coarse, *row) for row in found]
        step_cpu += cpu
    out("* DAC step       coarse  displacement  output  narrowest pulse  output  vtrkp move")
    for coarse, code_from, code_to, moved, worst, pulse, narrow, vtrkp in rows:
        out(f"* {code_from:4d} to {code_to:4d}   {coarse:5d}   {moved:9.2f} ps   out{worst}   {pulse:11.2f} %   "
            f"out{narrow}   {vtrkp:+.3f} mV")
    moved, held = (statics.point(code, track, ELEMENT_FINE, period_ps) for code in (steps[0][1], dac))
    result.update({
        "bank_step_displacement_ps": max(row[3] for row in rows),
        "bank_step_min_pulse_pct": min(row[5] for row in rows),
        "dac_code_step_ps": (moved.delay_ps - held.delay_ps) * (1 if steps[0][1] > dac else -1),
        "dac_step_cpu_s": step_cpu,
    })

    # the element's added delay at every code measured, for the model
    added_table(runs.points + lowest["points"] + placed["points"] + statics.points, out)
    result["element_cpu_s"] = (sim.cpu_minutes() - spent) * 60
    return result


def added_table(points, out=print):
    """The element's added delay at every (coarse, fine) measured both at DAC 0 and at a DAC code."""
    zero = {(p.coarse, p.fine, p.period_ps): p.delay_ps for p in points if p.dac == 0 and p.delay_ps is not None}
    rows = sorted({(p.coarse, p.fine, p.dac, p.period_ps): p.delay_ps for p in points
                   if p.dac and p.delay_ps is not None and (p.coarse, p.fine, p.period_ps) in zero}.items())
    for (coarse, fine, dac, period), delay in rows:
        out(f"* element at DAC {dac}: coarse {coarse}, fine {fine}, {period:g} ps input: "
            f"{delay:.2f} ps, {delay - zero[(coarse, fine, period)]:+.2f} ps over DAC 0")


def full_coarse_sweep(corner, config=ROOT / "signoff" / "cacsam.toml"):
    """Whether the corner needs every coarse step: where the coarse_step row is judged, and at any
    corner or crossing outside the locked ones."""
    try:
        with open(config, "rb") as file:
            rows = [row for row in tomllib.load(file).get("spec", []) if row.get("name") == "coarse_step"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the coarse_step row: {error}") from None
    if len(rows) != 1:
        raise MeasureError(f"{config.name} holds {len(rows)} coarse_step rows, not one")
    judged = rows[0].get("corners")
    return judged is None or corner in judged or corner not in sim.corners()


def sparse_coarse(setup, period_ps=None, name="line_coarse"):
    """DAC-0 delays at fine 0 at a corner that judges no coarse step: a probe every eighth code,
    then the codes from three below the first one past the period up to it, in one run, so that
    the band's neighbouring steps come from one sweep. Returns [(coarse, delay)] of every code
    measured and the rows of the last run."""
    period_ps = PERIOD_PS if period_ps is None else period_ps
    probe, _ = sweep(setup, f"{name}_probe", [(code, 0) for code in SPARSE_CODES], COARSE_CYCLES, period_ps)
    delays = {coarse: delay for coarse, _, delay in probe}
    known = [(c, d) for c, d in delays.items() if d is not None]
    if not known:
        raise MeasureError(f"{name}_probe: no probe code passes an edge at {period_ps:g} ps")
    guess = first_past(known, period_ps) if max(d for _, d in known) > period_ps else 63
    for attempt in range(BAND_RETRIES + 1):
        codes = [(code, 0) for code in range(max(guess - 3, 0), guess + 1)]
        # At ss_0v665_105c and 2.2 GHz the dummy stage's mid node still missed its swing in the
        # first window after four periods (coarse 1), so these runs start for six like the band's.
        rows, _ = sweep(setup, f"{name}_band_{attempt}", codes, COARSE_CYCLES, period_ps, BAND_START_CYCLES)
        passed(rows, f"{name}_band_{attempt}")
        delays.update({coarse: delay for coarse, _, delay in rows})
        found = first_past_measured(sorted(delays.items()), period_ps)
        if found == guess:
            return sorted(delays.items()), rows
        guess = found if found is not None else first_past([(c, d) for c, d in delays.items() if d is not None],
                                                             period_ps)
    raise MeasureError(f"the first coarse code past {period_ps:g} ps moved on every attempt")


# The element at the ends of the ranges (make tracking-span)

def span_placement(setup, period_ps, params, name):
    """The logic's placement at one input period on this corner's line, from a DAC-0 probe at that
    period. Returns the placement, the fine curve at its tracking code, the DAC-0 curve and the runs."""
    base, _ = sparse_coarse(setup, period_ps, f"{name}_coarse")
    first_band = first_past_measured(base, period_ps)
    runs = ElementRuns(setup, period_ps, f"{name}_element")
    placement, curve = element_placement(runs, first_band, dac0_reference(base, 0.0), params, period_ps)
    return placement, curve, base, runs


def span_ceiling(runs, base, curve, start, period_ps=None):
    """The DAC ceiling with the line nearest the period at fine mid, from the runs of a placement,
    whose fine curve gives the offset of fine mid. Returns the ceiling, the first code that
    failed (None at the top) and the point at the ceiling."""
    offset = dict(curve)[ELEMENT_FINE] - dict(curve)[0]
    reference = dac0_reference(base, offset)
    period_ps = runs.period_ps if period_ps is None else period_ps
    ceiling, failed = highest_passing(lambda code: swing_at_period(runs, code, reference, period_ps)[0], start)
    return ceiling, failed, swing_at_period(runs, ceiling, reference, period_ps)[1]


def span_reach(setup, period_ps, codes, ceiling, name):
    """The delay range that the element and the fine range give at each coarse code: DAC 0 at
    fine 0 and DAC ceiling at fine 127, at one input period. A top whose swing is lost at the
    period is measured again at 1 GHz. Returns {coarse: (low_ps, high_ps, top_period_ps)}."""
    codes = sorted(set(codes))
    runs = ElementRuns(setup, period_ps, name)
    lows = {p.coarse: p.delay_ps for p in runs.measure(0, [(c, 0) for c in codes])}
    tops = {p.coarse: p for p in runs.measure(ceiling, [(c, 127) for c in codes], start_cycles=CEILING_START_CYCLES)}
    slow = [c for c, p in tops.items() if p.delay_ps is None or not p.swing]
    if slow:
        tops.update({p.coarse: p for p in runs.measure(ceiling, [(c, 127) for c in slow], period_ps=SLOW_PERIOD_PS,
                                                        start_cycles=CEILING_START_CYCLES)})
    found = {}
    for coarse in codes:
        if lows[coarse] is None or tops[coarse].delay_ps is None:
            raise MeasureError(f"{name}: no edge passes the line at coarse {coarse} at DAC 0 or DAC {ceiling}")
        found[coarse] = (lows[coarse], tops[coarse].delay_ps, tops[coarse].period_ps)
    return found, runs.cpu_s


def bench(setup):
    """The line bench's own figures: delay at both ends, coarse steps, the fine range at the 2 GHz
    band, the binary bank's steps, and the tracking element's placement, ceiling, span, duty,
    sensitivities and DAC steps."""
    max_period = PERIOD_PS
    lost = lost_slow = None
    if full_coarse_sweep(setup.corner):
        sweeps, lost, lost_slow, max_period = coarse_sweeps(setup)
        base = coarse_curve(sweeps)
    else:
        print(f"* coarse_step is not judged at {setup.corner}, so the coarse codes are probed, not swept")
        base, neighbours = sparse_coarse(setup)
        sweeps = None
    band = lock_band(base)

    # (63, 127) after a coarse jump is held for two windows, and the second one counts
    steps = [(band, fine, PERIOD_PS, BAND_CYCLES) for fine in LINE_BAND_FINE_CODES]
    if lost is None:
        steps += [(63, 127, PERIOD_PS, BAND_CYCLES)] * 2
    rows, _ = sweep_steps(setup, "line_band", steps, start_cycles=BAND_START_CYCLES)
    band_rows, top_rows = rows[:len(LINE_BAND_FINE_CODES)], rows[len(LINE_BAND_FINE_CODES):]
    passed([(c, f, d) for c, f, _, d in band_rows], "line_band")
    curve = [(fine, delay) for coarse, fine, _, delay in band_rows]
    if lost is not None:
        delay_max = sweeps[-1][-1][2]
    elif all(delay is not None for *_, delay in top_rows):
        delay_max = top_rows[-1][3]
    else:
        delay_max, max_period = top_code(setup)

    if sweeps is not None:
        result = bench_figures(sweeps, band, curve, delay_max)
    else:
        local_step = band_step([(c, d) for c, _, d in neighbours], band)
        fines = dict(curve)
        result = {"delay_min_ps": dict(base)[0], "delay_max_ps": delay_max, "lock_band": band,
                  "band_coarse_step_ps": local_step, "fine_range_ps": fines[127] - fines[0],
                  "fine_range_coarse_steps": (fines[127] - fines[0]) / local_step}

    # unit steps at the boundaries of the tracked range, each triple entered from a lower code
    reach = dict(curve)[0] + TRACKED_COARSE_STEPS * result["band_coarse_step_ps"]
    codes = tracked_step_codes(tracked_top(curve, result["band_coarse_step_ps"]))
    rows, _ = sweep_steps(setup, "line_fine_steps", [(band, fine, PERIOD_PS, BAND_CYCLES) for fine in codes],
                          start_cycles=BAND_START_CYCLES)
    result["fine_step_tracked_max_ps"] = tracked_fine_step([(fine, delay) for _, fine, _, delay in rows], reach)

    result.update(bank_steps(setup, lost, lost_slow))
    result.update(element_bench(setup, base, band, curve, lock_fine(curve, PERIOD_PS)))
    result.update({
        "coarse_codes_at_1ghz": (lost_slow or 64) - lost if lost is not None else 0,
        "coarse_codes_at_0g5ghz": 64 - lost_slow if lost_slow is not None else 0,
        "delay_max_period_ps": max_period,
    })
    return result


def logic_overrides(texts):
    """{name: value} from NAME=VALUE texts, each a placement parameter of the logic."""
    found = {}
    for text in texts:
        name, _, value = text.partition("=")
        if name not in LOGIC_STAND_INS or not value.isdigit():
            raise ValueError(f"{text!r} is not NAME=VALUE with one of {', '.join(LOGIC_STAND_INS)}")
        found[name] = int(value)
    return found


def element_only(setup):
    """The tracking element's figures alone, with the DAC-0 codes that they need: the coarse probe
    and the band's fine curve."""
    base, _ = sparse_coarse(setup)
    band = lock_band(base)
    rows, _ = sweep_steps(setup, "line_band", [(band, fine, PERIOD_PS, BAND_CYCLES) for fine in LINE_BAND_FINE_CODES],
                          start_cycles=BAND_START_CYCLES)
    curve = [(fine, delay) for _, fine, delay in passed([(c, f, d) for c, f, _, d in rows], "line_band")]
    result = {"lock_band": band}
    result.update(element_bench(setup, base, band, curve, lock_fine(curve, PERIOD_PS)))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--wires", type=int, default=1)
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--tuning", action="store_true",
                        help="sweep the fine code at the lock band as well and write line_codes.csv")
    parser.add_argument("--bank-steps", action="store_true",
                        help="only step the coarse bank across its bit boundaries")
    parser.add_argument("--element", action="store_true",
                        help="only the tracking element's figures, with the DAC-0 codes that they need")
    parser.add_argument("--nqs", action="store_true",
                        help="the element with the kit's NQS model switched on, outside the sign-off")
    parser.add_argument("--logic", action="append", default=[], metavar="NAME=VALUE",
                        help="a placement parameter of the logic in place of the RTL's, outside the sign-off")
    sim.add_period_option(parser)
    args = parser.parse_args()
    global PERIOD_PS
    PERIOD_PS = args.period_ps
    try:
        LOGIC_OVERRIDES.update(logic_overrides(args.logic))
    except ValueError as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1
    if os.environ.get("SIGNOFF_HEADER"):
        if args.nqs or args.logic:
            print("line bench failed: the sign-off takes the kit's cards and the logic's RTL as they are, so --nqs "
                  "and --logic run outside it", file=sys.stderr)
            return 1
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "line" / "signoff"))
    else:
        folder = args.out or ROOT / "build" / "line" / (args.corner + ("_nqs" if args.nqs else ""))
    if args.nqs:
        import track
        setup = track.setup(folder.resolve(), args.corner, track.stage_element(), nqs=True, wires=args.wires)
        print("* the element's devices take copies of the kit's cards with the NQS model on")
    else:
        setup = sim.setup(folder.resolve(), args.corner, wires=args.wires)

    try:
        if args.tuning:
            rows = characterise(setup)
            result = figures(rows, characterise.band, characterise.sweeps)
            print(f"* tuning table: {setup.folder / 'line_codes.csv'}")
        elif args.bank_steps:
            result = bank_steps(setup)
        elif args.element:
            result = element_only(setup)
        else:
            result = bench(setup)
    except (sim.SimError, MeasureError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1
    result["cpu_minutes"] = sim.cpu_minutes()
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
