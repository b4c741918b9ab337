"""The store of finished ngspice runs: what its key sees, and a run read back from it."""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cacsam_sim as sim  # noqa: E402
import sim_cache  # noqa: E402

CELLS = """* cells
.subckt leaf a b w=1
R1 a b {w}
.ends
.subckt middle a b
Xl a b leaf w=2
.ends
.subckt unused a b
R1 a b 5
.ends
"""

DECK = """* deck
.include cells.spice
V1 in 0 1
Xm in 0 middle
.control
run
wrdata out.dat v(in)
echo cacsam_run_complete
.endc
.end
"""

FAKE = """#!{python}
import sys, re, pathlib
deck = pathlib.Path(sys.argv[-1]).read_text()
with open("calls.txt", "a") as calls:
    calls.write(sys.argv[-1] + "\\n")
for name in re.findall(r"(?m)^wrdata (\\S+)", deck):
    pathlib.Path(name).write_text("0 1\\n1 2\\n")
print("Total analysis time (seconds) = 1.5")
print("cacsam_run_complete")
"""


def folder_with(tmp_path, cells=CELLS):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def env_with_fake(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "HOME": str(tmp_path / "home")}


def test_key_leaves_out_only_unreached_subcircuits(tmp_path):
    env = env_with_fake(tmp_path)
    folder = folder_with(tmp_path)
    first, outputs = sim_cache.key(DECK, folder, env)
    assert outputs == ["out.dat"]
    (folder / "cells.spice").write_text(CELLS.replace("R1 a b 5", "R1 a b 7"))
    assert sim_cache.key(DECK, folder, env)[0] == first
    # leaf is reached through middle, two levels down
    (folder / "cells.spice").write_text(CELLS.replace("R1 a b {w}", "R1 a b {2*w}"))
    assert sim_cache.key(DECK, folder, env)[0] != first
    (folder / "cells.spice").write_text(CELLS)
    assert sim_cache.key(DECK.replace("V1 in 0 1", "V1 in 0 2"), folder, env)[0] != first


def test_key_reads_included_text_not_its_path(tmp_path):
    env = env_with_fake(tmp_path)
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "params.inc").write_text(".param w=1\n")
    deck = DECK.replace("V1 in 0 1", ".include {}\nV1 in 0 1")
    folder = folder_with(tmp_path)
    first = sim_cache.key(deck.format(tmp_path / "one" / "params.inc"), folder, env)[0]
    assert sim_cache.key(deck.format(tmp_path / "two" / "params.inc"), folder, env)[0] == first
    (tmp_path / "two" / "params.inc").write_text(".param w=2\n")
    assert sim_cache.key(deck.format(tmp_path / "two" / "params.inc"), folder, env)[0] != first


def test_key_follows_start_up_file_but_not_its_source_path(tmp_path):
    env = env_with_fake(tmp_path)
    folder = folder_with(tmp_path)
    first = sim_cache.key(DECK, folder, env)[0]
    (folder / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/some/where' )\n")
    second = sim_cache.key(DECK, folder, env)[0]
    assert second != first
    (folder / ".spiceinit").write_text("set num_threads=1\nsetcs sourcepath = ( $sourcepath '/else/where' )\n")
    assert sim_cache.key(DECK, folder, env)[0] == second


@pytest.mark.parametrize("deck", [
    DECK.replace(".include cells.spice", ".include missing.spice"),
    DECK.replace("V1 in 0 1", "A1 [d] [q] cosim\n.model cosim d_cosim simulation=\"x.so\""),
    DECK.replace("wrdata out.dat", "wrdata $name"),
    DECK.replace("run\n", "run\nshell touch x\n"),
    DECK.replace("run\n", "run\nprint v(in) > values.txt\n"),
    DECK.replace("Xm in 0 middle", "Xm in 0 nowhere"),
])
def test_decks_that_read_what_the_key_cannot_see_are_never_stored(tmp_path, deck):
    with pytest.raises(sim_cache.Uncacheable):
        sim_cache.key(deck, folder_with(tmp_path), env_with_fake(tmp_path))


def test_instance_cell_takes_the_name_before_parameters():
    assert sim_cache.instance_cell("X1 a b leaf w=2") == "leaf"
    assert sim_cache.instance_cell("X1 a b Leaf params: w=2 l=3") == "leaf"
    with pytest.raises(sim_cache.Uncacheable):
        sim_cache.instance_cell("X1 w=2")


def test_a_run_of_equal_input_is_read_back(tmp_path, monkeypatch):
    monkeypatch.setenv("CACSAM_SIM_CACHE", str(tmp_path / "store"))
    env = env_with_fake(tmp_path)
    folder = folder_with(tmp_path)
    setup = sim.Setup("tt_0v70_25c", folder / "header.spice", folder / "cells.spice", folder, env)
    text = sim.run(setup, "first", DECK)
    assert sim.cpu_seconds(text) == 1.5
    (folder / "out.dat").unlink()
    again = sim.run(setup, "second", DECK)
    assert (folder / "calls.txt").read_text().split() == ["first.sp"]
    assert (folder / "out.dat").read_text() == "0 1\n1 2\n"
    assert again.startswith(sim_cache.HIT_NOTE) and sim.cpu_seconds(again) == 0
    assert (folder / "second.log").read_text() == again
    sim.run(setup, "third", DECK.replace("V1 in 0 1", "V1 in 0 3"))
    assert (folder / "calls.txt").read_text().split() == ["first.sp", "third.sp"]


def test_a_damaged_entry_is_simulated_again(tmp_path, monkeypatch):
    store = tmp_path / "store"
    monkeypatch.setenv("CACSAM_SIM_CACHE", str(store))
    env = env_with_fake(tmp_path)
    folder = folder_with(tmp_path)
    setup = sim.Setup("tt_0v70_25c", folder / "header.spice", folder / "cells.spice", folder, env)
    sim.run(setup, "first", DECK)
    for path in store.glob("*/*/out.dat.gz"):
        path.write_bytes(b"not gzip")
    sim.run(setup, "second", DECK)
    assert (folder / "calls.txt").read_text().split() == ["first.sp", "second.sp"]


def test_store_off_always_simulates(tmp_path, monkeypatch):
    monkeypatch.setenv("CACSAM_SIM_CACHE", "off")
    env = env_with_fake(tmp_path)
    folder = folder_with(tmp_path)
    setup = sim.Setup("tt_0v70_25c", folder / "header.spice", folder / "cells.spice", folder, env)
    sim.run(setup, "first", DECK)
    sim.run(setup, "second", DECK)
    assert (folder / "calls.txt").read_text().split() == ["first.sp", "second.sp"]
