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
ADDED = ROOT / "doc" / "tracking_span" / "added_delay.csv"
SOURCE = ("doc/tracking_span/added_delay.csv: python3 benches/track.py at d8cb3d5, the 600 nm element on the "
          "line deck at block level (transistors, schematic, NQS view)")
SETS = {"typical": "tt_0v70_25c", "slow": "ss_0v665_105c", "fast": "ff_0v735_m40c"}

# What the cards as loaded add over the NQS view, from 0 to 0.4 V at the tt band of the table
RATIO_CORNER = "tt_0v70_25c"
RATIO_LEVEL = 0.4


def measured(path=ADDED):
    """{set: {"corner", "vdd_v", "band", "anchors"}} from the element's table in both views.

    Each corner's table holds coarse 0, its 2 GHz band (the highest code run) and one code between,
    each as (where, added delays by level); an empty delay means the swing was lost.
    """
    rows = {}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ElementError(f"no element table: {error}") from error
    if not lines or lines[0].split(",") != ["corner", "view", "coarse", "fine", "vtrkp_v", "delay_ps", "added_ps"]:
        raise ElementError(f"{path} is not an element table")
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 7:
            raise ElementError(f"{path}: bad row {line!r}")
        corner, view, coarse, _, level, delay, added = fields
        try:
            value = float(added) if delay else None
            rows.setdefault((corner, view), {}).setdefault(int(coarse), []).append((float(level), value))
        except ValueError as error:
            raise ElementError(f"{path}: bad row {line!r}") from error
    found = {}
    for name, corner in SETS.items():
        codes = rows.get((corner, "nqs"))
        if not codes or 0 not in codes or len(codes) < 2:
            raise ElementError(f"{path} has no NQS rows at coarse 0 and a band for {corner}")
        band = max(codes)
        anchors = [("zero" if code == 0 else "band" if code == band else code, sorted(levels))
                   for code, levels in sorted(codes.items())]
        found[name] = {"corner": corner, "vdd_v": cacsam_vdd(corner), "band": band, "anchors": anchors}
    return found


def quasi_static(path=ADDED):
    """The cards' added delay over the NQS view's at the tt band, from 0 to RATIO_LEVEL."""
    table = measured(path)
    band = next(entry["band"] for entry in table.values() if entry["corner"] == RATIO_CORNER)
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(",")
        if len(fields) == 7 and fields[0] == RATIO_CORNER and fields[2] == str(band) and fields[4] != "vtrkp_v" \
                and abs(float(fields[4]) - RATIO_LEVEL) < 1e-9 and fields[5]:
            found[fields[1]] = float(fields[6])
    if set(found) != {"cards", "nqs"} or found["nqs"] <= 0:
        raise ElementError(f"{path} has no added delay at {RATIO_LEVEL} V in both views at {RATIO_CORNER}")
    return found["cards"] / found["nqs"]


def cacsam_vdd(corner):
    return float(corner.split("_")[1].replace("v", "."))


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
    kept as measured, over the line at vtrkp 0, which the line table already holds.
    """
    band = band_of(line)
    rows = []
    for where, levels in entry["anchors"]:
        code = 0 if where == "zero" else band if where == "band" else round(where * band / entry["band"])
        rows.extend((code, vtrkp, added) for vtrkp, added in levels)
    return band, rows


def element_config(corner, parameters=PARAMETERS):
    """The plant's element settings at a corner, from the parameter set measured there: the table's
    path, the corner and its supply, for a plant configuration (tb/closed_loop.make_plant)."""
    names = [name for name, set_corner in SETS.items() if set_corner == corner]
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
    ratio = quasi_static()
    for name, entry in measured().items():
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
                           "quasi_static": round(ratio, 4)})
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
