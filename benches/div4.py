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
EDGE = 15e-12
LOAD = "4f"
STOP = 1e-6


def clock_pwl(period, segments):
    """PWL points of a full-swing clock. segments holds (cycles, level held afterwards, hold time)."""
    points, t = [(0.0, 0.0)], 100e-12
    for cycles, level, hold in segments:
        for _ in range(cycles):
            points += [(t, 0.0), (t + EDGE, 1.0), (t + period / 2, 1.0), (t + period / 2 + EDGE, 0.0)]
            t += period
        if hold:
            if level:
                points += [(t, 0.0), (t + EDGE, 1.0)]
                t += hold
                points += [(t, 1.0), (t + EDGE, 0.0)]
                t += period / 2
            else:
                t += hold
    return points, t


def deck(points, stop, name, largest_step=1e-12):
    pwl = " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)
    return f"""
Vdd vd 0 {{vdd}}
Vclk clk 0 pwl({pwl})
Xdiv clk clk_logic vd 0 cacsam_div4
Cload clk_logic 0 {LOAD}
.option klu
.tran 1p {stop * 1e12:.0f}p 0 {largest_step * 1e12:.0f}p
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk) v(clk_logic)
echo cacsam_run_complete
.endc
"""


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
            points, stop = clock_pwl(period, [(48, 0, 0)])
            sim.run(setup, name, setup.deck(f"Cacsam divider at {frequency / 1e9:.1f} GHz", deck(points, stop, name)))
            columns = load_wrdata(folder / f"{name}.txt", ["v(clk)", "v(clk_logic)"])
            bad = extra_edges(columns["time"], columns["v(clk)"], columns["v(clk_logic)"], vdd, 8 * period)
            figures[name] = int(bad == 0)

        # stopped high, then low, at 2.0 GHz. The step may grow to 10 ps here, because 1 ps steps
        # through two microseconds of stop cost over ten CPU minutes.
        period = 0.5e-9
        points, stop = clock_pwl(period, [(16, 1, STOP), (16, 0, STOP), (16, 0, 0)])
        sim.run(setup, "stop", setup.deck("Cacsam divider, input stopped high and low", deck(points, stop, "stop", 10e-12)))
        columns = load_wrdata(folder / "stop.txt", ["v(clk)", "v(clk_logic)"])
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
