#!/usr/bin/env python3
"""Divider bench: division at 1.5 and 2.6 GHz, and state kept through 1 us stops high and low."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
from outbuf import MeasureError, crossings, load_wrdata, runts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def extra_edges(t, clk, out, vdd, settle=0.0):
    """clk_logic edges that break one output period per four input periods, plus runts and short pulses.

    Every interval between two rising output edges after settle must hold exactly four rising input
    edges, and every whole output pulse, high or low, must last at least 40% of four input periods.
    """
    t = np.asarray(t, float)
    input_rise = crossings(t, clk, vdd / 2, True)
    output_rise = crossings(t, out, vdd / 2, True)
    output_fall = crossings(t, out, vdd / 2, False)
    input_rise = input_rise[input_rise >= settle]
    output_rise = output_rise[output_rise >= settle]
    if len(output_rise) < 3 or len(input_rise) < 12:
        raise MeasureError("the divider output does not toggle")
    period = np.median(np.diff(input_rise))
    count = 0
    for start, end in zip(output_rise, output_rise[1:]):
        inside = ((input_rise >= start) & (input_rise < end)).sum()
        count += abs(int(inside) - 4)
    edges = np.sort(np.concatenate([output_rise, output_fall[output_fall >= settle]]))
    count += int((np.diff(edges) < 0.4 * 4 * period).sum())
    count += runts(np.asarray(out)[t >= settle], vdd)
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "outbuf" / f"div4_{args.corner}")
    setup = sim.setup(folder, args.corner)
    vdd = sim.corner_params(setup.corner)[1]
    figures = {}
    try:
        for name, frequency in (("div_ok_low", 1.5e9), ("div_ok_high", 2.6e9)):
            period = 1 / frequency
            sim.run_plain(setup, "div4", f".param frequency={frequency:g}", run_name=name)
            columns = load_wrdata((folder / "div4.txt").replace(folder / f"{name}.txt"), ["v(clk)", "v(clk_logic)"])
            bad = extra_edges(columns["time"], columns["v(clk)"], columns["v(clk_logic)"], vdd, 8 * period)
            figures[name] = int(bad == 0)

        # stopped high, then low, at 2.0 GHz
        period = 0.5e-9
        sim.run_plain(setup, "div4_stop", run_name="stop")
        columns = load_wrdata(folder / "div4_stop.txt", ["v(clk)", "v(clk_logic)"])
        figures["extra_edges"] = extra_edges(columns["time"], columns["v(clk)"], columns["v(clk_logic)"], vdd,
                                             8 * period)
    except (sim.SimError, MeasureError) as error:
        print(f"div4 bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
