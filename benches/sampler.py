#!/usr/bin/env python3
"""Sampler bench: ref-to-tap sampling offset and the snapshot of a line at T, 2T and 3T."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402
from detector import (PERIOD_PS, MeasureError, crossings, flip_point, has_divider, rails,  # noqa: E402
                      read_table, stand_in_clock, stand_in_delay)

TAPS = range(1, 9)
RISING_TAPS = (1, 2, 3, 4)
FALLING_TAPS = (5, 6, 7, 8)
MULTIPLES = (1, 2, 3)
SEGMENT_CYCLES = 8

# rising offset in one run: every tap holds its own lag
SPREAD_LAGS_PS = (-2.5, -1.5, -0.8, -0.3, 0.2, 0.7, 1.4, 2.5)
SPREAD_CYCLES = 3
GRID_SHIFT_PS = 4.0
# The deck starts from zero (uic), and the stand-in drivers' restorers resolve in the first few
# picoseconds. With the 48-fin restorer inputs every tap crossed half the supply at 2.5 ps at tt
# and ff before falling back, while the first stimulus edge comes at about 290 ps, so the grid
# run counts edges from 100 ps on.
POWER_UP_PS = 100.0

# The sampler's clock buffer loads ref more than a flop loads its tap, so the ref pin edge comes
# about 2 ps later than a tap edge driven at the same time (2.2 ps at tt). The stimulus is
# shifted by that much to centre the lags on the pins.
SPREAD_SKEW_PS = 2.0


def tap_level(multiple, tap, delay_ps=0.0, period_ps=PERIOD_PS):
    """Level of tap k at a ref rising edge for a line of multiple*T, or None where an edge sits there."""
    lag = (-tap * multiple * period_ps / 8 + delay_ps) % period_ps
    if min(lag, abs(lag - period_ps / 2), period_ps - lag) < 1.0:
        return None
    return 1 if lag < period_ps / 2 else 0


def expected_snapshot(multiple, period_ps=PERIOD_PS):
    return {tap: tap_level(multiple, tap, period_ps=period_ps) for tap in TAPS}


def pattern_errors(snapshot, multiple, period_ps=PERIOD_PS):
    """Taps whose sampled bit differs from the line at multiple*T; taps on an edge are not judged."""
    if set(snapshot) != set(TAPS):
        raise MeasureError("a snapshot must hold taps 1 to 8")
    return [tap for tap, want in expected_snapshot(multiple, period_ps).items()
            if want is not None and snapshot[tap] != want]


def bisect_all(decide_all, low, high, resolution_ps=0.2, max_steps=30):
    """Parallel bisection: decide_all(points) gives one bit a tap; a bit of 1 means 'below the flip'.

    A tap whose bit is not clean (None) at a midpoint is taken to flip there.
    """
    low, high = dict(low), dict(high)
    first_low, first_high = decide_all(low), decide_all(high)
    for tap in low:
        if first_low[tap] != 1 or first_high[tap] != 0:
            raise MeasureError(f"tap {tap}: the sampled bit does not flip between {low[tap]} and {high[tap]} ps")
    for _ in range(max_steps):
        if all(high[tap] - low[tap] <= resolution_ps for tap in low):
            return {tap: 0.5 * (low[tap] + high[tap]) for tap in low}
        middle = {tap: 0.5 * (low[tap] + high[tap]) for tap in low}
        answer = decide_all(middle)
        for tap in low:
            if answer[tap] == 1:
                low[tap] = middle[tap]
            elif answer[tap] == 0:
                high[tap] = middle[tap]
            else:
                # cycles that disagree put the flip (and the keeper's hysteresis) at this point
                low[tap] = high[tap] = middle[tap]
    raise MeasureError("bisection did not converge")


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    if not offsets:
        raise MeasureError("no offsets")
    return max(offsets.values(), key=abs)


def run_taps(setup, name, tap_rises, cycles, clock_delay_ps, period_ps=PERIOD_PS):
    start = 300.0
    ref = start + period_ps * np.arange(cycles)
    stop = ref[-1] + 0.9 * period_ps
    stimuli = f".param bench_edges=1 stop={stop:.1f}p\n" + rails("rf", ref, stop, period_ps)
    if not has_divider(setup):
        stimuli += stand_in_clock(ref, clock_delay_ps, stop, period_ps)
    for tap in TAPS:
        stimuli += rails(f"t{tap}", start + np.asarray(tap_rises[tap]), stop, period_ps)
    text = sim.run_plain(setup, "sampler", stimuli, run_name=name)
    names = ["ref", "clk_logic", "ismp"] + [f"t{tap}" for tap in TAPS] + [f"snap{tap}" for tap in TAPS]
    return read_table((setup.folder / "sampler.txt").replace(setup.folder / f"{name}.txt"), names), sim.cpu_seconds(text)


def value_at(table, name, when):
    index = min(np.searchsorted(table["time"], when), len(table["time"]) - 1)
    return table[name][index]


def sampling_offsets(setup, clock_delay_ps, cycles=3, period_ps=PERIOD_PS):
    """Tap minus ref at the pins where each sampled bit flips: rising tap edges on taps 1-4, falling on 5-8."""
    cpu = [0.0]
    count = [0]
    pin_skew = {}

    def decide_all(points):
        # a rising tap lagging ref by less than the offset reads 1; a falling one reads 0, so flip it
        tap_rises = {}
        for tap in TAPS:
            lag = points[tap] if tap in RISING_TAPS else points[tap] + period_ps / 2
            tap_rises[tap] = lag + period_ps * np.arange(-1, cycles)
        table, seconds = run_taps(setup, f"offset_{count[0]}", tap_rises, cycles, clock_delay_ps, period_ps)
        count[0] += 1
        cpu[0] += seconds
        level = 0.5 * float(np.max(table["ref"]))
        ref_t = crossings(table["time"], table["ref"], level)
        bits = {}
        for tap in TAPS:
            tap_t = crossings(table["time"], table[f"t{tap}"], level, rising=tap in RISING_TAPS)
            lags = [tap_t[np.argmin(np.abs(tap_t - edge))] - edge for edge in ref_t[1:-1]]
            pin_skew[tap] = float(np.mean(lags)) * 1e12 - points[tap]
            # read during the last ref high phase, after the handover latch has closed
            values = [value_at(table, f"snap{tap}", edge + 0.9 * period_ps * 1e-12) > level for edge in ref_t[1:-1]]
            if len(set(values)) != 1:
                bits[tap] = None
                continue
            bit = int(values[0])
            bits[tap] = bit if tap in RISING_TAPS else 1 - bit
        return bits

    low = {tap: -40.0 for tap in TAPS}
    high = {tap: 40.0 for tap in TAPS}
    offsets = bisect_all(decide_all, low, high)
    # identical drivers with unequal loads: move the flip point from the stimulus to the pins
    return {tap: offsets[tap] + pin_skew[tap] for tap in TAPS}, cpu[0]


def spread_bits(table, period_ps, cycles):
    """Pin lag and sampled bit of every tap in a run where each tap holds one lag.

    Edges before POWER_UP_PS belong to the deck's start from zero and are not counted.
    The bit is None where the cycles after the first disagree, as at the flip point of a flop
    with a keeper.
    """
    level = 0.5 * float(np.max(table["ref"]))
    after_power_up = POWER_UP_PS * 1e-12
    ref_t = crossings(table["time"], table["ref"], level)
    ref_t = ref_t[ref_t >= after_power_up]
    if len(ref_t) != cycles:
        raise MeasureError(f"{len(ref_t)} ref edges, expected {cycles}")
    lags, bits = {}, {}
    for tap in TAPS:
        tap_t = crossings(table["time"], table[f"t{tap}"], level)
        tap_t = tap_t[tap_t >= after_power_up]
        if len(tap_t) != cycles:
            raise MeasureError(f"tap {tap} has {len(tap_t)} rising edges, expected {cycles}")
        lags[tap] = float(np.mean(tap_t - ref_t)) * 1e12
        read = {bool(value_at(table, f"snap{tap}", edge + 0.85 * period_ps * 1e-12) > level) for edge in ref_t[1:]}
        bits[tap] = int(read.pop()) if len(read) == 1 else None
    return lags, bits


def rising_offset(setup, period_ps=PERIOD_PS, clock_delay_ps=None, name="rising_grid"):
    """Sampler offset for a rising tap, for the model bench, from one short run.

    The tap flops are built alike and see alike drivers, so the eight taps stand for eight lags
    of one flop: each tap rises at its own fixed lag after ref (SPREAD_LAGS_PS at the pins, give
    or take a few tenths) for SPREAD_CYCLES reference cycles at period_ps, and its bit is read
    after every cycle but the first. The offset is the tap minus ref time at the pins below
    which a rising tap reads 1 (flip_point on the clean bits), resolved to the spacing of the
    lags, 0.5 ps near zero. Near the flip the flop's keeper makes a bit lean towards the one
    before, so there a bit can change from cycle to cycle (at tt over about 0.5 ps); such a bit is
    unclean, is left out and lies inside the bracket. About 1.75 ns of the sampler deck, 22 CPU
    seconds at tt. The worst tap with its own offset stays with sampling_offsets.
    Returns (offset_ps, bracket_ps, cpu_seconds).
    """
    clock_delay_ps = stand_in_delay(setup, clock_delay_ps)
    shift, seconds = 0.0, 0.0
    for attempt in range(2):
        tap_rises = {tap: lag + SPREAD_SKEW_PS + shift + period_ps * np.arange(SPREAD_CYCLES)
                     for tap, lag in zip(TAPS, SPREAD_LAGS_PS)}
        table, spent = run_taps(setup, name if attempt == 0 else f"{name}_shifted", tap_rises, SPREAD_CYCLES,
                                clock_delay_ps, period_ps)
        seconds += spent
        lags, bits = spread_bits(table, period_ps, SPREAD_CYCLES)
        move = grid_shift(bits)
        if move == 0:
            break
        shift += move
    clean = [tap for tap in TAPS if bits[tap] is not None]
    offset, bracket = flip_point([lags[tap] for tap in clean], [-1 if bits[tap] else 1 for tap in clean])
    return offset, bracket, seconds


def grid_shift(bits):
    """Move of the lags (ps) for a second run when every clean bit reads alike, else 0.

    Doubled wire loads move the ref pin's edge against the taps by a picosecond or two, which
    can push the flip off the grid; all zeros mean it lies below the earliest lag.
    """
    clean = [bit for bit in bits.values() if bit is not None]
    if not clean:
        raise MeasureError("no tap gives the same bit in every cycle")
    if all(clean):
        return GRID_SHIFT_PS
    if not any(clean):
        return -GRID_SHIFT_PS
    return 0.0


def pattern_run(setup, clock_delay_ps, period_ps=PERIOD_PS):
    cycles = SEGMENT_CYCLES * len(MULTIPLES)
    tap_rises = {}
    for tap in TAPS:
        rises = []
        for segment, multiple in enumerate(MULTIPLES):
            lag = (tap * multiple * period_ps / 8) % period_ps
            base = period_ps * SEGMENT_CYCLES * segment
            rises += list(base + lag + period_ps * np.arange(-1, SEGMENT_CYCLES))
        tap_rises[tap] = sorted(set(np.round(rises, 3)))
        # drop rises that would squeeze a pulse at a segment change
        cleaned = [tap_rises[tap][0]]
        for rise in tap_rises[tap][1:]:
            if rise - cleaned[-1] >= 0.75 * period_ps:
                cleaned.append(rise)
        tap_rises[tap] = cleaned
    table, seconds = run_taps(setup, "pattern", tap_rises, cycles, clock_delay_ps, period_ps)
    level = 0.5 * float(np.max(table["ref"]))
    clock_t = crossings(table["time"], table["clk_logic"], level)
    start = 300e-12
    results = {}
    for segment, multiple in enumerate(MULTIPLES):
        end = start + period_ps * 1e-12 * SEGMENT_CYCLES * (segment + 1)
        edges = clock_t[clock_t < end - 10e-12]
        if not len(edges):
            raise MeasureError("pattern: no clk_logic edge in a segment")
        snapshot = {tap: int(value_at(table, f"snap{tap}", edges[-1]) > level) for tap in TAPS}
        results[multiple] = snapshot
    # how close any snapshot change comes to a clk_logic rising edge
    changes = np.concatenate([np.concatenate([crossings(table["time"], table[f"snap{tap}"], level),
                                              crossings(table["time"], table[f"snap{tap}"], level, False)])
                              for tap in TAPS])
    margin = np.min(np.abs(changes[:, None] - clock_t[None, :])) * 1e12 if len(changes) else period_ps
    window = (table["time"] >= start) & (table["time"] <= start + period_ps * 1e-12 * SEGMENT_CYCLES)
    current = -float(np.trapezoid(table["ismp"][window], table["time"][window]) /
                     (table["time"][window][-1] - table["time"][window][0]))
    return results, margin, current, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0v70_25c"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--clock-delay", type=float, default=None, help="clk_logic after ref, ps")
    parser.add_argument("--skip-offset", action="store_true")
    sim.add_period_option(parser)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or
                  Path(__file__).resolve().parent.parent / "build" / "bbpd" / f"sampler_{args.corner}").resolve()
    try:
        setup = sim.setup(folder, args.corner)
        clock_delay = stand_in_delay(setup, args.clock_delay)
        source = "cacsam_div4 on ref" if has_divider(setup) else "a buffer copy standing in for the divider"
        print(f"# clk_logic from {source}")
        vdd = sim.corner_params(setup.corner)[1]
        snapshots, margin, current, _ = pattern_run(setup, clock_delay, args.period_ps)
        total_errors = 0
        for multiple, snapshot in snapshots.items():
            errors = pattern_errors(snapshot, multiple, args.period_ps)
            total_errors += len(errors)
            word = "".join(str(snapshot[tap]) for tap in TAPS)
            print(f"# line at {multiple}T: taps 1-8 read {word}")
            print(f"pattern_errors_{multiple}t = {len(errors)}")
        print(f"pattern_errors = {total_errors}")
        print(f"handover_margin_ps = {margin:.1f}")
        print(f"power_mw = {current * vdd * 1e3:.5f}")
        if not args.skip_offset:
            offsets, _ = sampling_offsets(setup, clock_delay, period_ps=args.period_ps)
            rising = [offsets[tap] for tap in RISING_TAPS]
            falling = [offsets[tap] for tap in FALLING_TAPS]
            print(f"offset_rising_ps = {worst_offset(dict(enumerate(rising))):.2f}")
            print(f"offset_falling_ps = {worst_offset(dict(enumerate(falling))):.2f}")
            print(f"offset_worst_ps = {worst_offset(offsets):.2f}")
            print(f"offset_spread_ps = {max(offsets.values()) - min(offsets.values()):.2f}")
    except (sim.SimError, MeasureError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_minutes = {sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
