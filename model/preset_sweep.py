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


def run_preset(mirror, table, plant, coarse, fine, limit, vddl_cycles=1):
    """Runs the mirror from reset with tracking from a preset until it locks with every output open.

    Flags and snapshots reach the logic two edges after the cycle that made them and the fine
    code reaches the line vddl_cycles after its register, as in the cocotb harness.
    """
    mirror.preset_enable = True
    mirror.preset_coarse, mirror.preset_fine = coarse, fine
    mask = mirror.oe_mask
    driven = (False, False, 0)
    pending = None
    applied = None
    for cycle in range(limit):
        mirror.clock(*driven)
        if applied is None:
            applied = [mirror.fine] * vddl_cycles
        applied.append(mirror.fine)
        line_fine = applied.pop(0)
        if mirror.locked and mirror.oe == mask:
            return Outcome(coarse, fine, cycle, plant.delay_ps(mirror.coarse, line_fine))
        response = table[mirror.coarse][line_fine]
        if pending is not None:
            driven = pending
        pending = response
    return Outcome(coarse, fine, limit, None)


def sweep(make_mirror, plant, limit, codes=None, vddl_cycles=1):
    """Outcome of every preset code, coarse 0 to 63 by fine 0 to 127 unless codes are given."""
    table = responses(plant)
    codes = codes or [(c, f) for c in range(model.COARSE_CODES) for f in range(model.FINE_CODES)]
    return [run_preset(make_mirror(), table, plant, c, f, limit, vddl_cycles) for c, f in codes]
