#!/usr/bin/env python3
"""The loop model on its own: cacsam_logic from reset around a line table, through a loss of reference and a drift."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from model import carry  # noqa: E402
from model import element_tables  # noqa: E402
from tb import cocotb_run  # noqa: E402

LOCK_LIMIT_US = 3.0
RELOCK_LIMIT_US = 3.0
TAUS = ROOT / "model" / "vddl_time_constants.csv"
HOLD_US = 1.0

FIGURES = (("lock_time_ns", "lock_time_us", 1e-3), ("lock_held", "lock_held", 1),
           ("lock_dither_codes_pp", "dither_codes_pp", 1), ("lock_mean_error_ps", "mean_error_ps", 1),
           ("relock_ns", "relock_ns", 1), ("relock_held", "relock_held", 1),
           ("drift_gated_cycles", "drift_gated_cycles", 1))


def config(args, folder):
    sets = logic_bench.load_parameters(args.parameters)
    if args.set not in sets:
        raise logic_bench.BenchError(f"{args.parameters} has no parameter set {args.set}")
    entry = {**sets[args.set], "name": args.set}
    if args.table:
        entry["line"] = model.LineTable.from_csv(args.table).filled()
        entry["run"] = str(args.table)
    if args.offset_ps is not None:
        entry["detector_offset_ps"] = args.offset_ps
    drift = {"vdd_mv": entry["drift"]["vdd_mv"] if args.drift_mv is None else args.drift_mv,
             "temp_c": entry["drift"]["temp_c"] if args.drift_c is None else args.drift_c}
    if args.loss_us <= 0 or not 0 < args.duty < 1 or args.period_ps <= 0:
        raise logic_bench.BenchError("the loss, the duty cycle and the period must be positive, the duty below 1")
    return entry, {**logic_bench.plant(entry, folder, args.period_ps, args.duty), "lock_limit_us": LOCK_LIMIT_US,
                   "relock_limit_us": RELOCK_LIMIT_US, "hold_us": HOLD_US, "loss_us": args.loss_us, "drift": drift}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=logic_bench.PARAMETERS,
                        help="line tables, offsets, sensitivity and drift by corner (JSON)")
    parser.add_argument("--set", default="typical", help="parameter set: typical, slow or fast")
    parser.add_argument("--table", type=Path, help="line table (CSV: coarse, fine, delay_ps) in place of the set's")
    parser.add_argument("--offset-ps", type=float, help="detector offset, fb minus ref at the flip (ps)")
    parser.add_argument("--period-ps", type=float, default=500.0, help="input period (ps)")
    parser.add_argument("--duty", type=float, default=0.5, help="input duty cycle")
    parser.add_argument("--loss-us", type=float, default=1.0, help="length of the reference loss (us)")
    parser.add_argument("--drift-mv", type=float, help="supply move of the drift, down and back (mV)")
    parser.add_argument("--drift-c", type=float, help="temperature move of the drift (C)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_run")
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    entry, case = config(args, folder)
    runner = cocotb_run.build(folder)
    result = cocotb_run.run(runner, folder, "test_model_cases", "startup", case)
    drift = case["drift"]
    print(f"* cacsam_logic (RTL) in Icarus around the model: line table of {entry['run']}, detector offset "
          f"{entry['detector_offset_ps']:g} ps, period {args.period_ps:g} ps, duty {args.duty:g}")
    print(f"* lock from reset and {HOLD_US:g} us held, {args.loss_us:g} us without reference and the relock, then the "
          f"supply {drift['vdd_mv']:+g} mV and back over 40 us with the temperature {drift['temp_c']:+g} C")
    for key, name, scale in FIGURES:
        value = result.get(key)
        if key in ("lock_time_ns", "relock_ns") and key in result and value is None:
            print(f"{name} = none")
        elif value is not None:
            print(f"{name} = {value * scale:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if "drift_dac_steps" in result:
        print(f"drift_dac_steps_up = {result['drift_dac_steps'][0]}")
        print(f"drift_dac_steps_down = {result['drift_dac_steps'][1]}")
    if "lock_codes" in result:
        corner = element_tables.SETS[args.set]
        taus = model.TauTable.from_csv(TAUS, corner)
        lock = tuple(result["lock_codes"])
        slow_ps, _ = model.dac_time_constants(corner)
        print(f"* tracking steps in the model with the vddl time constants of {TAUS.name} at {corner} and the "
              f"DAC's {slow_ps / 1e3:g} ns, from the lock codes {lock} of this run")
        for name, value in carry.tracking_figures(entry["line"], entry["element_table"], taus, case["period_ps"],
                                                  entry["vdd_v"], lock=lock, tau_ps=slow_ps):
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if result.get("test_failed"):
        print(f"model run failed: the run ended with a failed check or stopped early, see {folder / 'startup.log'}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic_bench.BenchError, model.TableError, cocotb_run.RunError, carry.CarryError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
