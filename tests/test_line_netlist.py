"""Tests of the line's netlist: the stages that share vddl and the loads of its untapped rails."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "blocks" / "cacsam_line.sp"
OUTBUF = ROOT / "blocks" / "cacsam_outbuf.sp"


def restorer_fins():
    """Fins of the restorer's input device in the buffer block, which the rail loads copy."""
    found = re.search(r"^Nrn_a \S+ inp .*nmos_slvt .*nfin=(\d+)", OUTBUF.read_text(), re.M)
    assert found, "no restorer input device Nrn_a in the buffer block"
    return int(found.group(1))


def instances(text):
    text = re.sub(r"\n\+", " ", text)
    return [line.split() for line in text.splitlines() if line.split() and not line.startswith("*")]


def stages(rows):
    """(input rails, output rails, supply) of each stage, in netlist order."""
    return [(tuple(row[1:3]), tuple(row[3:5]), row[-3]) for row in rows if row[-1].lower() == "cacsam_stage"]


def restorer_loads(rows):
    """Number of slvt gates on each net with the restorer input's fins."""
    loads = {}
    fins = f"nfin={restorer_fins()}"
    for row in rows:
        if row[0].upper().startswith("N") and "nmos_slvt" in row and fins in row:
            loads[row[2]] = loads.get(row[2], 0) + 1
    return loads


def test_stages_on_vddl_come_in_fours():
    # Rising and falling edges then cover every eighth of the period equally, and vddl carries
    # no ripple at twice the input frequency.
    found = stages(instances(LINE.read_text()))
    assert len(found) == 12
    assert all(supply == "vddl" for *_, supply in found)
    assert len(found) % 4 == 0


def test_stages_form_one_chain_through_the_taps():
    found = stages(instances(LINE.read_text()))
    for (_, out, _), (following, _, _) in zip(found, found[1:]):
        assert out == following
    outputs = [out for _, out, _ in found]
    taps = [(f"t{k}p", f"t{k}n") for k in range(9)]
    start = outputs.index(taps[0])
    assert outputs[start:start + 9] == taps
    assert start == 2 and len(outputs) - start - 9 == 1


def test_untapped_rails_carry_a_restorer_load():
    rows = instances(LINE.read_text())
    found = stages(rows)
    loads = restorer_loads(rows)
    untapped = [rail for _, out, _ in found for rail in out if not re.fullmatch(r"t\dp|t\dn", rail)]
    assert untapped == ["e1p", "e1n", "e2p", "e2n", "dp", "dn"]
    assert all(loads.get(rail) == 1 for rail in untapped)


def test_a_missing_load_is_seen():
    text = LINE.read_text().replace("Nrest_e2n vss e2n", "Nrest_e2n vss e2p")
    loads = restorer_loads(instances(text))
    assert loads.get("e2n") is None and loads["e2p"] == 2


def sizes(text, name):
    """(model, l, nfin) of the device called name."""
    found = re.search(rf"^{name} \S+ \S+ \S+ \S+ (\S+) l=(\S+) nfin=(\d+)", text, re.M)
    assert found, f"no device {name}"
    return found.groups()


def test_dummy_loads_copy_the_first_inverters():
    stage = (ROOT / "blocks" / "cacsam_stage.sp").read_text()
    line = LINE.read_text()
    for rail in ("dp", "dn"):
        assert sizes(line, f"Nnext_{rail}p") == sizes(stage, "Nap")
        assert sizes(line, f"Nnext_{rail}n") == sizes(stage, "Nan")
    longer = stage.replace("Nan mp inp vss vss nmos_slvt l=100n", "Nan mp inp vss vss nmos_slvt l=106n")
    assert sizes(line, "Nnext_dpn") != sizes(longer, "Nan")
