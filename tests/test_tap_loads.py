"""Gate fins on the tap nets of the analog top level: every tap must carry the same load.

The detector's input devices on tap 0 and tap 8 have their sources on a stack node, which
follows the gate, so they load the tap less than gate-only dummies of the same fins. Taps 1 to
7 therefore carry DETECTOR_CREDIT_FINS fewer n lvt fins than taps 0 and 8, the count at which
the nominal whole-IP run gave buffers 1 to 7 the delay of buffers 0 and 8.
"""

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402

BLOCKS = ["cacsam_sampler", "cacsam_div4", "cacsam_bias", "cacsam_outbuf", "cacsam_track_dac"]
TAPS = [f"tap{k}" for k in range(9)]
DETECTOR_CREDIT_FINS = 7


def library(analog_text=None, bbpd_text=None):
    texts = [(ROOT / "blocks" / f"{name}.sp").read_text() for name in BLOCKS]
    texts.append(bbpd_text if bbpd_text is not None else (ROOT / "blocks" / "cacsam_bbpd.sp").read_text())
    texts.append(analog_text if analog_text is not None else (ROOT / "blocks" / "cacsam_analog.sp").read_text())
    return mismatch.subcircuits("\n".join(texts))


def gate_fins(found, name, net):
    """Fins by device model whose gate is on net inside subcircuit name, through every level below."""
    fins = Counter()
    for line in found[name][1:]:
        words = line.split()
        if re.match(r"(?i)^N", line):
            size = re.search(r"(?i)\bnfin=(\d+)", line)
            if words[2] == net:
                fins[words[5]] += int(size[1])
        elif re.match(r"(?i)^X", line):
            callee = words[-1].lower()
            if callee == "cacsam_line":
                continue
            pins = words[1:-1]
            inner = found[callee][0].split()[2:]
            if len(pins) != len(inner):
                raise ValueError(f"{words[0]} has {len(pins)} pins for {len(inner)} ports of {callee}")
            for pin, port in zip(pins, inner):
                if pin == net:
                    fins += gate_fins(found, callee, port)
    return fins


def tap_loads(found):
    return {tap: gate_fins(found, "cacsam_analog", tap) for tap in TAPS}


def test_every_tap_carries_the_same_gate_fins():
    loads = tap_loads(library())
    assert loads["tap0"]["nmos_lvt"] > 0 and loads["tap0"]["pmos_lvt"] > 0
    assert loads["tap8"] == loads["tap0"]
    inner = loads["tap0"].copy()
    inner["nmos_lvt"] -= DETECTOR_CREDIT_FINS
    for tap in TAPS[1:8]:
        assert loads[tap] == inner, tap


def test_detector_input_counts_on_tap0_and_tap8():
    text = (ROOT / "blocks" / "cacsam_bbpd.sp").read_text()
    wider = re.sub(r"(?m)^(Nup_nc .*?)nfin=\d+", r"\g<1>nfin=40", text)
    loads = tap_loads(library(bbpd_text=wider))
    assert loads["tap0"]["nmos_lvt"] > loads["tap8"]["nmos_lvt"]
    assert loads["tap8"] == tap_loads(library())["tap8"]


def test_a_lighter_dummy_is_caught():
    text = (ROOT / "blocks" / "cacsam_analog.sp").read_text()
    lighter = re.sub(r"(?m)^(Ndummy_n3 .*?)nfin=\d+", r"\g<1>nfin=1", text)
    loads = tap_loads(library(analog_text=lighter))
    assert loads["tap3"]["nmos_lvt"] < loads["tap2"]["nmos_lvt"]


def test_a_call_with_missing_pins_fails():
    text = (ROOT / "blocks" / "cacsam_analog.sp").read_text()
    broken = text.replace("Xdiv tap0 clk_logic vdd vss cacsam_div4", "Xdiv tap0 clk_logic vdd cacsam_div4")
    with pytest.raises(ValueError):
        tap_loads(library(analog_text=broken))
