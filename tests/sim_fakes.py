"""Stand-ins for an ngspice run, for the tests of the benches' run checks."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cacsam_sim  # noqa: E402


class FakeSetup:
    def __init__(self, folder):
        self.folder = folder


def failing_run(log_text):
    """A run that leaves log_text as its log and fails as a voided ngspice run does."""
    def run(setup, name, deck):
        (setup.folder / f"{name}.log").write_text(log_text)
        raise cacsam_sim.SimError("ngspice run failed")
    return run


def trapezoids(time, rises, level, edge, width):
    """Pulses from 0 to level, crossing level/2 at each rise and width later, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((rise + width - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, np.minimum(up, down))
    return value * level
