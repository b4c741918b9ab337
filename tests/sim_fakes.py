"""Stand-ins for an ngspice run, for the tests of the benches' run checks."""

import sys
from pathlib import Path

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
