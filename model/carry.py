"""Tap 8 across a carry in the model, with the coarse bank at once and vddl as a first-order lag."""

import math

from model import cacsam_model as model

EXCURSION_EDGES = 4
STAGES = 8
BEFORE_EDGES = 4


class CarryError(ValueError):
    pass


class Carry:
    """Line delay against time across one carry.

    Times are in ps from a tap 0 rising edge, so tap 0 rises at every multiple of the period.
    The coarse code changes at coarse_time_ps and acts on every stage from then on. The fine
    code changes at fine_time_ps, and from then on vddl relaxes toward it with the time constant
    at the new codes in the move's direction. The lag is taken in line delay at the new coarse
    code, as in the model's plant. scale multiplies every delay of the table, for a supply and
    temperature away from the corner's.
    """

    def __init__(self, table, taus, period_ps, before, after, fine_time_ps, coarse_time_ps, scale=1.0):
        if not isinstance(taus, model.TauTable):
            raise CarryError("a carry needs vddl's time constants at the corner")
        grid = table.grid()
        if grid is None:
            raise CarryError("a carry needs a delay at every code, from a filled table")
        for coarse, fine in (before, after):
            if not (0 <= coarse < model.COARSE_CODES and 0 <= fine < model.FINE_CODES):
                raise CarryError(f"codes out of range: coarse {coarse} fine {fine}")
        if not (math.isfinite(period_ps) and period_ps > 0 and math.isfinite(scale) and scale > 0):
            raise CarryError(f"bad period {period_ps} or delay scale {scale}")
        self.grid = grid if scale == 1.0 else [[delay * scale for delay in row] for row in grid]
        self.period_ps = period_ps
        self.before, self.after = before, after
        self.fine_time_ps, self.coarse_time_ps = fine_time_ps, coarse_time_ps
        row = self.grid[after[0]]
        self.start_delay, self.end_delay = row[before[1]], row[after[1]]
        move = after[1] - before[1]
        self.tau_ps = taus.tau_ps(after[0], after[1], 1 if move >= 0 else -1)

    def fine_at(self, time_ps):
        """The fine code that vddl would give when settled, at time_ps."""
        if time_ps < self.fine_time_ps:
            return float(self.before[1])
        missing = math.exp(-(time_ps - self.fine_time_ps) / self.tau_ps)
        delay = self.end_delay + (self.start_delay - self.end_delay) * missing
        return model.row_fine(self.grid[self.after[0]], delay)

    def stage_ps(self, time_ps):
        coarse = self.before[0] if time_ps < self.coarse_time_ps else self.after[0]
        return model.row_delay(self.grid[coarse], self.fine_at(time_ps)) / STAGES

    def arrival_ps(self, launch_ps):
        """Time at which the edge that leaves tap 0 at launch_ps reaches tap 8. Each stage takes
        the line's state at the middle of the edge's pass through it."""
        time = launch_ps
        for _ in range(STAGES):
            guess = self.stage_ps(time)
            time += self.stage_ps(time + guess / 2)
        return time


def tap8_errors(carry, first_ps, last_ps):
    """Arrival and phase error (ps) of every tap 8 edge that arrives between first_ps and last_ps.

    The error is the nearest tap 0 edge minus the tap 8 edge, positive when tap 8 is early.
    """
    period = carry.period_ps
    longest = max(max(row) for row in carry.grid)
    launch = math.floor((first_ps - 2 * longest) / period)
    edges = []
    while launch * period <= last_ps:
        arrival = carry.arrival_ps(launch * period)
        if first_ps <= arrival < last_ps:
            nearest = round(arrival / period) * period
            edges.append((arrival, nearest - arrival))
        launch += 1
    return edges


def carry_excursion(table, taus, period_ps, before, after, fine_time_ps, coarse_time_ps, start_ps=None,
                    edges=EXCURSION_EDGES, scale=1.0, tap0_ps=0.0):
    """Signed excursion (ps) of tap 8 across a carry from before to after (coarse, fine).

    Measured as the glitch bench measures the transistors: the error of the first `edges` tap 8
    edges at or after the coarse change, less the mean error of the tap 8 edges between start_ps
    (BEFORE_EDGES periods ahead of the change unless given) and the change, taken where it is
    largest. Positive when tap 8 is early. The times may be given on any time base in which a
    tap 0 rising edge falls at tap0_ps. Returns the excursion and the edges [(arrival, error)],
    with the arrivals on the time base of tap0_ps = 0.
    """
    fine_time_ps, coarse_time_ps = fine_time_ps - tap0_ps, coarse_time_ps - tap0_ps
    carry = Carry(table, taus, period_ps, before, after, fine_time_ps, coarse_time_ps, scale)
    change = coarse_time_ps
    start = change - BEFORE_EDGES * period_ps if start_ps is None else start_ps - tap0_ps
    found = tap8_errors(carry, start, change + (edges + 1) * period_ps)
    ahead = [error for arrival, error in found if arrival < change]
    following = [error for arrival, error in found if arrival >= change][:edges]
    if len(ahead) < 2 or len(following) < edges:
        raise CarryError("too few tap 8 edges on one side of the carry")
    mean = sum(ahead) / len(ahead)
    deviation = max((error - mean for error in following), key=abs)
    return deviation, found


def carries(trace):
    """Codes before and after every carry of a closed-loop trace: a coarse change with every
    output open in both cycles. Returns (index, (coarse, fine) before, (coarse, fine) after)."""
    found = []
    for index in range(1, len(trace)):
        previous, row = trace[index - 1], trace[index]
        if row["coarse"] == previous["coarse"] or row["oe"] != 0xFF or previous["oe"] != 0xFF:
            continue
        found.append((index, (previous["coarse"], previous["fine"]), (row["coarse"], row["fine"])))
    return found
