#!/usr/bin/env python3
"""Stage sensitivity bench: each device's share of one stage's delay sigma, from linear offsets."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
import line as line_bench  # noqa: E402
import mismatch  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OFFSET_V = 0.010
FIRST_MEASURED_EDGE = 3

# Lock band of the line at tt (band 27), with vddl about where the line deck settles it there
CORNER = "tt_0v70_25c"
COARSE = 27
VDDL = 0.63


class MeasureError(RuntimeError):
    pass


def devices(body):
    """(name, length_m, nfin) of every transistor of a subcircuit body."""
    found = []
    for line in body:
        if not re.match(r"(?i)^N", line):
            continue
        size = re.search(r"(?i)\bl=([0-9.]+)n\s+nfin=(\d+)", line)
        if not size:
            raise MeasureError(f"cannot read the size of {line.split()[0]}")
        found.append((line.split()[0], float(size[1]) * 1e-9, int(size[2])))
    if not found:
        raise MeasureError("the stage holds no transistor")
    return found


def offset_copy(body, device, offset):
    """cacsam_stage_dut: the stage body with delvtrand=offset on device alone."""
    out = []
    for line in body:
        if re.match(r"(?i)^\.subckt", line):
            words = line.split()
            line = " ".join([words[0], "cacsam_stage_dut"] + words[2:])
        elif line.split()[0] == device:
            line = f"{line} delvtrand={offset:.6f}"
        out.append(line)
    return "\n".join(out)


def stage_delay(time, rail_in, rail_out, vddl, first_edge=FIRST_MEASURED_EDGE):
    """Mean delay from each rising crossing of rail_in at vddl/2 to the next one of rail_out."""
    try:
        launches = line_bench.rising_crossings(time, np.asarray(rail_in, dtype=float) - vddl / 2)
        arrivals = line_bench.rising_crossings(time, np.asarray(rail_out, dtype=float) - vddl / 2)
    except line_bench.MeasureError as error:
        raise MeasureError(str(error)) from None
    delays = []
    for launch in launches[first_edge:]:
        later = arrivals[arrivals > launch]
        if len(later):
            delays.append(later[0] - launch)
    if len(delays) < 2:
        raise MeasureError(f"only {len(delays)} edges pass the stage after edge {first_edge}")
    return float(np.mean(delays))


def shares(low, high, step, sigmas):
    """Each device's share of the delay sigma: central-difference slope times its threshold sigma.

    low and high are delays at -step and +step of offset, one entry a device. Returns the
    shares and their root sum of squares.
    """
    low, high, sigmas = (np.asarray(x, dtype=float) for x in (low, high, sigmas))
    if low.ndim != 1 or not low.shape == high.shape == sigmas.shape or not low.size:
        raise MeasureError("delays and sigmas differ in length")
    if step <= 0 or not np.all(np.isfinite(np.concatenate([low, high, sigmas]))) or np.any(sigmas <= 0):
        raise MeasureError("a share needs finite delays, a positive step and positive sigmas")
    part = np.abs(high - low) / (2 * step) * sigmas
    return part, float(np.sqrt(np.sum(part ** 2)))


def run(setup, body, device, offset, coarse, vddl):
    name = f"{device}_{'p' if offset > 0 else 'm' if offset < 0 else 'nom'}"
    stimuli = f".param coarse={coarse} vddl={vddl}\n{offset_copy(body, device, offset)}"
    sim.run(setup, name, sim.plain_deck("stage_sensitivity", stimuli))
    columns = (setup.folder / "stage.txt").replace(setup.folder / f"{name}.txt")
    data = np.loadtxt(columns, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100:
        raise MeasureError(f"{columns} has {data.shape} values, not the written columns")
    return stage_delay(data[:, 0], data[:, 1], data[:, 2], vddl)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--coarse", type=int, default=COARSE)
    parser.add_argument("--vddl", type=float, default=VDDL)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "stage_sensitivity")
    args = parser.parse_args()

    setup = sim.setup(args.out.resolve(), args.corner)
    body = mismatch.subcircuits(Path(setup.netlist).read_text())["cacsam_stage"]
    stage = devices(body)

    # one folder a worker, so that no two runs share a waveform file
    folders = [sim.setup(args.out.resolve() / f"w{k}", args.corner) for k in range(args.workers)]
    jobs = [(stage[0][0], 0.0)] + [(name, sign * OFFSET_V) for name, _, _ in stage for sign in (-1, 1)]

    def batch(worker):
        return [run(folders[worker], body, *job, args.coarse, args.vddl) for job in jobs[worker::args.workers]]

    try:
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            batches = list(pool.map(batch, range(args.workers)))
        delays = [batches[k % args.workers][k // args.workers] for k in range(len(jobs))]
        part, total = shares(delays[1::2], delays[2::2], OFFSET_V,
                             [mismatch.sigma_vt(length, nfin) for _, length, nfin in stage])
    except (sim.SimError, MeasureError, mismatch.MeasureError, OSError, ValueError) as error:
        print(f"stage sensitivity bench failed: {error}", file=sys.stderr)
        return 1

    print(f"# {args.corner}, coarse {args.coarse}, vddl {args.vddl} V, {OFFSET_V * 1e3:g} mV each way")
    for (name, length, nfin), share, low, high in zip(stage, part, delays[1::2], delays[2::2]):
        print(f"# {name:6s} l={length * 1e9:.0f}n nfin={nfin:3d}  sigma {mismatch.sigma_vt(length, nfin) * 1e3:6.2f} mV  "
              f"slope {(high - low) / (2 * OFFSET_V) * 1e12 / 1e3:+.4f} ps/mV  share {share * 1e12:.3f} ps")
    print(f"stage_delay_ps = {delays[0] * 1e12:.4g}")
    print(f"stage_sigma_linear_ps = {total * 1e12:.4g}")
    print(f"cpu_minutes = {sim.cpu_minutes():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
