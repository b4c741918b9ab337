#!/usr/bin/env python3
"""Detector bench: decisions over a phase-error sweep, offset and power of cacsam_bbpd."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402

PERIOD_PS = sim.NOMINAL_PERIOD_PS
RAIL_EDGE_PS = 20.0
SETTLE_CYCLES = 6
RESET_CYCLES = 3

# clk_logic after ref at the pins when no divider is in the netlist, as cacsam_div4 gives it
CLOCK_DELAY_PS = {"tt_0v70_25c": 75.0, "ss_0v665_105c": 101.0, "ff_0v735_m40c": 65.0}

# sweep of fb minus ref, each held for HOLD_CYCLES reference cycles
SWEEP_MAGNITUDES_PS = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 150]
RETURN_PS = [150.0, 50.0]
HOLD_CYCLES = 2
# the last three magnitudes are these fractions of half a period
HALF_PERIOD_FRACTIONS = (0.8, 0.96, 1.0)

# one-run offset: each phase follows one of the other sign
GRID_PS = (-2.0, 2.0, -0.5, 0.5, -0.12, 0.12)
GRID_LEAD_CYCLES = 1
GRID_LEAD_PS = -50.0

# Short runs start their edges at 600 ps, because the detector can power up with both edge
# flops set and clear itself through its own reset, which ends 315 ps into the run at ss.
PROBE_START_PS = 600.0

# columns of the detector deck's table
TABLE_NAMES = ["ref", "fb", "clk_logic", "cks", "late_g", "early_g", "late", "early", "idet"]


class MeasureError(RuntimeError):
    pass


# waveform measurements

def crossings(time_s, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.size < 2 or time_s.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("waveform is empty or garbled")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decision_of(first_edges, late_rises, early_rises):
    """Late and early grant counts for each pair of edges.

    A grant belongs to the pair whose first edge (earlier of ref and fb) is the last one before it.
    """
    first_edges = np.asarray(first_edges, dtype=float)
    bounds = np.append(first_edges, np.inf)
    late = np.histogram(late_rises, bins=bounds)[0] if len(first_edges) else np.zeros(0, int)
    early = np.histogram(early_rises, bins=bounds)[0] if len(first_edges) else np.zeros(0, int)
    return late, early


def arbiter_errors(phase_ps, late_count, early_count):
    """Reference cycles whose decision is absent, doubled or of the wrong sign.

    phase_ps is fb minus ref for each cycle, so a positive phase must give exactly one late grant.
    """
    phase_ps = np.asarray(phase_ps, dtype=float)
    late_count = np.asarray(late_count)
    early_count = np.asarray(early_count)
    if not (phase_ps.shape == late_count.shape == early_count.shape):
        raise MeasureError("phase and decision lists differ in length")
    if np.any(phase_ps == 0):
        raise MeasureError("a phase error of exactly zero has no right answer")
    want_late = phase_ps > 0
    right = np.where(want_late, (late_count == 1) & (early_count == 0), (early_count == 1) & (late_count == 0))
    return np.nonzero(~right)[0]


def retimed_errors(sample_times, grant_times_late, grant_times_early, flags_late, flags_early):
    """Logic cycles whose retimed flags differ from the grants caught in the window before them.

    flags_*[j] is the flag read at the logic edge after sample j; it must be set exactly when at
    least one grant of that kind rose between sample j-1 and sample j.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    flags_late = np.asarray(flags_late, dtype=bool)
    flags_early = np.asarray(flags_early, dtype=bool)
    if sample_times.size < 2 or flags_late.shape != flags_early.shape or flags_late.size != sample_times.size - 1:
        raise MeasureError("sample times and flags do not line up")
    want_late = np.histogram(grant_times_late, bins=sample_times)[0] > 0
    want_early = np.histogram(grant_times_early, bins=sample_times)[0] > 0
    return np.nonzero((want_late != flags_late) | (want_early != flags_early))[0]


def retimer_margin(grant_times, sample_times):
    """Smallest distance in ps from any grant edge to any retimer sample, before or after it."""
    grants = np.asarray(grant_times, dtype=float)
    samples = np.asarray(sample_times, dtype=float)
    if not grants.size or not samples.size or not np.all(np.isfinite(grants)) or not np.all(np.isfinite(samples)):
        raise MeasureError("the retimer margin needs grant and sample times")
    return float(np.min(np.abs(grants[:, None] - samples[None, :]))) * 1e12


def bisect_offset(decide, low_ps, high_ps, resolution_ps=0.05, max_steps=40):
    """Phase at which decide() turns from early (-1) to late (+1), by bisection.

    decide(phase) must return -1 at low_ps and +1 at high_ps; anything else fails.
    """
    if decide(low_ps) != -1 or decide(high_ps) != 1:
        raise MeasureError(f"the decision does not change sign between {low_ps} and {high_ps} ps")
    for _ in range(max_steps):
        if high_ps - low_ps <= resolution_ps:
            return 0.5 * (low_ps + high_ps), high_ps - low_ps
        middle = 0.5 * (low_ps + high_ps)
        answer = decide(middle)
        if answer == 1:
            high_ps = middle
        elif answer == -1:
            low_ps = middle
        else:
            raise MeasureError(f"no clean decision at {middle} ps")
    raise MeasureError("bisection did not converge")


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns, header has {len(header)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: garbled table")
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


# stimulus

def rail_points(rises_ps, stop_ps, period_ps=PERIOD_PS):
    """Corners of a true rail rising at each time and falling half a period later, as (ps, high)."""
    half = RAIL_EDGE_PS / 2
    points = [(0.0, False)]
    for rise in rises_ps:
        for t, high in ((rise - half, False), (rise + half, True), (rise + period_ps / 2 - half, True),
                        (rise + period_ps / 2 + half, False)):
            if points[-1][0] < t < stop_ps:
                points.append((t, high))
    points.append((stop_ps, points[-1][1]))
    return points


def rails(name, rises_ps, stop_ps, period_ps=PERIOD_PS):
    """Sources of one rail pair at a line-like swing, rising at each time, for a buffer copy."""
    points = rail_points(rises_ps, stop_ps, period_ps)
    true = " ".join(f"{t:.4f}p {{vddl_level * {int(high)}}}" for t, high in points)
    comp = " ".join(f"{t:.4f}p {{vddl_level * {int(not high)}}}" for t, high in points)
    return f"V{name}_p {name}_p 0 PWL({true})\nV{name}_n {name}_n 0 PWL({comp})\n"


def has_divider(setup):
    return ".subckt cacsam_div4" in Path(setup.netlist).read_text().lower()


def stand_in_delay(setup, clock_delay_ps=None):
    """The stand-in divider's delay, known only at the locked corners and needed only without a divider."""
    if clock_delay_ps is not None or has_divider(setup):
        return clock_delay_ps
    if setup.corner not in CLOCK_DELAY_PS:
        raise MeasureError(f"no clk_logic delay is known at {setup.corner}: give --clock-delay")
    return CLOCK_DELAY_PS[setup.corner]


def stand_in_clock(ref_rises, clock_delay_ps, stop_ps, period_ps=PERIOD_PS):
    """clk_logic from a buffer copy driven clock_delay_ps after every fourth ref edge, for a netlist
    without a divider."""
    clock_rises = [rise + clock_delay_ps for rise in ref_rises[::4]]
    return (".param use_divider=0\n" + rails("ck", clock_rises, stop_ps, period_ps)
            + "Xck ck_p ck_n 0 clk_logic ck_out vdd_drv 0 cacsam_outbuf\n"
            + "Cck_out ck_out 0 {10f * c_spread}\n")


def run_deck(setup, name, ref_rises, fb_rises, clock_delay_ps, stop_ps, release_ps, step_ps=1.0,
             period_ps=PERIOD_PS):
    """One run of the detector deck with these edges; its table (TABLE_NAMES) and CPU seconds."""
    stimuli = f".param bench_edges=1 release={release_ps:.1f}p stop={stop_ps:.1f}p step={step_ps}p\n"
    stimuli += rails("rf", ref_rises, stop_ps, period_ps) + rails("fb", fb_rises, stop_ps, period_ps)
    if not has_divider(setup):
        stimuli += stand_in_clock(ref_rises, clock_delay_ps, stop_ps, period_ps)
    text = sim.run_plain(setup, "detector", stimuli, run_name=name)
    table_path = setup.folder / f"{name}.txt"
    (setup.folder / "detector.txt").replace(table_path)
    return read_table(table_path, TABLE_NAMES), sim.cpu_seconds(text)


def edges(count, start_ps, phases_ps, period_ps=PERIOD_PS):
    ref = start_ps + period_ps * np.arange(count)
    return ref, ref + np.asarray(phases_ps, dtype=float)


# runs

def _threshold(table):
    return 0.5 * float(np.max(table["ref"]))


def check_cleared(table, level, first_edge, name):
    """Fails when a grant is still high at the first edge, because the start-up has not cleared."""
    index = min(int(np.searchsorted(table["time"], first_edge)), len(table["time"]) - 1)
    if table["late_g"][index] > level or table["early_g"][index] > level:
        raise MeasureError(f"{name}: a grant is still high at the first edge ({first_edge * 1e12:.1f} ps), "
                           "so the detector had not cleared its start-up state")


def decide_run(setup, phase_ps, clock_delay_ps, name, cycles=3, period_ps=PERIOD_PS):
    """Run a few cycles at one phase error; the arbiter's decision (+1 late, -1 early) and the pin phase."""
    ref, fb = edges(cycles, PROBE_START_PS, [phase_ps] * cycles, period_ps)
    stop = ref[-1] + 0.6 * period_ps
    table, seconds = run_deck(setup, name, ref, fb, clock_delay_ps, stop, 100.0, period_ps=period_ps)
    level = _threshold(table)
    ref_t = crossings(table["time"], table["ref"], level)
    fb_t = crossings(table["time"], table["fb"], level)
    if len(ref_t) != cycles or len(fb_t) != cycles:
        raise MeasureError(f"{name}: {len(ref_t)} ref and {len(fb_t)} fb edges, expected {cycles}")
    first = np.minimum(ref_t, fb_t)
    check_cleared(table, level, first[0], name)
    late, early = decision_of(first, crossings(table["time"], table["late_g"], level),
                              crossings(table["time"], table["early_g"], level))
    # the first pair after start-up is not judged
    late, early = late[1:], early[1:]
    if np.all(late == 1) and np.all(early == 0):
        answer = 1
    elif np.all(early == 1) and np.all(late == 0):
        answer = -1
    else:
        answer = 0
    return answer, float(np.mean((fb_t - ref_t)[1:]) * 1e12), seconds


def detector_offset(setup, clock_delay_ps=None, resolution_ps=0.05, bracket_ps=5.0, period_ps=PERIOD_PS):
    """Detector offset in ps: the fb minus ref time at the pins where the decision flips."""
    clock_delay_ps = stand_in_delay(setup, clock_delay_ps)
    pin_phase = {}
    cpu = [0.0]

    def decide(phase):
        answer, pin, seconds = decide_run(setup, phase, clock_delay_ps, f"offset_{len(pin_phase)}", period_ps=period_ps)
        pin_phase[phase] = pin
        cpu[0] += seconds
        return answer

    # an uneven bracket keeps the midpoints off exactly zero, where a perfectly symmetric
    # arbiter in a noiseless simulation never resolves
    middle, width = bisect_offset(decide, -bracket_ps, 0.98 * bracket_ps, resolution_ps)
    # the stimulus phase maps to the pin phase through identical drivers; use the nearest pin reading
    nearest = min(pin_phase, key=lambda phase: abs(phase - middle))
    skew = pin_phase[nearest] - nearest
    return middle + skew, width, cpu[0]


def sweep_phases(period_ps=PERIOD_PS):
    magnitudes = SWEEP_MAGNITUDES_PS + [fraction * period_ps / 2 for fraction in HALF_PERIOD_FRACTIONS]
    phases = []
    for value in magnitudes + RETURN_PS + [-m for m in magnitudes]:
        phases += [value] * HOLD_CYCLES
    return np.array(phases, dtype=float)


def flip_point(phases_ps, answers):
    """Phase where the decision turns from early (-1) to late (+1), and the width of its bracket.

    The flip lies between the largest phase decided early and the smallest decided late. Where
    those overlap (a late decision below an early one) the overlap is the bracket. A cycle with
    no clean decision fails, and so does a grid that does not hold both decisions.
    """
    phases = np.asarray(phases_ps, dtype=float)
    answers = np.asarray(answers)
    if phases.shape != answers.shape or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasureError("phases and decisions differ in length or are empty")
    if np.any((answers != 1) & (answers != -1)):
        raise MeasureError("a cycle of the grid has no clean decision")
    early, late = phases[answers == -1], phases[answers == 1]
    if not early.size or not late.size:
        raise MeasureError(f"the grid from {phases.min():.2f} to {phases.max():.2f} ps does not hold the flip")
    low, high = sorted((float(early.max()), float(late.min())))
    return 0.5 * (low + high), high - low


def offset_grid(setup, period_ps=PERIOD_PS, clock_delay_ps=None, grid_ps=GRID_PS, name="offset_grid"):
    """Detector offset from one run, for the model and loop benches.

    After GRID_LEAD_CYCLES reference cycles, every cycle holds the next fb minus ref phase of
    grid_ps, with the input at period_ps. The arbiter resets every cycle, and each phase follows
    one of the other sign, so a decision that leans on the one before shows up as an overlap.
    The offset is the fb minus ref time at the pins where the decision flips (flip_point), so
    with the default grid it is resolved to 0.24 ps within 0.12 ps of zero and to 0.76 ps up to
    0.5 ps. About 4.4 ns of the detector deck.
    Returns (offset_ps, bracket_ps, cpu_seconds).
    """
    clock_delay_ps = stand_in_delay(setup, clock_delay_ps)
    phases = [GRID_LEAD_PS] * GRID_LEAD_CYCLES + list(grid_ps)
    ref, fb = edges(len(phases), PROBE_START_PS, phases, period_ps)
    stop = ref[-1] + 0.6 * period_ps
    table, seconds = run_deck(setup, name, ref, fb, clock_delay_ps, stop, 100.0, period_ps=period_ps)
    level = _threshold(table)
    ref_t = crossings(table["time"], table["ref"], level)
    fb_t = crossings(table["time"], table["fb"], level)
    if len(ref_t) != len(phases) or len(fb_t) != len(phases):
        raise MeasureError(f"{name}: {len(ref_t)} ref and {len(fb_t)} fb edges, expected {len(phases)}")
    first = np.minimum(ref_t, fb_t)
    check_cleared(table, level, first[0], name)
    late, early = decision_of(first, crossings(table["time"], table["late_g"], level),
                              crossings(table["time"], table["early_g"], level))
    answers = np.where((late == 1) & (early == 0), 1, np.where((early == 1) & (late == 0), -1, 0))
    pin = (fb_t - ref_t) * 1e12
    offset, bracket = flip_point(pin[GRID_LEAD_CYCLES:], answers[GRID_LEAD_CYCLES:])
    return offset, bracket, seconds


def sweep(setup, clock_delay_ps=None, period_ps=PERIOD_PS):
    clock_delay_ps = stand_in_delay(setup, clock_delay_ps)
    phases = sweep_phases(period_ps)
    lead = np.full(SETTLE_CYCLES, 100.0)
    all_phases = np.concatenate([lead, phases, [10.0] * 4])
    start = 300.0
    ref, fb = edges(len(all_phases), start, all_phases, period_ps)
    release = ref[RESET_CYCLES] - 100.0
    stop = ref[-1] + 0.6 * period_ps
    table, seconds = run_deck(setup, "sweep", ref, fb, clock_delay_ps, stop, release, period_ps=period_ps)
    return analyse_sweep(table, all_phases, SETTLE_CYCLES, period_ps), seconds


def analyse_sweep(table, all_phases, first_checked, period_ps=PERIOD_PS):
    level = _threshold(table)
    t = table["time"]
    ref_t = crossings(t, table["ref"], level)
    fb_t = crossings(t, table["fb"], level)
    if len(ref_t) != len(all_phases) or len(fb_t) != len(all_phases):
        raise MeasureError(f"sweep: {len(ref_t)} ref and {len(fb_t)} fb edges, expected {len(all_phases)}")
    late_g = crossings(t, table["late_g"], level)
    early_g = crossings(t, table["early_g"], level)
    first = np.minimum(ref_t, fb_t)
    late, early = decision_of(first, late_g, early_g)
    pin_phase = (fb_t - ref_t) * 1e12
    # the stimulus sign is the truth, so a pin skew can't flip the label of the 0.1 ps cycles
    checked = slice(first_checked, len(all_phases) - 1)
    arbiter_bad = arbiter_errors(np.sign(all_phases[checked]), late[checked], early[checked])

    # flag j is read at the first logic edge after sample j and covers the grants since sample j-1
    samples = crossings(t, table["cks"], level)
    samples = samples[samples > ref_t[first_checked]]
    clock_edges = crossings(t, table["clk_logic"], level)
    flags_late, flags_early = [], []
    for sample in samples:
        later = clock_edges[clock_edges > sample]
        if not len(later):
            break
        index = min(np.searchsorted(t, later[0]), len(t) - 1)
        flags_late.append(table["late"][index] > level)
        flags_early.append(table["early"][index] > level)
    samples = samples[:len(flags_late)]
    if len(samples) < 2:
        raise MeasureError("sweep: fewer than two retimer samples")
    retimed_bad = retimed_errors(samples, late_g, early_g, flags_late[1:], flags_early[1:])
    margin = retimer_margin(np.concatenate([late_g, early_g]), samples[1:])

    window = (t >= ref_t[first_checked]) & (t <= ref_t[first_checked] + period_ps * 1e-12 * 4 *
                                             ((len(all_phases) - first_checked - 2) // 4))
    power = -float(np.trapezoid(table["idet"][window], t[window]) / (t[window][-1] - t[window][0]))
    return {
        "arbiter_wrong": len(arbiter_bad),
        "retimed_wrong": len(retimed_bad),
        "decisions_checked": len(all_phases) - 1 - first_checked,
        "logic_cycles_checked": len(samples) - 1,
        "retimer_margin_ps": margin,
        "current_a": power,
        "smallest_phase_ps": float(np.min(np.abs(pin_phase[checked]))),
        "largest_phase_ps": float(np.max(np.abs(pin_phase[checked]))),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--clock-delay", type=float, default=None, help="clk_logic after ref, ps")
    parser.add_argument("--skip-offset", action="store_true")
    sim.add_period_option(parser)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  Path(__file__).resolve().parent.parent / "build" / "bbpd" / args.corner).resolve()
    try:
        setup = sim.setup(folder, args.corner)
        source = "cacsam_div4 on ref" if has_divider(setup) else "a buffer copy standing in for the divider"
        print(f"# clk_logic from {source}")
        results, _ = sweep(setup, args.clock_delay, args.period_ps)
        vdd = sim.corner_params(setup.corner)[1]
        print(f"arbiter_wrong = {results['arbiter_wrong']}")
        print(f"retimed_wrong = {results['retimed_wrong']}")
        print(f"wrong_decisions = {results['arbiter_wrong'] + results['retimed_wrong']}")
        print(f"decisions_checked = {results['decisions_checked']}")
        print(f"logic_cycles_checked = {results['logic_cycles_checked']}")
        print(f"retimer_margin_ps = {results['retimer_margin_ps']:.2f}")
        print(f"smallest_phase_ps = {results['smallest_phase_ps']:.3f}")
        print(f"largest_phase_ps = {results['largest_phase_ps']:.2f}")
        print(f"power_mw = {results['current_a'] * vdd * 1e3:.5f}")
        if not args.skip_offset:
            offset, width, _ = detector_offset(setup, args.clock_delay, period_ps=args.period_ps)
            print(f"offset_ps = {offset:.3f}")
            print(f"offset_resolution_ps = {width:.3f}")
    except (sim.SimError, MeasureError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
