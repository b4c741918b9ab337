"""Picks the ALGC gain thresholds: every case must lock, then the shortest worst lock time."""

import argparse
import itertools

import numpy as np

from model import cacsam_model as model

TABLE = "tests/cases/line_codes_nominal.csv"


def cases():
    # seven lock points across one fine step's worth of period, from both ends of the fine range
    return [(period, preset) for period in np.linspace(496.0, 504.0, 7) for preset in (2, 127)]


def evaluate(thresholds, latencies, table, cycles=600):
    """Worst lock time in ns and worst dither, or None when any case fails to lock and hold."""
    worst_time, worst_dither = 0.0, 0
    for latency in latencies:
        for period, preset in cases():
            result = model.simulate(table, period, 0.0, 20, preset, cycles, latency=latency, thresholds=thresholds)
            if not result.locked:
                return None
            worst_time = max(worst_time, result.lock_time_ns)
            worst_dither = max(worst_dither, result.dither_codes_pp)
    return worst_time, worst_dither


def candidates():
    for low, middle, high, top in itertools.product((128, 144, 160, 176, 192, 208), (192, 208, 216, 224, 232),
                                                    (216, 224, 232, 240), (232, 236, 240, 244)):
        if low < middle < high < top:
            yield model.Thresholds(ki2=top, ki1=high, ki1_2=middle, ki1_4=low, ki1_8=96)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--latency", type=int, default=model.DEFAULT_LATENCY,
                        help="design latency in logic cycles; every shorter one down to the pipeline is checked too")
    parser.add_argument("--sweep", action="store_true", help="search the grid instead of checking the defaults")
    args = parser.parse_args()
    table = model.LineTable.from_csv(TABLE)
    latencies = range(args.latency, model.PIPELINE_CYCLES - 1, -1)

    if not args.sweep:
        score = evaluate(model.Thresholds(), latencies, table)
        print(f"defaults = {vars(model.Thresholds())}")
        print(f"all_locked = {int(score is not None)}")
        if score:
            print(f"worst_lock_time_ns = {score[0]:.1f}\nworst_dither_codes_pp = {score[1]}")
        return 0 if score else 1

    found = []
    for thresholds in candidates():
        score = evaluate(thresholds, latencies, table)
        if score:
            found.append((score, thresholds))
            print(f"{score[0]:8.1f} ns {score[1]} codes {vars(thresholds)}", flush=True)
    if not found:
        print("no candidate locks in every case")
        return 1
    best = min(found, key=lambda item: item[0])
    print(f"best = {vars(best[1])}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
