"""The RTL and model/cacsam_logic.py on the same random streams, compared every logic cycle."""

import os
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as mirror_model  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "logic" / "tests" / "mirror"
HALF_PS = 1000
HK_PERIOD_PS = 20000

CONFIG = ("enable", "hold", "bypass", "preset_enable", "restart", "manual_coarse", "manual_fine",
          "preset_coarse", "preset_fine", "oe_mask")
COMPARED = {"state": "sequencer.state", "coarse": "coarse", "fine": "filter.fine", "a1": "filter.a1",
            "a2": "filter.a2", "ki_index": "filter.ki_index", "accumulator": "filter.accumulator",
            "m": "m", "u": "u", "oe": "oe_logic", "locked": "locked_logic", "count": "lock_detect.count",
            "move_up": "sequencer.move_up", "move_down": "sequencer.move_down"}
SIGNED = {"a1", "a2"}


def handle(dut, path):
    for name in path.split("."):
        dut = getattr(dut, name)
    return dut


def value(dut, path, signed=False):
    signal = handle(dut, path).value
    return signal.to_signed() if signed else int(signal)


class Plant:
    """A line of 300 ps plus 5 ps a coarse step and 0.3 ps a fine step, read by an ideal sampler."""

    def __init__(self, rng):
        self.rng = rng
        self.period = 500.0
        self.drift = 0.0

    def new_episode(self):
        """A period inside the range with a drift, or one too short or too long for the line."""
        self.period = self.rng.choice((self.rng.uniform(470.0, 530.0),) * 4 + (250.0, 900.0))
        self.drift = self.rng.choice((0.0, 0.05, -0.05))

    def cycle(self, coarse, fine):
        delay = 300.0 + 5.0 * coarse + 0.3 * fine
        error = delay - self.period + self.rng.gauss(0.0, 1.0)
        early, late = error < 0, error >= 0
        if self.rng.random() < 0.05:
            early, late = self.rng.random() < 0.5, self.rng.random() < 0.5
        snap = sum(int((-k * delay / 8) % self.period < self.period / 2) << (k - 1) for k in range(1, 9))
        if self.rng.random() < 0.05:
            snap ^= 1 << self.rng.randrange(8)
        return early, late, snap


async def apb_write(dut, address, data):
    from cocotb.triggers import FallingEdge, RisingEdge
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
    dut.paddr.value, dut.pwdata.value = address, data
    await RisingEdge(dut.clk_hk)
    await FallingEdge(dut.clk_hk)
    dut.penable.value = 1
    await RisingEdge(dut.clk_hk)
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def software(dut, rng, writes):
    from cocotb.triggers import Timer
    for _ in range(writes):
        await Timer(rng.randrange(400, 3000) * 1000, unit="ps")
        choice = rng.random()
        if choice < 0.5:
            control = (int(rng.random() < 0.95) | int(rng.random() < 0.2) << 1 | int(rng.random() < 0.2) << 2
                       | int(rng.random() < 0.5) << 3 | int(rng.random() < 0.2) << 4)
            await apb_write(dut, 0x04, control)
        elif choice < 0.7:
            await apb_write(dut, 0x08, rng.randrange(64) | rng.randrange(128) << 8)
        elif choice < 0.9:
            await apb_write(dut, 0x0C, rng.randrange(64) | rng.randrange(128) << 8)
        else:
            await apb_write(dut, 0x10, rng.choice((0xFF, 0xFF, 0x0F, 0x00)))


async def mirror_run(dut):
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ReadOnly, Timer

    rng = random.Random(int(os.environ.get("CACSAM_MIRROR_SEED", "1")))
    cycles = int(os.environ.get("CACSAM_MIRROR_CYCLES", "6000"))
    plant = Plant(rng)
    mirror = mirror_model.LogicMirror()

    dut.rst_n.value = 0
    dut.early.value, dut.late.value, dut.snap.value = 0, 0, 0
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 0, 0, 0, 0, 0
    dut.clk_logic.value = 0
    cocotb.start_soon(Clock(dut.clk_hk, HK_PERIOD_PS, unit="ps").start())
    for _ in range(8):
        await Timer(HALF_PS, unit="ps")
        dut.clk_logic.value = 1
        await Timer(HALF_PS, unit="ps")
        dut.clk_logic.value = 0
    dut.rst_n.value = 1
    cocotb.start_soon(software(dut, rng, cycles // 400))

    losses = sorted(rng.sample(range(200, cycles), 4))
    compared = 0
    visits = {}
    events_seen = 0
    for cycle in range(cycles):
        if losses and cycle == losses[0]:
            losses.pop(0)
            await Timer(rng.randrange(200, 1200) * 1000, unit="ps")
        if rng.random() < 0.002:
            plant.new_episode()
        plant.period += plant.drift
        early, late, snap = plant.cycle(mirror.coarse, mirror.fine)
        dut.early.value, dut.late.value, dut.snap.value = int(early), int(late), snap
        await Timer(HALF_PS, unit="ps")

        running = value(dut, "reset_logic_n") == 1
        if running:
            for name in CONFIG:
                setattr(mirror, name, value(dut, "regs." + name))
            mirror.reference_lost = value(dut, "lost_logic")
            events = value(dut, "events")
        dut.clk_logic.value = 1
        await ReadOnly()
        if running:
            mirror.clock(early, late, snap)
            compared += 1
            differ = {name: (value(dut, path, name in SIGNED), int(getattr(mirror, name)))
                      for name, path in COMPARED.items()
                      if value(dut, path, name in SIGNED) != int(getattr(mirror, name))}
            if events != mirror.events:
                differ["events"] = (events, mirror.events)
            assert not differ, f"cycle {cycle}: RTL and mirror differ (RTL, mirror): {differ}"
            visits[mirror.state] = visits.get(mirror.state, 0) + 1
            events_seen |= mirror.events
        await Timer(HALF_PS, unit="ps")
        dut.clk_logic.value = 0
    dut._log.info(f"compared {compared} cycles")
    dut._log.info("cycles by state: " + ", ".join(f"{mirror_model.STATE_NAMES[state]} {count}"
                                                   for state, count in sorted(visits.items())))
    dut._log.info("events seen: " + ", ".join(name for k, name in enumerate(mirror_model.EVENT_NAMES)
                                              if events_seen >> k & 1))


def test_rtl_matches_the_mirror(tmp_path_factory):
    from cocotb_tools.runner import get_runner
    results = run_mirror(BUILD, seed=1, cycles=6000)
    assert "<testcase" in results and "<failure" not in results and "<error" not in results


def run_mirror(folder, seed, cycles):
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="cacsam_logic", build_dir=folder / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module="test_logic_mirror", testcase="mirror_run", hdl_toplevel="cacsam_logic",
                          test_dir=Path(__file__).parent, build_dir=folder / "sim",
                          extra_env={"CACSAM_MIRROR_SEED": str(seed), "CACSAM_MIRROR_CYCLES": str(cycles)},
                          results_xml=str(folder / "results.xml"), log_file=folder / "test.log")
    return Path(results).read_text() if Path(results).is_file() else ""


if "COCOTB_TEST_MODULES" in os.environ or "MODULE" in os.environ:
    import cocotb
    mirror_run = cocotb.test()(mirror_run)
