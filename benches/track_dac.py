#!/usr/bin/env python3
"""Tracking DAC bench: static levels, carry steps, supply current and output resistance on transistors."""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cacsam_sim as sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DAC = ROOT / "blocks" / "cacsam_track_dac.sp"
BITS = 10
TOP = (1 << BITS) - 1
CARRIES = tuple(1 << k for k in range(1, BITS))
CODES = tuple(sorted({0, 1, TOP, *CARRIES, *(c - 1 for c in CARRIES)}))
PROBE_CODE = 1 << (BITS - 1)
PROBE_CURRENT = 1e-6
LEVEL = re.compile(r"^dac_level (\d+) (\S+) (\S+) (\S+)\s*$", re.M)
PROBE = re.compile(r"^dac_probe ([01]) (\S+)\s*$", re.M)


class MeasureError(RuntimeError):
    pass


def bits(code):
    if not 0 <= code <= TOP:
        raise ValueError(f"code {code} is outside 0 to {TOP}")
    return [code >> k & 1 for k in range(BITS)]


def deck(vdd, codes=CODES, probe_code=PROBE_CODE):
    """A deck of operating points, one a code, then the probe current into vtrkp at probe_code."""
    lines = ["* Cacsam tracking DAC bench", ".include header.spice", f'.include "{DAC}"',
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iprobe 0 vtrkp dc 0",
             *(f"Vb{k} b{k} 0 dc 0" for k in range(BITS)),
             "Xdac " + " ".join(f"b{k}" for k in range(BITS)) + " fast vtrkp vtrkn vdd vss cacsam_track_dac", "Vfast fast 0 dc 0",
             ".control"]

    def apply(code):
        return [f"alter vb{k} dc = {bit * vdd:g}" for k, bit in enumerate(bits(code))]

    for code in codes:
        lines += apply(code) + ["op", "let vp = v(vtrkp)", "let vn = v(vtrkn)", "let is = -i(vdd)",
                                f"echo dac_level {code} $&vp $&vn $&is"]
    # every op opens a new plot, so each reading is printed before the next op
    lines += apply(probe_code) + ["op", "let vlow = v(vtrkp)", "echo dac_probe 0 $&vlow",
                                  f"alter iprobe dc = {PROBE_CURRENT:g}", "op", "let vhigh = v(vtrkp)",
                                  "echo dac_probe 1 $&vhigh", f"echo {sim.END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, codes=CODES):
    """Levels {code: (vtrkp, vtrkn, supply current)} and the probe's two vtrkp readings."""
    levels = {int(m[1]): tuple(float(v) for v in m.group(2, 3, 4)) for m in LEVEL.finditer(text)}
    missing = sorted(set(codes) - set(levels))
    if missing:
        raise MeasureError(f"the log has no level for codes {missing}")
    probe = dict(PROBE.findall(text))
    if sorted(probe) != ["0", "1"]:
        raise MeasureError("the log lacks a probe reading")
    return levels, (float(probe["0"]), float(probe["1"]))


def figures(levels, probe, vdd):
    """LSB, worst carry step in LSB, complement error, largest supply power and output resistance."""
    lsb = (levels[TOP][0] - levels[0][0]) / TOP
    if lsb <= 0:
        raise MeasureError("vtrkp does not rise with the code")
    steps = {c: (levels[c][0] - levels[c - 1][0]) / lsb for c in CARRIES}
    worst = max(steps, key=lambda c: abs(steps[c] - 1))
    complement = max(abs(p + n - vdd * TOP / (TOP + 1)) for p, n, _ in levels.values())
    resistance = (probe[1] - probe[0]) / PROBE_CURRENT
    if resistance <= 0:
        raise MeasureError("the probe current moved vtrkp the wrong way")
    return {"lsb_mv": lsb * 1e3, "worst_carry": worst, "worst_carry_step_lsb": steps[worst],
            "complement_error_mv": complement * 1e3, "power_uw_max": max(i for *_, i in levels.values()) * vdd * 1e6,
            "output_resistance_kohm": resistance / 1e3, "carry_steps_lsb": steps}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0v70_25c")
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()
    folder = (args.out or ROOT / "build" / "track_dac" / args.corner).resolve()
    try:
        run = sim.setup(folder, args.corner)
        vdd = float(sim.corner_params(args.corner)[1])
        levels, probe = parse(sim.run(run, "track_dac", deck(vdd)))
        result = figures(levels, probe, vdd)
    except (sim.SimError, MeasureError, ValueError) as error:
        print(f"track DAC bench failed: {error}", file=sys.stderr)
        return 1
    steps = result.pop("carry_steps_lsb")
    print("carry steps (LSB): " + ", ".join(f"{c}: {s:.3f}" for c, s in steps.items()))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    (folder / "track_dac.json").write_text(json.dumps(dict(result, carry_steps_lsb=steps), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
