"""Figures of a closed-loop run, from its trace of one row a logic cycle."""

import numpy as np

ALL_OPEN = 0xFF


class FigureError(ValueError):
    pass


def column(trace, key):
    if not trace:
        raise FigureError("the trace is empty")
    try:
        return np.array([row[key] for row in trace])
    except KeyError:
        raise FigureError(f"the trace has no column {key}") from None


def thermometer_code(m, u):
    """Fine code from the header lines m[7:1] and u[15:1], given as integers; a bubble fails."""
    sixteens, units = bin(m).count("1"), bin(u).count("1")
    if m != (1 << sixteens) - 1 or u != (1 << units) - 1:
        raise FigureError(f"m = {m:#x} and u = {u:#x} are not thermometer codes")
    return 16 * sixteens + units


def first_lock(trace, start_ps=0.0):
    """Index of the first cycle at or after start_ps with the lock pin set and every output open."""
    time = column(trace, "time_ps")
    ready = (column(trace, "locked") == 1) & (column(trace, "oe") == ALL_OPEN) & (time >= start_ps)
    if not ready.any():
        return None
    return int(np.argmax(ready))


def lock_time_ns(trace, start_ps):
    """Time from start_ps to the first cycle in lock with every output open, or None."""
    index = first_lock(trace, start_ps)
    if index is None:
        return None
    return (trace[index]["time_ps"] - start_ps) / 1e3


def placement_ns(trace, start_ps, track_state):
    """Time from start_ps to the first cycle in the tracking state, after the search, the
    placement and the release wait, or None."""
    row = next((row for row in trace if row["time_ps"] >= start_ps and row["state"] == track_state), None)
    return None if row is None else (row["time_ps"] - start_ps) / 1e3


def held(trace, start_index, stop_ps=None):
    """True when lock and every output stay on from start_index to stop_ps (or the end)."""
    rows = trace[start_index:]
    if stop_ps is not None:
        rows = [row for row in rows if row["time_ps"] < stop_ps]
    if not rows:
        raise FigureError("no cycles to judge")
    return all(row["locked"] == 1 and row["oe"] == ALL_OPEN for row in rows)


def gated_cycles(trace, start_ps, stop_ps):
    """Logic cycles in [start_ps, stop_ps) with any output gated."""
    rows = [row for row in trace if start_ps <= row["time_ps"] < stop_ps]
    if not rows:
        raise FigureError(f"no cycles between {start_ps:g} and {stop_ps:g} ps")
    return sum(row["oe"] != ALL_OPEN for row in rows)


def dither_codes_pp(trace, start_index, stop_index=None):
    """Peak-to-peak fine code at the line, from start_index on."""
    fine = column(trace, "line_fine")[start_index:stop_index]
    if fine.size == 0:
        raise FigureError("no cycles after lock")
    return int(fine.max() - fine.min())


def mean_error_ps(trace, start_index, stop_index=None):
    errors = np.concatenate([row["errors"] for row in trace[start_index:stop_index]]) if trace[start_index:] else []
    if len(errors) == 0:
        raise FigureError("no phase errors to average")
    return float(np.mean(errors))


def carry_excursions(trace, before=8, after=8):
    """Tap 8 excursion at each carry, a coarse change with every output open.

    The excursion is the largest distance of the phase error from its mean over the `before`
    cycles ahead of the carry, over the carry's cycle and the `after` cycles that follow. Returns
    one (time_ps, direction, excursion_ps) a carry.
    """
    coarse = column(trace, "coarse")
    oe = column(trace, "oe")
    results = []
    for index in range(1, len(trace)):
        if coarse[index] == coarse[index - 1] or oe[index] != ALL_OPEN or oe[index - 1] != ALL_OPEN:
            continue
        if index < before or index + after >= len(trace):
            raise FigureError(f"the carry at cycle {index} lacks {before} cycles before or {after} after it")
        base = np.mean(np.concatenate([row["errors"] for row in trace[index - before:index]]))
        window = np.concatenate([row["errors"] for row in trace[index:index + after + 1]])
        results.append((trace[index]["time_ps"], int(np.sign(coarse[index] - coarse[index - 1])),
                        float(np.max(np.abs(window - base)))))
    return results
