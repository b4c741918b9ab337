#!/usr/bin/env python3
"""Power by block: the whole IP on transistors in lock, each block on a supply source of its own."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import cacsam_sim  # noqa: E402
import loop  # noqa: E402
import loop_measure as lm  # noqa: E402

ROOT = cacsam_sim.ROOT
TOP = ROOT / "blocks" / "cacsam_analog.sp"
SPLIT_NAME = "cacsam_analog_split.sp"

# instance name prefix in cacsam_analog, and the block whose supply its vdd pins go to
BLOCKS = {"line": ("xline",), "dac": ("xdac",), "outbuf": ("xob", "ndummy"), "detector": ("xbbpd",), "sampler": ("xsampler",),
          "divider": ("xdiv",), "bias": ("xbias",)}
BLOCK_TITLES = {"line": "line and header", "dac": "tracking DAC", "outbuf": "output buffers (9, with the tap dummies)",
                "detector": "detector and retimer", "sampler": "sampler", "divider": "divider", "bias": "bias and reset"}

LOCK_REF_CYCLES = 8
LOCK_BAND_PS = 3.0
AGREEMENT_PCT = 5.0


class BenchError(RuntimeError):
    pass


def supply(block):
    return loop.supply(block)


logical_lines = loop.logical_lines


def split_supplies(text):
    """The top netlist with its vdd port split into one port a block of BLOCKS (loop.split_supplies)."""
    try:
        return loop.split_supplies(text, BLOCKS)
    except loop.BenchError as error:
        raise BenchError(str(error)) from None


def run(setup, coarse, fine, start):
    """Whole IP from the lock codes with the outputs open, STARTUP_PS and then LOCK_REF_CYCLES,
    once with a supply a block and once as the loop bench's deck, with its DAC alone on its own
    supply. start is the element's loop.ElementStart."""
    loop.compile_logic(setup, coarse, fine, boot_edges=6, oe_open=True, hold_ps=loop.STARTUP_PS, preset_trk=start.dac)
    rises, step_index = loop.ref_rises(LOCK_REF_CYCLES, 0.0, 0)
    stop_ps = rises[-2] + loop.PERIOD_PS / 4
    netlist = setup.folder / SPLIT_NAME
    netlist.write_text("* cacsam_analog with a vdd a block, made by benches/power.py\n" + split_supplies(TOP.read_text()))
    before = cacsam_sim.cpu_minutes()
    text = cacsam_sim.run_plain(setup, "power", f".param period={loop.PERIOD_PS:g}p step_edge={step_index} "
                                f"stop={stop_ps:g}p\n" + start.params(loop.STARTUP_PS), run_name="power_tran")
    loop.boot_end_ps(text)
    loop.write_analog_dac(setup.folder)
    text = loop.run_checked(setup, "power_loop", loop.transistor_deck(0.0, step_index, stop_ps, start=start),
                            loop.STARTUP_PS * 1e-12, loop.MAX_STEP_PS * 1e-12)
    loop.boot_end_ps(text)
    return setup.folder / "power.txt", setup.folder / "loop_tran.txt", cacsam_sim.cpu_minutes() - before


def loop_power(path, vdd, start_ps=loop.STARTUP_PS):
    """Power of the loop bench's deck over whole reference cycles after the start-up, as the loop
    bench takes it: the IP's supply and its DAC's (W, W)."""
    data = lm.read_wrdata(path, "time", "v(xana.tap0)", "i(vdd)", "i(vdd_dac)", "v(xana.xdac.hen)")
    t = data["time"]
    loop.boost_release(t, data["v(xana.xdac.hen)"], vdd / 2, start_ps * 1e-12)
    ref = lm.crossings(t, data["v(xana.tap0)"], vdd / 2)
    first, last, _ = lm.whole_cycles(ref, start_ps * 1e-12, t[-1])
    dac = lm.mean_power(t, -vdd * data["i(vdd_dac)"], first, last)
    return lm.mean_power(t, -vdd * data["i(vdd)"], first, last) + dac, dac


def analyse(path, vdd, start_ps=loop.STARTUP_PS):
    """Mean power of each block (W) over whole reference cycles after the start-up, the mean phase
    error at the detector (ps, positive when tap 8 is early) and the outputs that toggle."""
    names = ["time", "v(xana.tap0)", "v(xana.tap8)", "v(xana.xdac.hen)"] + [f"v(ph{k})" for k in range(1, 9)]
    names += [f"i({supply(block)})" for block in BLOCKS]
    data = lm.read_wrdata(path, *names)
    t = data["time"]
    start = start_ps * 1e-12
    loop.boost_release(t, data["v(xana.xdac.hen)"], vdd / 2, start)
    ref = lm.crossings(t, data["v(xana.tap0)"], vdd / 2)
    first, last, cycles = lm.whole_cycles(ref, start, t[-1])
    power = {block: lm.mean_power(t, -vdd * data[f"i({supply(block)})"], first, last) for block in BLOCKS}
    fb = lm.crossings(t, data["v(xana.tap8)"], vdd / 2)
    times, errors = lm.phase_errors(fb[fb > ref[0]], ref, loop.PERIOD_PS * 1e-12)
    _, kept = lm.window(times, errors, first, last)
    toggling = lm.toggling_outputs(t, [data[f"v(ph{k})"] for k in range(1, 9)], vdd / 2, start, cycles)
    return power, 1e12 * float(kept.mean()), cycles, toggling


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--out", type=Path)
    cacsam_sim.add_period_option(parser)
    args = parser.parse_args(argv)
    # the loop bench's helpers that this bench runs read the period from their own module
    loop.PERIOD_PS = args.period_ps
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "power" / corner)
    setup = cacsam_sim.setup(folder, corner, kit_cells=[loop.KIT_INVERTER])
    vdd = cacsam_sim.corner_params(corner)[1]

    # the loop bench's lock point, element and transistor-run preset, from the same characterisation
    state = loop.find_lock(setup)
    coarse = state.coarse
    element, start, fine = loop.prepare_run(setup, state, name="power_lock")
    characterise_minutes = cacsam_sim.cpu_minutes()
    print(f"* lock point as the loop bench finds it: coarse {coarse} fine {state.fine_lock} DAC {state.dac} "
          f"({state.story}); run from coarse {coarse} fine {fine}")
    loop.print_element(state, element)

    data, loop_data, tran_minutes = run(setup, coarse, fine, start)
    power, error, cycles, toggling = analyse(data, vdd)
    if toggling != 8:
        raise BenchError(f"only {toggling} of the 8 outputs toggle in every reference cycle")
    if abs(error) > LOCK_BAND_PS:
        raise BenchError(f"tap 8 is {error:+.2f} ps from the next input edge on average, not in lock")
    loop_total, loop_dac = loop_power(loop_data, vdd)

    total = sum(power.values())
    print(f"* whole IP on transistors (schematic) at {setup.corner}, logic in d_cosim and unpowered, outputs open into")
    print(f"*   10 fF each, over {cycles} reference cycles at {1e3 / loop.PERIOD_PS:.1f} GHz after "
          f"{loop.STARTUP_PS / 1e3:g} ns of start-up;")
    print(f"*   the run's netlist is a copy of cacsam_analog ({SPLIT_NAME} in the run folder) with each block's")
    print("*   vdd pin on a supply source of its own")
    for block in BLOCKS:
        print(f"*   {BLOCK_TITLES[block]:<42}{1e3 * power[block]:9.5f} mW")
    print(f"*   sum{'':<39}{1e3 * total:9.5f} mW")
    figures = [(f"power_{block}_mw", 1e3 * power[block]) for block in BLOCKS] + [("power_sum_mw", 1e3 * total)]

    # the loop bench's deck on the same blocks, codes and start, one supply for the IP and one for its DAC
    difference = 100 * (total - loop_total) / loop_total
    print(f"* the sum against the loop bench's deck run here on the same blocks from the same state: "
          f"{1e3 * loop_total:.5f} mW, {1e6 * loop_dac:.3f} uW of it the DAC's")
    figures += [("loop_deck_power_mw", 1e3 * loop_total), ("loop_deck_dac_power_uw", 1e6 * loop_dac),
                ("dac_share_pct", 100 * power["dac"] / total), ("sum_against_loop_deck_pct", difference),
                (f"sum_agrees_within_{AGREEMENT_PCT:g}pct", int(abs(difference) <= AGREEMENT_PCT))]
    figures += [("tap8_error_ps", error), ("ref_cycles", cycles), ("outputs_toggling", toggling),
                ("characterise_cpu_minutes", characterise_minutes), ("tran_cpu_minutes", tran_minutes)]
    for name, value in figures:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {cacsam_sim.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cacsam_sim.SimError, lm.MeasureError, loop.BenchError, BenchError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
