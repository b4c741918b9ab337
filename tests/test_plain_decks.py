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
