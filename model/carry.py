"""Tap 8 across a carry or a tracking step in the model, with the coarse bank at once, vddl as a
first-order lag and the tracking DAC's slow lag."""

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


# Tracking steps

STEP_START_CYCLES = 8
STEP_SETTLE_TAUS = 6
LOOP_EVERY = (1, 16)
DAC_CARRY = 511


class Vddl:
    """vddl kept as the delay it gives when settled, in one coarse code's row. Every new fine
    code starts a relaxation toward its own delay, from wherever the last one had got to."""

    def __init__(self, row, taus, coarse, fine):
        self.row, self.taus, self.coarse = row, taus, coarse
        self.code = fine
        self.start_ps, self.start, self.target, self.tau = -math.inf, row[fine], row[fine], 1.0

    def delay_at(self, time_ps):
        if self.start == self.target or time_ps <= self.start_ps:
            return self.start if time_ps <= self.start_ps else self.target
        return self.target + (self.start - self.target) * math.exp(-(time_ps - self.start_ps) / self.tau)

    def command(self, time_ps, fine):
        fine = min(max(int(fine), 0), model.FINE_CODES - 1)
        if fine == self.code:
            return
        self.start, self.start_ps = self.delay_at(time_ps), time_ps
        self.tau = self.taus.tau_ps(self.coarse, fine, 1 if fine > self.code else -1)
        self.target, self.code = self.row[fine], fine


class TrackingStep:
    """The line across one DAC step at a fixed coarse code: vddl's lag on the fine code and vtrkp
    relaxing from the old code's level to the new one's with the DAC's slow time constant."""

    def __init__(self, table, element, taus, period_ps, coarse, fine, trk_before, trk_after, vdd_v, step_ps,
                 tau_ps=model.TAU_SLOW_PS, scale=1.0, carry_lsb=1.0):
        if not isinstance(taus, model.TauTable) or not isinstance(element, model.ElementTable):
            raise CarryError("a tracking step needs vddl's time constants and the element's table")
        grid = table.grid()
        if grid is None:
            raise CarryError("a tracking step needs a delay at every code, from a filled table")
        if not (0 <= coarse < model.COARSE_CODES and 0 <= fine < model.FINE_CODES
                and 0 <= trk_before < model.DAC_CODES and 0 <= trk_after < model.DAC_CODES):
            raise CarryError(f"codes out of range: coarse {coarse} fine {fine} DAC {trk_before} to {trk_after}")
        if not all(math.isfinite(value) and value > 0 for value in (period_ps, vdd_v, tau_ps, scale)):
            raise CarryError("bad period, supply, time constant or delay scale")
        self.row = grid[coarse]
        self.element, self.coarse, self.scale = element, coarse, scale
        self.period_ps, self.step_ps, self.tau_ps = period_ps, step_ps, tau_ps
        lsb = vdd_v / model.DAC_CODES
        self.v_before = trk_before * lsb
        self.v_after = self.v_before + (trk_after - trk_before) * carry_lsb * lsb
        for vtrkp in (self.v_before, self.v_after):
            if element.added_ps(coarse, vtrkp) is None:
                raise CarryError(f"the line has no swing at coarse {coarse} with vtrkp {vtrkp:.3f} V")
        self.vddl = Vddl(self.row, taus, coarse, fine)

    def vtrkp_at(self, time_ps):
        if time_ps < self.step_ps:
            return self.v_before
        return self.v_after + (self.v_before - self.v_after) * math.exp(-(time_ps - self.step_ps) / self.tau_ps)

    def stage_ps(self, time_ps):
        fine = model.row_fine(self.row, self.vddl.delay_at(time_ps))
        added = self.element.added_ps(self.coarse, self.vtrkp_at(time_ps), swing=False)
        return (model.row_delay(self.row, fine) + added) * self.scale / STAGES

    def arrival_ps(self, launch_ps):
        time = launch_ps
        for _ in range(STAGES):
            guess = self.stage_ps(time)
            time += self.stage_ps(time + guess / 2)
        return time


def loop_move(row, fine, error_ps, pending):
    """One fine code toward lock, and none while a code would not bring tap 8 nearer. The error
    is two cycles old, so the loop's own move of the cycle between is taken off it first."""
    if pending:
        error_ps -= row[fine] - row[min(max(fine - pending, 0), model.FINE_CODES - 1)]
    direction = 1 if error_ps > 0 else -1
    other = min(max(fine + direction, 0), model.FINE_CODES - 1)
    step = abs(row[other] - row[fine])
    return direction if step > 0 and abs(error_ps) > step / 2 else 0


def tracking_excursion(table, element, taus, period_ps, coarse, fine, trk_before, trk_after, vdd_v,
                       tau_ps=model.TAU_SLOW_PS, scale=1.0, loop_every=16, carry_lsb=1.0):
    """Signed worst excursion (ps) of tap 8 across one DAC step, positive when tap 8 is early, and
    the edges [(arrival, error)].

    The line starts settled at the codes given, and the period is their delay unless a period is
    given. The step comes at the first tap 0 edge of a logic cycle. A simplified fine loop moves
    one code every loop_every logic cycles toward lock, from the mean error of the last two edges
    of the cycle before last, as the carry study's loop does; 16 stands for the ALGC's lowest gain
    at lock. The run lasts STEP_SETTLE_TAUS of the DAC's time constant after the step, and the
    excursion is the largest distance of tap 8's error from its mean over the cycles before it.
    carry_lsb sets the step's size in codes of an ideal DAC, for a carry measured on transistors.
    """
    step_ps = STEP_START_CYCLES * model.REF_PER_LOGIC * period_ps
    line = TrackingStep(table, element, taus, period_ps, coarse, fine, trk_before, trk_after, vdd_v, step_ps,
                        tau_ps, scale, carry_lsb)
    cycles = STEP_START_CYCLES + math.ceil(STEP_SETTLE_TAUS * tau_ps / (model.REF_PER_LOGIC * period_ps))
    code = fine
    by_cycle = {}
    moves = {}
    edges = []
    for cycle in range(cycles):
        time = cycle * model.REF_PER_LOGIC * period_ps
        if cycle - 2 in by_cycle and cycle % loop_every == 0:
            seen = sum(by_cycle[cycle - 2][-2:]) / 2
            moves[cycle] = loop_move(line.row, code, seen, moves.get(cycle - 1, 0))
            code = min(max(code + moves[cycle], 0), model.FINE_CODES - 1)
            line.vddl.command(time, code)
        errors = []
        for launch in range(cycle * model.REF_PER_LOGIC, (cycle + 1) * model.REF_PER_LOGIC):
            arrival = line.arrival_ps(launch * period_ps)
            errors.append(round(arrival / period_ps) * period_ps - arrival)
            edges.append((arrival, errors[-1]))
        by_cycle[cycle] = errors
    ahead = [error for arrival, error in edges if arrival < step_ps]
    following = [error for arrival, error in edges if arrival >= step_ps]
    if len(ahead) < 2 or not following:
        raise CarryError("too few tap 8 edges on one side of the step")
    mean = sum(ahead) / len(ahead)
    return float(max((error - mean for error in following), key=abs)), edges


def lock_codes(table, element, period_ps, trk, vdd_v, scale=1.0):
    """Coarse and fine codes at which the line with the DAC at trk is nearest one period, with the
    coarse code whose fine code lands nearest mid-range."""
    grid = table.grid()
    if grid is None:
        raise CarryError("lock codes need a delay at every code, from a filled table")
    vtrkp = trk * vdd_v / model.DAC_CODES
    found = []
    for coarse in range(model.COARSE_CODES):
        added = element.added_ps(coarse, vtrkp)
        if added is None:
            continue
        fine = min(range(model.FINE_CODES), key=lambda f: abs((grid[coarse][f] + added) * scale - period_ps))
        miss = abs((grid[coarse][fine] + added) * scale - period_ps)
        found.append((miss > 1.0, abs(fine - 64), coarse, fine))
    if not found:
        raise CarryError(f"no coarse code keeps the swing with the DAC at {trk}")
    _, _, coarse, fine = min(found)
    return coarse, fine


def tracking_figures(table, element, taus, period_ps, vdd_v, lock=None, tau_ps=model.TAU_SLOW_PS, scale=1.0,
                     carry_lsb=1.0):
    """carry_excursion for the model bench: tap 8's excursion across the DAC's largest carry (511 to
    512) and across a step at the lock point, up and down apart, with the DAC's lag and the loop at
    its fastest and slowest. lock is (coarse, fine, trk), by default the lock codes with the DAC at
    512. Returns [(name, value)] with carry_excursion_ps the worst in size, and the signed worst up
    and down."""
    if lock is None:
        lock = (*lock_codes(table, element, period_ps, 512, vdd_v, scale), 512)
    coarse, fine, trk = lock
    carry_coarse, carry_fine = lock_codes(table, element, period_ps, DAC_CARRY, vdd_v, scale)
    steps = {"carry_up": (carry_coarse, carry_fine, DAC_CARRY, DAC_CARRY + 1),
             "carry_down": (carry_coarse, carry_fine, DAC_CARRY + 1, DAC_CARRY),
             "lock_up": (coarse, fine, trk, min(trk + 1, model.DAC_CODES - 1)),
             "lock_down": (coarse, fine, trk, max(trk - 1, 0))}
    found = {}
    for name, (at_coarse, at_fine, before, after) in steps.items():
        lsb = carry_lsb if name.startswith("carry") else 1.0
        found[name] = max((tracking_excursion(table, element, taus, period_ps, at_coarse, at_fine, before, after,
                                              vdd_v, tau_ps, scale, every, lsb)[0] for every in LOOP_EVERY), key=abs)
    up = max((found["carry_up"], found["lock_up"]), key=abs)
    down = max((found["carry_down"], found["lock_down"]), key=abs)
    return ([("carry_excursion_ps", max(abs(up), abs(down))), ("carry_excursion_up_ps", up),
             ("carry_excursion_down_ps", down)]
            + [(f"tracking_step_{name}_ps", value) for name, value in found.items()]
            + [("tracking_carry_coarse", carry_coarse), ("tracking_carry_fine", carry_fine),
               ("tracking_lock_coarse", coarse), ("tracking_lock_fine", fine), ("tracking_lock_dac", trk)])
