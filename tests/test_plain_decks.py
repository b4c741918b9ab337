"""Plain decks in benches/ and the stimuli that a bench puts into them."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cacsam_sim as sim  # noqa: E402

DECKS = sorted(sim.DECKS.glob("*.sp"))


def test_stimuli_go_ahead_of_control():
    text = sim.plain_deck("bias", ".param stop=200n")
    assert text.index(".param stop=200n") < text.index(".control")
    assert text.index(".param ramp=100n") < text.index(".param stop=200n")


def test_no_stimuli_leaves_deck_as_it_stands():
    assert sim.plain_deck("bias") == (sim.DECKS / "bias.sp").read_text()


def test_missing_deck_fails():
    with pytest.raises(sim.SimError):
        sim.plain_deck("nodeck")


def test_deck_without_control_or_end_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("* broken\nR1 a 0 1k\n")
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    with pytest.raises(sim.SimError):
        sim.plain_deck("broken", ".param x=1")


@pytest.mark.parametrize("path", DECKS, ids=[path.stem for path in DECKS])
def test_deck_runs_by_hand(path):
    text = path.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert re.search(r"(?m)^\.include header\.spice$", text), "a deck takes the corner header"
    assert re.search(r"(?m)^\.include cells\.spice$", text)
    assert re.search(r"(?im)^\.end\s*$", text)
    assert sim.END_MARK in text


def test_includes_beside_the_deck_become_absolute(tmp_path, monkeypatch):
    decks, blocks = tmp_path / "benches", tmp_path / "blocks"
    decks.mkdir()
    blocks.mkdir()
    (blocks / "line.sp").write_text("* line\n")
    (decks / "probe.sp").write_text('* probe\n.include header.spice\n.include "../blocks/line.sp"\n'
                                    ".include ../blocks/line.sp\n.include made_by_bench.spice\n\n.control\n.endc\n.end\n")
    monkeypatch.setattr(sim, "DECKS", decks)
    text = sim.plain_deck("probe", ".param x=1")
    assert f'.include "{blocks / "line.sp"}"\n' in text
    assert f".include {blocks / 'line.sp'}\n" in text
    assert ".include header.spice\n" in text and ".include made_by_bench.spice\n\n" in text


def dac_nodes():
    """Nodes of the tracking DAC's top subcircuit."""
    text = (sim.ROOT / "blocks" / "cacsam_track_dac.sp").read_text()
    body = text[text.index(".subckt cacsam_track_dac "):]
    body = body[:body.index(".ends cacsam_track_dac")]
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "RCNX" and not words[0].startswith("*"):
            nodes.update(word.lower() for word in words[1:] if "=" not in word and "{" not in word)
        elif words and words[0].lower() == ".subckt":
            nodes.update(word.lower() for word in words[2:])
    return nodes


def dac_references(text):
    return {name.lower() for name in re.findall(r"v\((?:\w+\.)*xdac\.(\w+)\)", text, flags=re.IGNORECASE)}


def test_dac_nodes_read_the_block():
    nodes = dac_nodes()
    assert {"vtrkp", "vtrkn", "fast", "p0", "n8"} <= nodes
    assert "lp" not in nodes


def test_dac_references_are_found():
    assert dac_references(".ic v(xana.xdac.lp)=0 v(xdac.p3)=1 v(vtrkp)=0") == {"lp", "p3"}


def test_initial_conditions_name_nodes_of_the_dac():
    import glitch

    texts = {path.stem: path.read_text() for path in DECKS}
    texts["glitch start"] = glitch.start_ic(512, 0.7)
    nodes = dac_nodes()
    missing = {name: sorted(dac_references(text) - nodes) for name, text in texts.items()}
    assert not any(missing.values()), missing
