#!/usr/bin/env python3
"""Closed-loop bench: the whole analog IP on transistors with the logic in d_cosim."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# The model package is imported first, because benches/model.py has its name and the block
# benches put benches/ first on the path when they are imported.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic, cacsam_model  # noqa: E402
import cacsam_sim  # noqa: E402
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
# after the logic's boot. Measurements skip it, and the logic sees no decision before it.
STARTUP_PS = 3000.0

# Reference cycles in lock before the period steps, and the step window: it runs through the
# later of the two first zero crossings and this many logic cycles past it, which holds the
# overshoot, and the transistor run goes on past the model's window by the margin.
LOCK_REF_CYCLES = 16
PERIOD_STEP_PS = 30.0
PAST_CROSSING_LOGIC_CYCLES = 4
RUN_MARGIN_LOGIC_CYCLES = 4
PREDICTION_LOGIC_CYCLES = 160
PREDICTION_LATENCY = 3

# The filter is loaded after the clk_logic edge that takes the first decision on a ref edge that
# sees the step, because that logic window can hold decisions from before the step too, and a
# window with both flags would pull a2 under the highest gain's threshold for many cycles.
# Decisions come about 210 ps after the input edge, behind the entry stages, so the load comes this
# long after the input edge one logic cycle later.
PRELOAD_AFTER_INPUT_PS = 250.0
PRELOAD_RUN_CYCLES = 64

# Largest time step of the transistor run (see the failure note on the step window for the
# comparison with 1 ps)
MAX_STEP_PS = 3.0

CODE_LINES = ([f"m{k}" for k in range(7, 0, -1)] + [f"u{k}" for k in range(15, 0, -1)])


class BenchError(RuntimeError):
    pass


# Block characterisation

def characterise_blocks(setup):
    """The line's band for the input period and the detector offset, at this corner."""
    import detector
    import line

    bands = line.characterise_bands(setup, [PERIOD_PS], LINE_FINE_CODES, name="loop_line")
    offset, _, _ = detector.offset_grid(setup, PERIOD_PS)
    return bands.csv, float(offset)


def period_slope(setup, coarse, fine, step_ps):
    """Change of the line's delay with the input period at one code, in ps of delay a ps of period.

    The header passes the line's mean current, which falls with the input frequency, so vddl
    rises and the line gets faster at a longer period. The code is held at PERIOD_PS and then at
    PERIOD_PS plus step_ps in one run, long enough for vddl to settle after the change.
    """
    import line

    periods = (PERIOD_PS, PERIOD_PS + step_ps)
    steps = [(coarse, fine, period, line.BAND_CYCLES) for period in periods]
    rows, _ = line.sweep_steps(setup, "loop_period", steps, start_cycles=line.BAND_START_CYCLES)
    if any(delay is None for *_, delay in rows):
        raise BenchError(f"no edge passes the line at coarse {coarse} fine {fine}")
    return (rows[1][3] - rows[0][3]) / step_ps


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


def largest_fine_step(table, coarse):
    fines, delays = table.curves[coarse]
    return float(np.max(np.abs(np.diff(delays) / np.diff(fines))))


# Transistor deck

def compile_logic(setup, preset_coarse, preset_fine, boot_edges, oe_open, hold_ps, preload_ps=0, preload=(0, 0, 5)):
    """Icarus image of the logic for d_cosim. ngspice lowers the case of sim_args, so it sits in the run folder."""
    image = setup.folder / "cacsam_cosim.vvp"
    sources = [ROOT / "benches" / "cosim" / "cacsam_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    parameters = {"PRESET_COARSE": preset_coarse, "PRESET_FINE": preset_fine,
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


def transistor_deck(step_ps, step_index, stop_ps, max_step_ps=MAX_STEP_PS):
    """The closed-loop deck with the input period stepping by step_ps at rising edge step_index."""
    stimuli = (f".param period={PERIOD_PS:g}p first_edge={FIRST_EDGE_PS:g}p period_step={step_ps:g}p "
               f"step_edge={step_index} stop={stop_ps:g}p")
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


def transistor_run(setup, preset_coarse, preset_fine, step_ps, window_refs, preload_ps, preload,
                   max_step_ps=MAX_STEP_PS, name="loop_tran"):
    """Whole IP from the preset codes with the outputs open: LOCK_REF_CYCLES at PERIOD_PS, then
    the period steps by step_ps for window_refs reference cycles, with the filter loaded as
    preload (a1, a2, gain index) after preload_ps."""
    image = compile_logic(setup, preset_coarse, preset_fine, boot_edges=6, oe_open=True, hold_ps=STARTUP_PS,
                          preload_ps=preload_ps, preload=preload)
    rises, step_index = ref_rises(LOCK_REF_CYCLES, step_ps, window_refs)

    # Run a quarter period past the last input edge. In lock tap 0 follows its input edge by about
    # 210 ps through the entry stages and stage 0, so a run that stopped a quarter period after
    # the last but one edge lost that edge's tap 0 edge.
    stop_ps = rises[-1] + PERIOD_PS / 4
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_checked(setup, name, transistor_deck(step_ps, step_index, stop_ps, max_step_ps), STARTUP_PS * 1e-12,
                       max_step_ps * 1e-12)
    if "preload at " not in text:
        raise BenchError(f"the wrapper in {image} never loaded the filter")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return text, setup.folder / "loop_tran.txt", seconds, rises * 1e-12, step_index


def analyse_transistor_run(path, vdd, rises, step_index, start_ps=STARTUP_PS, preload_ps=None):
    """Lock segment and step of the transistor run: decisions, first correction, latency, output
    toggles, power and the phase-error trajectory by ref edge.

    rises are the input's rising edges (s) and step_index the edge from which the period steps;
    the edge after it is the first whose comparison sees the step.
    """
    names = (["time", "v(xana.tap0)", "v(xana.tap8)", "v(xana.out0)", "v(clk_logic)", "v(early)", "v(late)",
              "v(xana.xbbpd.early_g)", "v(xana.xbbpd.late_g)", "i(vdd)"]
             + [f"v(ph{k})" for k in range(1, 9)] + [f"v({line})" for line in CODE_LINES]
             + [f"v(fine{bit})" for bit in range(7)])
    data = lm.read_wrdata(path, *names)
    t = data["time"]
    level = vdd / 2
    start = start_ps * 1e-12

    # tap 0 edges numbered like the input edges; the start-up may miss some or add more
    ref_all = lm.crossings(t, data["v(xana.tap0)"], level)
    ref, first = lm.number_edges(ref_all, rises, start, t[-1])
    fb = lm.crossings(t, data["v(xana.tap8)"], level)
    error_times, errors = lm.phase_errors(fb[fb > ref[0]], ref, PERIOD_PS * 1e-12)
    out_times, out_errors = lm.phase_errors(lm.crossings(t, data["v(ph8)"], level),
                                            lm.crossings(t, data["v(xana.out0)"], level), PERIOD_PS * 1e-12)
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

    # power over whole reference cycles after the start-up
    power_start, power_stop, _ = lm.whole_cycles(ref, start, ref[step_index - first])
    power = lm.mean_power(t, -vdd * data["i(vdd)"], power_start, power_stop)

    return {
        "error_times": error_times, "errors": errors, "out_errors": out_errors, "out_times": out_times,
        "code_times": sample_times, "codes": codes, "decisions": decision_count, "ref_cycles": ref_cycles,
        "early_pulses": early_pulses, "late_pulses": late_pulses,
        "preload_edge": preload_edge, "preload_fine": preload_fine,
        "sign_ok": sign_ok, "first_sign": sign, "error_before_ps": error_before * 1e12,
        "step_change": step_change, "step_sign": step_sign,
        "latency_cycles": latency, "power_w": power, "logic_period": logic_period, "toggling": toggling,
        "output_skew_ps": lm.output_skew(error_times, errors, out_times, out_errors, start, t[-1]) * 1e12,
        "ref": ref, "first_ref": first, "clock": clock, "grants": decisions,
        "by_ref": {first + k: error for k, error in lm.errors_by_ref(ref, error_times, errors, PERIOD_PS * 1e-12).items()},
    }


# Model run of the step

def model_step(table, offset_ps, coarse, preset_fine, latency, periods_ps, windows, first_window, slope=0.0,
               preload=None, sign=1):
    """The model's run of the transistor run from the same preset, one decision a reference cycle.

    periods_ps[r] is the input period that ends at ref edge r and windows[r] the logic window of
    the decision made at ref edge r, both from the transistor run; first_window is the window
    whose flag the logic takes first. The table's delays hold at PERIOD_PS and move by slope ps
    a ps of period. The arbiter says late when D - T reaches the detector offset (fb minus ref
    at its flip), and sign -1 swaps its outputs. preload is (clock edge, a1, a2, fine): the
    filter is loaded after that edge as the wrapper does, under the given fine code or, with
    None, its own. Returns the phase error (T - D, ps) at every ref edge of the windows
    simulated, and the fine code on the header lines in each window.
    """
    def snap(delay):
        return cacsam_model.snap_word(cacsam_model.snapshot(delay, PERIOD_PS))

    # the wrapper's boot: PRESET and CONTROL written, then one edge loads the preset into tracking
    logic = cacsam_logic.LogicMirror()
    logic.preset_enable = True
    logic.preset_coarse, logic.preset_fine = coarse, preset_fine
    delay = table.delay_ps(coarse, preset_fine)
    logic.clock(False, False, snap(delay))

    extra = cacsam_model.extra_cycles(latency)
    applied = [preset_fine] * (extra + 1)
    flags = (False, False)
    taps = snap(delay)
    errors, header_codes = {}, {first_window: preset_fine}
    for window in range(first_window, int(np.max(windows)) + 1):
        line_fine = applied[-1 - extra]
        delay = table.delay_ps(logic.coarse, line_fine)
        early = late = False
        for index in np.nonzero(windows == window)[0]:
            if index == 0:
                continue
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


def predict_window(table, offset_ps, coarse, preset_fine, slope, step_ps, preload):
    """Reference cycles from the step through the model's first zero crossing and
    PAST_CROSSING_LOGIC_CYCLES more, on nominal logic windows, before the transistor run."""
    first = int(np.ceil((STARTUP_PS - FIRST_EDGE_PS) / PERIOD_PS))
    step_index = first + LOCK_REF_CYCLES
    count = step_index + 1 + PREDICTION_LOGIC_CYCLES * REF_PER_LOGIC
    periods = np.where(np.arange(count) <= step_index, PERIOD_PS, PERIOD_PS + step_ps)
    windows = np.arange(count) // REF_PER_LOGIC + 1
    edge = int(windows[step_index + 1]) + 1
    errors, _ = model_step(table, offset_ps, coarse, preset_fine, PREDICTION_LATENCY, periods, windows,
                           int(windows[first]) - 1, slope, preload=(edge, *preload[:2], None))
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

    table_csv, offset_ps = characterise_blocks(setup)
    table = read_table(table_csv)
    coarse, fine_lock = lock_point(table, offset_ps)
    target = PERIOD_PS + offset_ps
    fines, delays = table.curves[coarse]
    step_ps = PERIOD_STEP_PS if delays[-1] - target >= target - delays[0] else -PERIOD_STEP_PS
    print(f"* lock point from the line table: coarse {coarse} fine {fine_lock}, detector offset {offset_ps:.3f} ps, "
          f"fine range {target - delays[0]:.1f} ps below and {delays[-1] - target:.1f} ps above")

    # Transistor run, long by a code or a few at an accumulator boundary, so the first late decision
    # moves the code. The margin covers the difference between the line bench and the whole IP, about
    # a picosecond, which would otherwise leave the sign of the first decision to chance.
    tran_preset = max(fine_lock + 1, first_fine_past(table, coarse, target + TRAN_MARGIN_PS))
    slope = period_slope(setup, coarse, tran_preset, step_ps)
    characterise_minutes = cacsam_sim.cpu_minutes()

    # The run ends on a count: the model's window on nominal logic windows, and a margin for the
    # transistors' own crossing.
    preload = filter_preload(np.sign(step_ps))
    model_table = table.filled()
    window_refs = predict_window(model_table, offset_ps, coarse, tran_preset, slope, step_ps, preload)
    run_refs = window_refs + RUN_MARGIN_LOGIC_CYCLES * REF_PER_LOGIC
    print(f"* transistor run from coarse {coarse} fine {tran_preset}, period step {step_ps:+.0f} ps "
          f"after {LOCK_REF_CYCLES} reference cycles, then {run_refs} reference cycles "
          f"(the model's window of {window_refs} and {RUN_MARGIN_LOGIC_CYCLES} logic cycles more), "
          f"filter loaded with a1 {preload[0]} a2 {preload[1]} at the step, largest step {args.max_step_ps:g} ps")
    first_rises, step_index = ref_rises(LOCK_REF_CYCLES, step_ps, run_refs)
    preload_ps = first_rises[step_index + 1] + (PRELOAD_AFTER_INPUT_PS + REF_PER_LOGIC * PERIOD_PS)
    _, data, tran_seconds, rises, step_index = transistor_run(setup, coarse, tran_preset, step_ps, run_refs,
                                                              preload_ps, preload, args.max_step_ps)
    tran = analyse_transistor_run(data, vdd, rises, step_index, preload_ps=preload_ps)
    if tran["latency_cycles"] is None:
        raise BenchError("the code never moved in lock in the transistor run")
    per_cycle = tran_seconds / (len(rises) - 1)
    latency = model_latency(tran["latency_cycles"])

    # model run of the same step from the same preset and the same filter state at the same
    # clock edge, lined up on the transistor run's logic windows
    ref, first = tran["ref"], tran["first_ref"]
    windows = np.full(len(rises), -1)
    windows[first:first + ref.size] = lm.comparison_windows(ref, tran["grants"], tran["clock"])
    periods = np.concatenate([[PERIOD_PS], np.diff(rises) * 1e12])
    first_window = int(np.searchsorted(tran["clock"], STARTUP_PS * 1e-12)) - 1
    _, own_codes = model_step(model_table, offset_ps, coarse, tran_preset, latency, periods, windows, first_window,
                              slope, preload=(tran["preload_edge"], *preload[:2], None))
    model_preload_fine = own_codes[tran["preload_edge"] + 1]
    model_errors, model_codes = model_step(model_table, offset_ps, coarse, tran_preset, latency, periods, windows,
                                           first_window, slope,
                                           preload=(tran["preload_edge"], *preload[:2], tran["preload_fine"]))
    transistor_errors = {k: error * 1e12 for k, error in tran["by_ref"].items()}
    stepped, (crossing, model_crossing) = step_window(transistor_errors, model_errors, step_index, step_ps)
    step_error = lm.trajectory_gap(transistor_errors, model_errors, stepped, step_ps)
    tran_window = [transistor_errors[k] for k in stepped]
    model_window = [model_errors[k] for k in stepped]
    removed = lm.share_removed(tran_window, step_ps, REF_PER_LOGIC)
    model_removed = lm.share_removed(model_window, step_ps, REF_PER_LOGIC)
    window_edges = ref[stepped[0] - first:stepped[-1] + 1 - first]
    step_count, step_cycles = lm.count_decisions(*lm.decisions_per_cycle(window_edges, tran["early_pulses"],
                                                                          tran["late_pulses"]))
    step_sign_ok = int(tran["step_sign"] == int(np.sign(step_ps)))
    model_sign = lm.first_change(sorted(model_codes), [model_codes[w] for w in sorted(model_codes)],
                                 windows[step_index + 1])[1]
    stepped_period_ns = (PERIOD_PS + step_ps) / 1e3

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
        ("step_ps", step_ps),
        ("line_delay_per_period", slope),
        ("step_max_step_ps", args.max_step_ps),
        ("step_window_ref_cycles", len(stepped)),
        ("step_error_pct", step_error),
        ("step_removed_pct", 100 * removed),
        ("step_model_removed_pct", 100 * model_removed),
        ("step_crossing_ns", (crossing + 1) * stepped_period_ns),
        ("step_model_crossing_ns", (model_crossing + 1) * stepped_period_ns),
        ("step_overshoot_ps", lm.overshoot(tran_window, step_ps)),
        ("step_model_overshoot_ps", lm.overshoot(model_window, step_ps)),
        ("step_preload_fine", tran["preload_fine"]),
        ("step_model_preload_fine", model_preload_fine),
        ("step_preload_window", int(tran["preload_edge"] - windows[step_index + 1] - 1)),
        ("step_decisions", step_count),
        ("step_ref_cycles", step_cycles),
        ("step_correction_sign_ok", step_sign_ok),
        ("step_model_sign_agrees", int(model_sign == tran["step_sign"] != 0)),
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
    print("* step_error_pct: largest gap between the transistor and model errors after the input period steps by")
    print(f"*   {step_ps:+.0f} ps, in percent of the step, over a window through the later first zero crossing and")
    print(f"*   {PAST_CROSSING_LOGIC_CYCLES} logic cycles more; the model runs the line table, its change with the period")
    print("*   (line_delay_per_period) and the detector offset of this run from the same preset, with the logic's")
    print("*   mirror loaded at the same clock edge with the same a1, a2 and fine code as the wrapper loads")
    print("*   (step_model_preload_fine is the model's own code there); crossing times run from the step edge,")
    print("*   step_removed_pct compares the window's first and last logic cycles, and step_model_sign_agrees is 1")
    print("*   when the model's first code move after the step goes the same way as the transistors'")
    for name, value in figures:
        if value is not None:
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    record = {
        "generator": f"python3 benches/loop.py --corner {corner} --max-step-ps {args.max_step_ps:g} "
                     + ("" if PERIOD_PS == cacsam_sim.NOMINAL_PERIOD_PS else f"--period-ps {PERIOD_PS:g} ")
                     + f"--step-record {args.step_record or folder / 'step_record.json'}",
        "source": f"transistor run of the whole IP (schematic) with the logic in d_cosim, at commit {started_at}",
        "corner": corner, "period_ps": PERIOD_PS, "max_step_ps": args.max_step_ps, "table": table_rows(table_csv),
        "offset_ps": offset_ps, "coarse": coarse, "preset_fine": tran_preset, "latency": latency,
        "latency_cycles": tran["latency_cycles"], "slope": slope, "step_ps": step_ps, "step_index": step_index,
        "periods_ps": [round(float(value), 4) for value in periods], "windows": [int(w) for w in windows],
        "first_window": first_window, "preload": [tran["preload_edge"], *preload[:2], tran["preload_fine"]],
        "window": [stepped[0], stepped[-1]], "step_error_pct": step_error,
        "transistor_errors_ps": {str(k): round(v, 4) for k, v in sorted(transistor_errors.items()) if k > step_index - 8},
    }
    (folder / "step_record.json").write_text(json.dumps(record, indent=1) + "\n")
    if args.step_record:
        args.step_record.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / "step_record.json", args.step_record)

    plot(folder / "lock_transient.png", settled, tran)
    plot_step(folder / "step_response.png", tran, model_errors, model_codes, windows, step_index, step_ps)
    for wanted, made in ((args.plot, "lock_transient.png"), (args.step_plot, "step_response.png")):
        if wanted:
            wanted.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / made, wanted)
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (cacsam_sim.SimError, lm.MeasureError, BenchError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
