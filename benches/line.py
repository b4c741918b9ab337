#!/usr/bin/env python3
"""Line bench: delay per code of cacsam_line on transistors, at one corner."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINE_NETLIST = ROOT / "blocks" / "cacsam_line.sp"

PERIOD_PS = 500.0
SLOW_PERIOD_PS = 1000.0
SLOWEST_PERIOD_PS = 2000.0
SOURCE_EDGE_PS = 15.0
CODE_EDGE_PS = 20.0
MAX_STEP_PS = 5.0
START_CYCLES = 4
COARSE_CYCLES = 2
FINE_CYCLES = 3
STAGES = 8
MID_STAGES = (1, 8)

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


def settle_time(time, value, step_time, period, fraction=0.05):
    """Time from a step until the cycle-averaged value stays within fraction of its move.

    The final value is the mean over the last period of the record, and the start value is the
    mean over the period before the step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    grid = np.arange(time[0], time[-1], period / 50)
    if len(grid) < 200:
        raise MeasureError("record too short to settle")
    smooth = np.interp(grid, time, value)
    width = 50
    average = np.convolve(smooth, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(average)]
    before = average[centre <= step_time - period / 2]
    if len(before) == 0:
        raise MeasureError("no record before the step")
    initial, final = before[-1], average[-1]
    move = final - initial
    if abs(move) < 1e-6:
        raise MeasureError("the step does not move the value")
    outside = np.nonzero((np.abs(average - final) > fraction * abs(move)) & (centre >= step_time))[0]
    if len(outside) == 0:
        return 0.0
    return float(centre[outside[-1]] - step_time)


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


def clock_sources(stop, period_ps=PERIOD_PS):
    """Complementary PWL clock pair; each feeds two inverters of the kit's INVx2 devices."""
    period, edge = period_ps * 1e-12, SOURCE_EDGE_PS * 1e-12
    true, comp = ["0 0"], ["0 {vdd}"]
    time = period / 5
    while time < stop:
        true += [f"{time:.5e} 0", f"{time + edge:.5e} {{vdd}}", f"{time + period / 2:.5e} {{vdd}}",
                 f"{time + period / 2 + edge:.5e} 0"]
        comp += [f"{time:.5e} {{vdd}}", f"{time + edge:.5e} 0", f"{time + period / 2:.5e} 0",
                 f"{time + period / 2 + edge:.5e} {{vdd}}"]
        time += period
    return f"Vsrcp srcp 0 pwl({' '.join(true)})\nVsrcn srcn 0 pwl({' '.join(comp)})"


DRIVER = """
* Input drivers: the devices of the kit's INVx2_ASAP7_75t_R (two 3-fin rvt fingers a side),
* without its extracted RC
.subckt line_driver a y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Nn2 y a vss vss nmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Np1 y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Np2 y a vdd vdd pmos_rvt l=20n nfin=3 asej={3*ajf} adej={3*ajf} psej={3*pjf} pdej={3*pjf}
Cw_y y vss {cw_local}
.ends line_driver
Xdp1 srcp dp vdd vss line_driver
Xdp2 dp inp vdd vss line_driver
Xdn1 srcn dn vdd vss line_driver
Xdn2 dn inn vdd vss line_driver
Cw_dp dp vss {cw_local}
Cw_dn dn vss {cw_local}
Cw_inp inp vss {cw_route}
Cw_inn inn vss {cw_route}
"""


def deck_body(schedule, stop, name, period_ps=PERIOD_PS):
    taps = " ".join(f"t{k}p t{k}n" for k in range(9))
    codes = " ".join([f"c{k}" for k in range(6)] + [f"m{k}" for k in range(1, 8)] + [f"u{k}" for k in range(1, 16)])
    buffers = "\n".join(f"Xob{k} t{k}p t{k}n vdd tap{k} out{k} vdd vss cacsam_outbuf\n"
                        f"Cadc{k} out{k} vss {{10f*c_spread}}\nCtap{k} tap{k} vss {{cw_clock}}" for k in range(9))
    # Start-up state: input low, so every true rail is low and every mid node of a true rail high.
    # The fast cold corner needs these hints to find its operating point.
    nodeset = [".ic v(xl.vddl)={vdd}"]
    for k in range(10):
        p, n = (f"t{k}p", f"t{k}n") if k < 9 else ("xl.dp", "xl.dn")
        nodeset.append(f".ic v({p})=0 v({n})={{vdd}} v(xl.xs{k}.mp)={{vdd}} v(xl.xs{k}.mn)=0")
    columns = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    mids = " ".join(f"v(xl.xs{k}.mn)-v(xl.xs{k}.mp)" for k in MID_STAGES)
    return f"""
.include {LINE_NETLIST}
Vline vline 0 {{vdd}}
Vbuf vdd 0 {{vdd}}
Vss vss 0 0
{clock_sources(stop, period_ps)}
{DRIVER}
{code_sources(schedule, stop)}
Xl inp inn {taps} {codes} vline vss cacsam_line
{buffers}
{chr(10).join(nodeset)}
.options method=trap
.control
tran 1p {stop:.5e} 0 {MAX_STEP_PS}p uic
wrdata {name}.dat {columns} v(xl.vddl) i(vline) {mids}
echo cacsam_run_complete
.endc
"""


def simulate(setup, name, schedule, stop, period_ps=PERIOD_PS):
    """Run one code schedule; returns time, tap crossings, tap and mid-node waves, vddl and line current."""
    sim.run(setup, name, setup.deck(f"Cacsam line bench, {name}", deck_body(schedule, stop, name, period_ps)))
    path = setup.folder / f"{name}.dat"
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * (11 + len(MID_STAGES)) or len(data) < 100:
        raise MeasureError(f"{path} has {data.shape} values, not the written columns")
    time = data[:, 0]
    waves = data[:, 1:18:2]
    taps = [rising_crossings(time, waves[:, k]) for k in range(9)]
    # the mid nodes carry the bank and lose their swing first, while the taps still look whole
    waves = np.column_stack([waves] + [data[:, 23 + 2 * k] for k in range(len(MID_STAGES))])
    return time, taps, waves, data[:, 19], data[:, 21]


def sweep(setup, name, codes, cycles, period_ps=PERIOD_PS):
    """Step through (coarse, fine) codes, each held for cycles periods, and measure each delay.

    A code whose edge does not pass the line gets None. The measured window is the last one and
    a half periods of each code, so vddl and the bank bottom plates have a period to settle.
    """
    period = period_ps * 1e-12
    start = START_CYCLES * period
    # the first code is applied from the start, so its window also sees a settled vddl
    schedule = [(0.0, *codes[0])] + [(start + i * cycles * period, *code) for i, code in enumerate(codes)]
    stop = start + len(codes) * cycles * period
    time, taps, waves, vddl, current = simulate(setup, name, schedule, stop, period_ps)
    results = []
    for i, code in enumerate(codes):
        window = start + i * cycles * period
        first, last = window + (cycles - 1.5) * period, window + cycles * period
        try:
            full_swing(time, waves, vddl, first, last)
            delay = line_delay(taps, first, last) * 1e12
        except MeasureError:
            delay = None
        results.append((*code, delay))
    return results, (time, vddl, current, start, cycles * period)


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
    """The coarse code that the sequencer would track from at 2 GHz: two below the first past T."""
    past = [coarse for coarse, delay in coarse_delays if delay > PERIOD_PS]
    return max(0, (past[0] if past else 63) - 2)


def characterise(setup):
    """Delay (ps) against (coarse, fine): every coarse code at fine 0, a fine sweep at the 2 GHz
    lock band, and fine 127 at coarse 0, at both neighbours of the lock band and at coarse 63.
    Writes line_codes.csv in the run folder and returns the rows as (coarse, fine, delay_ps)."""
    coarse_rows, _ = sweep(setup, "line_coarse", [(coarse, 0) for coarse in range(64)], COARSE_CYCLES)
    lost = [coarse for coarse, _, delay in coarse_rows if delay is None]

    # At the slow corner the top coarse codes make a mid-node edge longer than half a 2 GHz period.
    # Every code from the first lost one up is measured at 1 GHz, starting one code lower so
    # that every step is taken between two codes of the same sweep.
    slow_rows = []
    characterise.max_period = PERIOD_PS
    if lost:
        coarse_rows = [row for row in coarse_rows if row[0] < lost[0]]
        slow_codes = [(coarse, 0) for coarse in range(max(lost[0] - 1, 0), 64)] + [(63, 127)]
        slow_rows, _ = sweep(setup, "line_slow", slow_codes, COARSE_CYCLES, SLOW_PERIOD_PS)
        characterise.max_period = SLOW_PERIOD_PS
        # fine 127 on top of coarse 63 can be too slow even for 1 GHz at ss
        if slow_rows[-1][2] is None:
            slowest, _ = sweep(setup, "line_slowest", [(63, 127)], COARSE_CYCLES, SLOWEST_PERIOD_PS)
            slow_rows[-1] = passed(slowest, "line_slowest")[0]
            characterise.max_period = SLOWEST_PERIOD_PS
        passed(slow_rows, "line_slow")
    fast = [(coarse, delay) for coarse, _, delay in coarse_rows]
    slow = [(coarse, delay) for coarse, fine, delay in slow_rows if fine == 0 and coarse >= lost[0]]
    band = lock_band(fast + slow)

    # codes after a coarse jump are held twice, and the second window counts
    codes = [(band, fine) for fine in FINE_CODES]
    codes += [(coarse, 127) for coarse in sorted({0, max(band - 1, 0), min(band + 1, 63)}) for _ in range(2)]
    if not lost:
        codes += [(63, 127)] * 2
    fine_rows, record = sweep(setup, "line_fine", codes, FINE_CYCLES)
    passed(fine_rows, "line_fine")

    table = {(coarse, 0): delay for coarse, delay in fast}
    table.update({(c, f): d for c, f, d in slow_rows if (c, f) not in table})
    table.update({(c, f): d for c, f, d in fine_rows})
    with open(setup.folder / "line_codes.csv", "w", newline="") as file:
        file.write(f"# line delay tap 0 to tap 8 at {setup.corner}, transistors, benches/line.py\n")
        if lost:
            file.write(f"# coarse {lost[0]} to 63 at 1 GHz, (63, 127) at {1e3 / characterise.max_period:g} GHz, "
                       "every other code at 2 GHz\n")
        writer = csv.writer(file)
        writer.writerow(["coarse", "fine", "delay_ps"])
        for (coarse, fine), delay in sorted(table.items()):
            writer.writerow([coarse, fine, f"{delay:.3f}"])
    characterise.record = record
    characterise.band = band
    characterise.sweeps = (coarse_rows, slow_rows)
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
    # the loop tracks up to two coarse steps of fine delay above fine 0 at the band
    used = [(f, d) for f, d in fine if d <= table[(band, 0)] + 2 * local_step]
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--wires", type=int, default=1)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "line" / "signoff"))
    else:
        folder = args.out or ROOT / "build" / "line" / args.corner
    setup = sim.setup(folder.resolve(), args.corner, wires=args.wires)
    vdd = float(sim.corner_params(setup.corner)[1])

    try:
        rows = characterise(setup)
        result = figures(rows, characterise.band, characterise.sweeps)
        time, vddl, current, start, width = characterise.record
        # power over the whole cycles of the fine-64 window at the lock band
        index = FINE_CODES.index(64)
        window = start + index * width
        result["line_power_mw"] = average_power(time, current, vdd, window + width - 2 * PERIOD_PS * 1e-12,
                                                window + width) * 1e3
        # settling of vddl after the step from fine 112 to 120 at the lock band
        index = FINE_CODES.index(120)
        window = start + index * width
        inside = (time > window - 2 * width / FINE_CYCLES) & (time < window + width)
        result["vddl_settle_ns"] = settle_time(time[inside], vddl[inside], window, PERIOD_PS * 1e-12) * 1e9
    except (sim.SimError, MeasureError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        return 1
    result["coarse_codes_at_1ghz"] = 64 - characterise.lost[0] if characterise.lost else 0
    result["delay_max_period_ps"] = characterise.max_period
    result["cpu_minutes"] = sim.cpu_minutes()
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
