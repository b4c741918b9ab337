"""Waveform measurements of the closed-loop bench."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, *names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as file:
            header = file.readline().split()
            rows = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not header or rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} has no data or a header that does not fit its columns")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    return columns


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("waveform time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation, for rising or falling edges."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    step = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) * (t1 - t0) / step


def phase_errors(fb_edges, ref_edges, period):
    """Phase error at each fb edge: the nearest ref edge minus the fb edge.

    Positive means fb came first (early, line too short, the loop must add delay). The nearest
    ref edge is the next one in lock, so the error is taken modulo the period and must lie within
    half a period of zero. fb edges with no ref edge on both sides are dropped.
    """
    fb = np.asarray(fb_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges for a phase error")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edge times must increase")
    fb = fb[(fb > ref[0]) & (fb < ref[-1])]
    if fb.size == 0:
        raise MeasureError("no fb edge lies between two ref edges")
    after = np.searchsorted(ref, fb)
    to_next = ref[after] - fb
    to_previous = ref[after - 1] - fb
    errors = np.where(to_next <= -to_previous, to_next, to_previous)
    if np.any(np.abs(errors) > 0.5 * period * 1.05):
        raise MeasureError("a ref edge is missing near an fb edge")
    return fb, errors


def window(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = (times >= start) & (times <= stop)
    if not np.any(keep):
        raise MeasureError(f"no sample between {start:.4g} and {stop:.4g}")
    return times[keep], values[keep]


def within_band(times, errors, start, stop, band):
    """1 when every phase error in the window lies within plus or minus band."""
    return int(np.all(np.abs(window(times, errors, start, stop)[1]) <= band))


def whole_cycles(ref_edges, start, stop):
    """The first and last ref edges inside [start, stop], so the span holds whole reference cycles."""
    ref = np.asarray(ref_edges, dtype=float)
    inside = ref[(ref >= start) & (ref <= stop)]
    if inside.size < 2:
        raise MeasureError("the window holds no whole reference cycle")
    return float(inside[0]), float(inside[-1]), inside.size - 1


def mean_power(t, power, start, stop):
    """Average of a power waveform over [start, stop], trapezoidal, interpolated at both ends."""
    t, power = _waveform(t, power)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("the power window lies outside the waveform")
    inner = (t > start) & (t < stop)
    span = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, power)], power[inner], [np.interp(stop, t, power)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (stop - start))


def sample(t, v, times, level):
    """Logic levels of v at the given times: 1 above level, 0 below."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return (np.interp(times, t, v) >= level).astype(int)


def thermometer_code(m_bits, u_bits):
    """Fine code from the header lines: 16 for each m line high plus 1 for each u line high.

    Lines are given from m1 and u1 up. A set of lines that is not a thermometer code (a high line
    above a low one) raises, because it means a line was decoded or wired wrongly.
    """
    m_bits = np.atleast_2d(np.asarray(m_bits, dtype=int))
    u_bits = np.atleast_2d(np.asarray(u_bits, dtype=int))
    if m_bits.shape[-1] != 7 or u_bits.shape[-1] != 15 or m_bits.shape[0] != u_bits.shape[0]:
        raise MeasureError("the header has seven m lines and fifteen u lines")
    for bits in (m_bits, u_bits):
        if np.any(np.diff(bits, axis=1) > 0):
            raise MeasureError("header lines are not a thermometer code")
    return 16 * m_bits.sum(axis=1) + u_bits.sum(axis=1)


def decisions_per_cycle(ref_edges, early_edges, late_edges):
    """Early and late pulses counted at each ref edge, from halfway to the edge before to halfway
    to the edge after, because the arbiter grants on the first of ref and fb and so can fire a
    little before ref when fb leads."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2 or np.any(np.diff(ref) <= 0):
        raise MeasureError("a decision count needs two or more increasing ref edges")
    middles = (ref[1:] + ref[:-1]) / 2
    bins = np.concatenate([[ref[0] - (middles[0] - ref[0])], middles, [ref[-1] + (ref[-1] - middles[-1])]])
    early = np.histogram(np.asarray(early_edges, dtype=float), bins=bins)[0]
    late = np.histogram(np.asarray(late_edges, dtype=float), bins=bins)[0]
    return early, late


def count_decisions(early, late):
    """Decisions: reference cycles with exactly one early or late pulse. Returns (good, cycles)."""
    early = np.asarray(early, dtype=int)
    late = np.asarray(late, dtype=int)
    if early.shape != late.shape or early.size == 0:
        raise MeasureError("early and late counts must cover the same cycles")
    return int(np.sum(early + late == 1)), int(early.size)


def flags_per_logic_cycle(t, early, late, clock_edges, level, lead):
    """The retimed flags as the logic takes them, sampled lead seconds before each clk_logic edge."""
    times = np.asarray(clock_edges, dtype=float) - lead
    return sample(t, early, times, level), sample(t, late, times, level)


def first_change(times, codes, start):
    """Time and sign of the first code change after start, or (None, 0) when the code never moves."""
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if times.shape != codes.shape or times.size == 0:
        raise MeasureError("code times and codes must be equal arrays")
    after = np.nonzero(times >= start)[0]
    if after.size == 0:
        raise MeasureError("no code sample after the start")
    first = after[0]
    moved = np.nonzero(codes[first:] != codes[first])[0]
    if moved.size == 0:
        return None, 0
    index = first + moved[0]
    return float(times[index]), int(np.sign(codes[index] - codes[index - 1]))


def latency_cycles(decision_edge, change_time, logic_period):
    """Loop latency in logic cycles: from the ref edge of the first decision taken to the code change."""
    if change_time is None or change_time <= decision_edge:
        raise MeasureError("the code change must come after the decision's ref edge")
    return (change_time - decision_edge) / logic_period


def correction_sign_ok(error_times, errors, start, change_time, change_sign):
    """1 when the first code change has the sign of the mean phase error between start and it.

    A positive error (fb early, line too short) must raise the fine code, a negative one lower it.
    No change, or no error measured before it, gives 0.
    """
    error_times = np.asarray(error_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if change_time is None:
        return 0
    before = (error_times >= start) & (error_times < change_time)
    if not np.any(before):
        return 0
    return int(change_sign == int(np.sign(np.mean(errors[before]))))


def first_taken_decision(clock_edges, early_flags, late_flags, decision_times, ref_edges, start):
    """Ref edge of the first decision that the logic takes after start.

    The logic drops the first flag it sees after its reset, so the second clk_logic edge with a
    flag set takes decisions. Those flags left the retimer at the edge before, which caught the
    decisions made between the two edges before that. The earliest of them names the ref edge.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    flagged = [k for k in range(clock_edges.size)
               if clock_edges[k] > start and (early_flags[k] or late_flags[k])]
    if len(flagged) < 2 or flagged[1] < 2:
        raise MeasureError("the logic took no decision")
    taken = flagged[1]
    decision_times = np.asarray(decision_times, dtype=float)
    caught = decision_times[(decision_times > clock_edges[taken - 2]) & (decision_times <= clock_edges[taken - 1])]
    if caught.size == 0:
        raise MeasureError("no detector decision lies in the retimer window of the first decision taken")
    ref_edges = np.asarray(ref_edges, dtype=float)
    earlier = ref_edges[ref_edges < caught[0]]
    if earlier.size == 0:
        raise MeasureError("no ref edge precedes the first decision taken")
    return float(earlier[-1])


def held_lock(times, errors, lock_flags, hold_cycles, per_cycle, band):
    """Locked: the lock flag is up in each of the last hold_cycles logic cycles, and every phase
    error of those cycles lies within band of their mean (the dither band).

    errors and times hold per_cycle reference cycles for each logic cycle of lock_flags.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    lock_flags = np.asarray(lock_flags, dtype=bool)
    if lock_flags.size < hold_cycles or errors.size != lock_flags.size * per_cycle or times.size != errors.size:
        raise MeasureError("the lock record is shorter than the hold window or its lengths disagree")
    if not lock_flags[-hold_cycles:].all():
        return 0
    last = errors[-hold_cycles * per_cycle:]
    return within_band(times[-last.size:], last - np.mean(last), times[-last.size], times[-1], band)


def output_skew(tap_times, tap_errors, out_times, out_errors, start, stop):
    """How much later the output pair sees tap 8 than the detector does, over the same window.

    The loop zeroes the error at the detector's inputs (the buffered taps), while the static phase
    error is defined at the outputs (ph8 against out0), so this adds to the detector's error.
    """
    return (float(np.mean(window(out_times, out_errors, start, stop)[1]))
            - float(np.mean(window(tap_times, tap_errors, start, stop)[1])))


# Step of the input period

def errors_by_ref(ref_edges, fb_edges, errors, period):
    """Phase errors keyed by the index of the ref edge that each fb edge is compared with.

    fb_edges and errors are the output of phase_errors, so every fb edge plus its error is a ref
    edge; an fb edge whose compared ref edge is more than a tenth of a period from every ref edge
    means the pairing went wrong, and fails.
    """
    ref = np.asarray(ref_edges, dtype=float)
    compared = np.asarray(fb_edges, dtype=float) + np.asarray(errors, dtype=float)
    index = np.clip(np.searchsorted(ref, compared), 1, ref.size - 1)
    index = np.where(np.abs(ref[index - 1] - compared) < np.abs(ref[index] - compared), index - 1, index)
    if np.any(np.abs(ref[index] - compared) > 0.1 * period):
        raise MeasureError("an fb edge is paired with no ref edge")
    if np.unique(index).size != index.size:
        raise MeasureError("two fb edges are paired with the same ref edge")
    return {int(k): float(error) for k, error in zip(index, errors)}


def comparison_windows(ref_edges, grants, clock_edges):
    """Logic window of the decision made at each ref edge: window j lies between clock edges
    j - 1 and j, so the logic takes its flag at clock edge j + 1.

    Each decision is paired with its nearest ref edge and placed by its own time. The arbiter can
    grant a little before ref reaches vdd/2 at tap 0 when fb leads, so a decision may come on
    either side of its ref edge. A ref edge without a decision is placed at the median offset of
    the others. Returns one window index for each ref edge, 0 up to the first clock edge.
    """
    ref = np.asarray(ref_edges, dtype=float)
    grants = np.sort(np.asarray(grants, dtype=float))
    clock = np.asarray(clock_edges, dtype=float)
    if ref.size < 2 or clock.size < 2 or grants.size == 0:
        raise MeasureError("windows need ref edges, clock edges and decisions")
    period = float(np.median(np.diff(ref)))
    index = np.clip(np.searchsorted(ref, grants), 1, ref.size - 1)
    index = np.where(np.abs(ref[index - 1] - grants) < np.abs(ref[index] - grants), index - 1, index)
    offsets = grants - ref[index]
    delay = float(np.median(offsets))
    if abs(delay) >= period / 4:
        raise MeasureError(f"decisions come {delay * 1e12:.0f} ps from their ref edges")
    times = ref + delay
    first = np.unique(index, return_index=True)[1]
    times[index[first]] = grants[first]
    return np.searchsorted(clock, times)


def trajectory_gap(transistor, model, indices, step_ps):
    """Largest difference between two phase-error trajectories at the given ref indices, in percent
    of the step. Both trajectories must hold every index."""
    missing = [k for k in indices if k not in transistor or k not in model]
    if missing or len(indices) == 0:
        raise MeasureError(f"the trajectories miss ref edges {missing[:5]}")
    if step_ps == 0:
        raise MeasureError("the step is zero")
    return 100.0 * max(abs(transistor[k] - model[k]) for k in indices) / abs(step_ps)


def share_removed(errors, step_ps, per_cycle=4):
    """Share of a step that the loop removed: the mean error of the first per_cycle errors after the
    step less that of the last per_cycle, over the step, which carries the sign of the error it
    makes."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * per_cycle or step_ps == 0:
        raise MeasureError("too few errors after the step")
    return float((np.mean(errors[:per_cycle]) - np.mean(errors[-per_cycle:])) / step_ps)


def toggling_outputs(t, waves, level, start, minimum):
    """Outputs with at least minimum rising edges after start."""
    return sum(int(np.sum(crossings(t, wave, level) > start) >= minimum) for wave in waves)


def number_edges(edges, stimulus, start, end):
    """Edges of a node that follows the stimulus edges with a delay below one period, numbered
    like the stimulus from the first stimulus edge after start - 1 period on.

    Returns the edges kept and the number of their first stimulus edge. Every stimulus edge from
    there up to the last but one must be followed by exactly one edge before the next, so the
    record, which ends at end, must reach the last stimulus edge.
    """
    edges = np.asarray(edges, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    if stimulus.size < 3 or np.any(np.diff(stimulus) <= 0):
        raise MeasureError("the stimulus needs three or more increasing edges")
    if end < stimulus[-1]:
        raise MeasureError(f"the record ends {(stimulus[-1] - end) * 1e12:.1f} ps before the last stimulus edge, "
                           f"so the edge that follows stimulus edge {stimulus.size - 2} can't be seen")
    first = int(np.searchsorted(stimulus, start - (stimulus[1] - stimulus[0])))
    counts = np.histogram(edges, bins=stimulus[first:])[0]
    if first >= stimulus.size - 2 or np.any(counts != 1):
        bad = np.nonzero(counts != 1)[0]
        raise MeasureError(f"stimulus edge {first + (bad[0] if bad.size else 0)} is followed by "
                           f"{counts[bad[0]] if bad.size else 0} edges before the next")
    kept = edges[(edges >= stimulus[first]) & (edges < stimulus[-1])]
    return kept, first


def _stepped(errors, step_ps):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("a step response needs two or more finite errors")
    if step_ps == 0 or not np.isfinite(step_ps):
        raise MeasureError("the step is zero")
    signed = errors * np.sign(step_ps)
    if signed[0] <= 0:
        raise MeasureError("the first error after the step does not carry the step's sign")
    return signed


def first_crossing(errors, step_ps):
    """First zero crossing of the phase error after a step, in reference cycles from the first
    error, interpolated between the errors either side, or None while the error keeps the step's
    sign. errors[0] is the first error that sees the step."""
    signed = _stepped(errors, step_ps)
    past = np.nonzero(signed <= 0)[0]
    if past.size == 0:
        return None
    index = int(past[0])
    return index - 1 + float(signed[index - 1] / (signed[index - 1] - signed[index]))


def overshoot(errors, step_ps):
    """Largest excursion of the error past zero after its first crossing, in the error's unit."""
    crossing = first_crossing(errors, step_ps)
    if crossing is None:
        raise MeasureError("the error never crosses zero, so it has no overshoot")
    signed = _stepped(errors, step_ps)
    return float(max(0.0, -np.min(signed[int(np.ceil(crossing)):])))
