"""Lock from every preset code, on the logic's Python mirror closed by the noiseless model plant."""

import dataclasses

from model import cacsam_model as model

HARMONIC_TOLERANCE = 0.25


@dataclasses.dataclass
class Outcome:
    coarse: int
    fine: int
    cycles: int
    delay_ps: float | None

    def kind(self, period_ps):
        """'lock' at T, 'harmonic' for a lock anywhere else, 'none' when the run never locked."""
        if self.delay_ps is None:
            return "none"
        return "lock" if abs(self.delay_ps - period_ps) <= HARMONIC_TOLERANCE * period_ps else "harmonic"


def responses(plant):
    """Flags and snapshot word for every code. Without jitter or drift they depend on the code alone."""
    if plant.jitter_ps or plant.sensitivity is not None and (plant.vdd_mv or plant.temp_c):
        raise ValueError("the response table needs a noiseless plant at the corner's own supply and temperature")
    table = []
    for coarse in range(model.COARSE_CODES):
        row = []
        for fine in range(model.FINE_CODES):
            _, early, late, taps = plant.cycle(coarse, fine)
            row.append((early, late, model.snap_word(taps)))
        table.append(row)
    return table


def run_preset(mirror, table, plant, coarse, fine, limit, vddl_cycles=1, searching=None, cache=None,
               max_searches=3):
    """Runs the mirror from reset with tracking from a preset until it locks with every output open.

    Flags and snapshots reach the logic two edges after the cycle that made them and the fine
    code reaches the line vddl_cycles after its register, as in the cocotb harness. When
    searching(mirror) says that a band search has begun, the whole state is looked up in cache:
    every run that reaches the same state ends the same way, so its ending is reused. A run that
    begins its search more than max_searches times ends there without lock.
    """
    mirror.preset_enable = True
    mirror.preset_coarse, mirror.preset_fine = coarse, fine
    mask = mirror.oe_mask
    driven = (False, False, 0)
    pending = None
    applied = None
    was_searching = False
    searches = 0
    marks = []

    def finish(outcome):
        if cache is not None:
            for key, cycle in marks:
                cache[key] = (outcome.cycles - cycle, outcome.delay_ps)
        return outcome

    for cycle in range(limit):
        mirror.clock(*driven)
        if applied is None:
            applied = [mirror.fine] * vddl_cycles
        applied.append(mirror.fine)
        line_fine = applied.pop(0)
        if mirror.locked and mirror.oe == mask:
            return finish(Outcome(coarse, fine, cycle, plant.delay_ps(mirror.coarse, line_fine)))
        response = table[mirror.coarse][line_fine]
        if pending is not None:
            driven = pending
        pending = response

        now_searching = searching is not None and searching(mirror)
        if now_searching and not was_searching:
            searches += 1
            if searches > max_searches:
                return finish(Outcome(coarse, fine, cycle, None))
        if now_searching and not was_searching and cache is not None:
            key = (tuple(sorted(vars(mirror).items())), driven, pending, tuple(applied))
            if key in cache:
                rest, delay = cache[key]
                outcome = Outcome(coarse, fine, min(cycle + rest, limit), delay if cycle + rest < limit else None)
                return finish(outcome)
            marks.append((key, cycle))
        was_searching = now_searching
    return finish(Outcome(coarse, fine, limit, None))


def sweep(make_mirror, plant, limit, codes=None, vddl_cycles=1, searching=None):
    """Outcome of every preset code, coarse 0 to 63 by fine 0 to 127 unless codes are given."""
    table = responses(plant)
    codes = codes or [(c, f) for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)]
    cache = {}
    return [run_preset(make_mirror(), table, plant, c, f, limit, vddl_cycles, searching, cache) for c, f in codes]
