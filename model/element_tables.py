#!/usr/bin/env python3
"""The tracking element's added delay for the logic bench's parameter sets, from the block-level runs."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "logic_bench_parameters.json"
SOURCE = ("doc/tracking_element.md, Delay against vtrkp: python3 benches/track.py --nqs at b788fa1, "
          "the element on the line deck at block level (transistors, schematic, NQS view)")
SWEEP = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)

# Tap 0 to tap 8 (ps) with the element at the levels of SWEEP and then at vdd, None where the
# swing was lost, with the plain line at the same code and the code's place: "zero" for coarse 0
# at fine 0, "band" for the 2 GHz lock band at its lock fine code, or a coarse code read at the
# band's lock fine code. The sweep at ff, coarse 4 has no 0.1 V level.
MEASURED = {
    "typical": {"corner": "tt_0v70_25c", "vdd_v": 0.70, "band": 19, "anchors": [
        ("zero", 262.8, SWEEP, (272.0, 273.1, 289.4, 334.4, 398.1, 476.9, 571.4, None)),
        ("band", 499.0, SWEEP, (508.6, 509.6, 523.7, 565.0, 620.9, None, None, None)),
    ]},
    "slow": {"corner": "ss_0v665_105c", "vdd_v": 0.665, "band": 6, "anchors": [
        ("zero", 360.8, SWEEP[:7] + (0.665,), (375.1, 384.2, 416.3, 467.7, 538.1, None, None, None)),
        ("band", 500.3, SWEEP[:7] + (0.665,), (515.8, 525.5, 562.0, 615.5, None, None, None, None)),
    ]},
    "fast": {"corner": "ff_0v735_m40c", "vdd_v": 0.735, "band": 44, "anchors": [
        ("zero", 199.4, SWEEP + (0.735,), (206.1, 206.2, 211.1, 250.4, 310.9, 379.5, 456.7, 554.3, 595.5)),
        (4, 226.6, (0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.735), (233.1, 237.9, 275.7, 337.4, 411.2, 494.9, 600.2, 646.4)),
        ("band", 499.7, SWEEP + (0.735,), (505.7, 505.7, 509.3, 537.8, 592.3, 659.1, None, None, None)),
    ]},
}

# tt, band 19, vtrkp 0 to 0.4 V: 172.9 ps with the cards as loaded against 112.4 ps in the NQS view
QUASI_STATIC = 172.9 / 112.4
NOMINAL_PERIOD_PS = 500.0
BAND_FINE = 64


class ElementError(ValueError):
    pass


def band_of(line, period_ps=NOMINAL_PERIOD_PS):
    """Coarse code whose delay at fine 64 is nearest the period."""
    return min(range(model.COARSE_CODES), key=lambda code: abs(line.delay_ps(code, BAND_FINE) - period_ps))


def rows_for(line, entry):
    """Element rows (coarse, vtrkp, added) on a line table.

    Each measured code maps to a code of this table: coarse 0 to coarse 0, the band to the code
    nearest 500 ps at fine 64, and another code in proportion to the bands. The added delay is
    kept as measured. Both benches have about the same coarse step (12.6 against 12.4 ps at tt,
    7.5 against 6.8 ps at ff), so the stage's drive is about the same and the tables differ
    mostly in the mid node's fixed capacitance, which the element's charge does not see.
    """
    band = band_of(line)
    rows = []
    for where, plain, levels, values in entry["anchors"]:
        if len(levels) != len(values):
            raise ElementError(f"{len(values)} delays for {len(levels)} levels")
        code = 0 if where == "zero" else band if where == "band" else round(where * band / entry["band"])
        for vtrkp, total in zip(levels, values):
            rows.append((code, vtrkp, None if total is None else total - plain))
    return band, rows


def element_config(corner, parameters=PARAMETERS):
    """The plant's element settings at a corner, from the parameter set measured there: the table's
    path, the corner and its supply, for a plant configuration (tb/closed_loop.make_plant)."""
    names = [name for name, entry in MEASURED.items() if entry["corner"] == corner]
    if not names:
        raise ElementError(f"no element table for {corner}")
    entry = json.loads(Path(parameters).read_text())[names[0]]
    return {"element": str((Path(parameters).parent / entry["element"]).resolve()), "corner": corner,
            "vdd_v": entry["vdd_v"], "quasi_static": entry["quasi_static"]}


def dumps(sets):
    """The parameter file with one line a field, as it is kept."""
    blocks = []
    for name, entry in sets.items():
        fields = ",\n".join(f'  "{key}": {json.dumps(value)}' for key, value in entry.items())
        blocks.append(f' "{name}": {{\n{fields}\n }}')
    return "{\n" + ",\n".join(blocks) + "\n}\n"


def write(path, rows, about):
    with open(path, "w") as file:
        file.write(f"# {about}\n")
        file.write("coarse,vtrkp_v,added_ps\n")
        for coarse, vtrkp, added in rows:
            file.write(f"{coarse},{vtrkp:g},{'lost' if added is None else f'{added:.2f}'}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    args = parser.parse_args(argv)
    sets = json.loads(args.parameters.read_text())
    for name, entry in MEASURED.items():
        if name not in sets:
            raise ElementError(f"{args.parameters} has no {name} set")
        line = model.LineTable.from_csv(args.parameters.parent / sets[name]["table"]).filled()
        band, rows = rows_for(line, entry)
        model.ElementTable(rows)
        table = f"logic_element_{name}.csv"
        write(args.parameters.parent / table,
              rows, f"added delay of the tracking element at {entry['corner']} on {sets[name]['table']} (band {band}), "
                    f"from {SOURCE}, codes mapped by model/element_tables.py")
        sets[name].update({"corner": entry["corner"], "element": table, "vdd_v": entry["vdd_v"],
                           "quasi_static": round(QUASI_STATIC, 4)})
        print(f"* {name}: band {band} of {sets[name]['table']} for band {entry['band']} of the element's bench, "
              f"{len(rows)} rows in {table}")
    args.parameters.write_text(dumps(sets))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ElementError, model.TableError, OSError, json.JSONDecodeError) as error:
        print(f"element tables failed: {error}", file=sys.stderr)
        sys.exit(1)
