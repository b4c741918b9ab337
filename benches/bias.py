#!/usr/bin/env python3
"""Power-on reset bench: 100 ns supply ramp, reset delay, and the chip reset passing through."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
from outbuf import MeasureError, crossings, load_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC_FLOOR = 0.15     # V, below which no gate on the supply can read por_n


def por_figures(t, supply, por_n, rst_n_in, vdd):
    """por_delay_ns, por_ok and reset_follow_ns from one ramp and one chip reset."""
    t = np.asarray(t, float)
    supply, por_n = np.asarray(supply, float), np.asarray(por_n, float)
    supply_up = crossings(t, supply, 0.9 * vdd, True)
    release = crossings(t, por_n, vdd / 2, True)
    if not len(supply_up):
        raise MeasureError("the supply never reaches 90%")
    if not len(release):
        raise MeasureError("por_n never rises")
    ramp = (t <= supply_up[0]) & (supply >= LOGIC_FLOOR)
    held = bool(np.all(por_n[ramp] < supply[ramp] / 2)) and release[0] > supply_up[0]
    reset = crossings(t, rst_n_in, vdd / 2, False)
    if not len(reset):
        raise MeasureError("rst_n_in never falls")
    follow = crossings(t, por_n, vdd / 2, False)
    follow = follow[follow > reset[0]]
    if not len(follow):
        raise MeasureError("por_n does not follow rst_n_in low")
    return {"por_delay_ns": (release[0] - supply_up[0]) * 1e9, "por_ok": int(held),
            "reset_follow_ns": (follow[0] - reset[0]) * 1e9}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "outbuf" / f"bias_{args.corner}")
    setup = sim.setup(folder, args.corner)
    vdd = sim.corner_params(setup.corner)[1]
    try:
        sim.run_plain(setup, "bias")
        columns = load_wrdata(folder / "bias.txt", ["v(vd)", "v(por_n)", "v(rst_n_in)"])
        figures = por_figures(columns["time"], columns["v(vd)"], columns["v(por_n)"], columns["v(rst_n_in)"], vdd)
    except (sim.SimError, MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
