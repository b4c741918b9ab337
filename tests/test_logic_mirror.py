"""The RTL and model/cacsam_logic.py on the same random streams, compared every logic cycle."""

import dataclasses
import functools
import json
import os
import random
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import cacsam_logic as mirror_model  # noqa: E402
from tb.test_loop import apb_write  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "logic" / "tests" / "mirror"
HALF_PS = 1000
EPISODES = ("normal", "normal", "too_fast", "too_slow", "end_stop", "runs", "swing")
EPISODE_CYCLES = {"runs": 2600, "end_stop": 2600}
HK_PERIOD_PS = 20000
LONG_LOSS_NS = (6000, 7000)

CONFIG = ("enable", "hold", "bypass", "preset_enable", "restart", "manual_coarse", "manual_fine", "manual_trk",
          "preset_coarse", "preset_fine", "preset_trk", "oe_mask")
COMPARED = {"state": "sequencer.state", "coarse": "coarse", "fine": "filter.fine", "a1": "filter.a1",
            "a2": "filter.a2", "ki_index": "filter.ki_index", "accumulator": "filter.accumulator",
            "m": "m", "u": "u", "oe": "oe_logic", "locked": "locked_logic", "count": "lock_detect.count",
            "trk": "trk", "trk_fast": "trk_fast", "coarse_target": "sequencer.coarse_target",
            "phase": "sequencer.phase", "timer": "sequencer.timer", "track_count": "sequencer.track_count",
            "too_fast_status": "too_fast_status", "too_slow_status": "too_slow_status"}
SIGNED = {"a1", "a2"}


def handle(dut, path):
    for name in path.split("."):
        dut = getattr(dut, name)
    return dut


def value(dut, path, signed=False):
    signal = handle(dut, path).value
    return signal.to_signed() if signed else int(signal)


class Plant:
    """A line of 300 ps plus 5 ps a coarse step, 0.3 ps a fine step and 0.05 ps a DAC code, read
    by an ideal sampler. In the swing episode the taps lose their edges above DAC code 200."""

    def __init__(self, rng, upsets=0.05):
        self.rng = rng
        self.upsets = upsets
        self.period = 500.0
        self.drift = 0.0
        self.kind = "normal"
        self.cycles = 0

    def episode(self, kind):
        """Period, drift and decisions for one stretch of the stream."""
        self.kind = kind
        self.drift = 0.0
        if kind == "normal":
            self.period = self.rng.uniform(470.0, 530.0)
            self.drift = self.rng.choice((0.0, 0.02, -0.02))
        elif kind == "too_fast":
            self.period = 250.0
        elif kind == "too_slow":
            self.period = 900.0
        elif kind == "end_stop":
            # places the DAC one PLACE_STEP up at band 0, walks it down a code every TRACK_CYCLES
            # and then drifts below the shortest delay, slowly enough that the walk arrives first
            self.period, self.drift = 301.0, -0.005
        elif kind in ("runs", "swing"):
            self.period = self.rng.uniform(470.0, 530.0)

    def cycle(self, coarse, fine, trk):
        if self.kind == "swing" and trk > 200:
            self.cycles += 1
            return False, False, 0
        delay = 300.0 + 5.0 * coarse + 0.3 * fine + 0.05 * trk
        error = delay - self.period + self.rng.gauss(0.0, 1.0)
        early, late = error < 0, error >= 0
        self.cycles += 1
        if self.kind == "runs":
            # runs of sixteen decisions each way never let the loop lock
            early = self.cycles // 16 % 2 == 0
            late = not early
        if self.rng.random() < self.upsets:
            early, late = self.rng.random() < 0.5, self.rng.random() < 0.5
        snap = sum(int((-k * delay / 8) % self.period < self.period / 2) << (k - 1) for k in range(1, 9))
        if self.rng.random() < self.upsets:
            snap ^= 1 << self.rng.randrange(8)
        return early, late, snap


async def software(dut, rng, writes):
    from cocotb.triggers import Timer
    for _ in range(writes):
        await Timer(rng.randrange(400, 3000) * 1000, unit="ps")
        choice = rng.random()
        if choice < 0.5:
            control = (int(rng.random() < 0.9) | int(rng.random() < 0.3) << 1 | int(rng.random() < 0.15) << 2
                       | int(rng.random() < 0.5) << 3 | int(rng.random() < 0.1) << 4)
            await apb_write(dut, 0x04, control)
        elif choice < 0.7:
            # half the manual writes keep the coarse code, so that bypass slews the others
            coarse = int(dut.coarse.value) if rng.random() < 0.5 else rng.randrange(64)
            await apb_write(dut, 0x08, coarse | rng.randrange(128) << 8 | rng.randrange(1024) << 16)
        elif choice < 0.9:
            await apb_write(dut, 0x0C, rng.randrange(64) | rng.randrange(128) << 8 | rng.randrange(1024) << 16)
        else:
            await apb_write(dut, 0x10, rng.choice((0xFF, 0xFF, 0x0F, 0x00)))


async def mirror_run(dut):
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ReadOnly, Timer

    rng = random.Random(int(os.environ.get("CACSAM_MIRROR_SEED", "1")))
    cycles = int(os.environ.get("CACSAM_MIRROR_CYCLES", "6000"))
    plant = Plant(rng)
    mirror = mirror_model.LogicMirror(mirror_model.Parameters(**json.loads(os.environ["CACSAM_MIRROR_PARAMETERS"])))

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
    cocotb.start_soon(software(dut, rng, cycles // 500))

    losses = sorted(rng.sample(range(200, cycles), 5))
    long_loss = losses[rng.randrange(len(losses))]
    kinds = []
    next_episode = 0
    compared = 0
    visits = {}
    events_seen = 0
    steps = clears = 0
    tracked = 0
    for cycle in range(cycles):
        if losses and cycle == losses[0]:
            losses.pop(0)
            await Timer(rng.randrange(*LONG_LOSS_NS if cycle == long_loss else (200, 1200)) * 1000, unit="ps")
        if cycle == next_episode:
            if not kinds:
                kinds = list(EPISODES)
                rng.shuffle(kinds)
            plant.episode(kinds.pop())
            next_episode += EPISODE_CYCLES.get(plant.kind) or rng.randrange(700, 1400)
        plant.period += plant.drift
        early, late, snap = plant.cycle(mirror.coarse, mirror.fine, mirror.trk)
        dut.early.value, dut.late.value, dut.snap.value = int(early), int(late), snap
        await Timer(HALF_PS, unit="ps")

        running = value(dut, "reset_logic_n") == 1
        if running:
            if value(dut, "clear_codes") and not mirror.codes_cleared:
                mirror.clear()
                clears += 1
            for name in CONFIG:
                setattr(mirror, name, value(dut, "regs." + name))
            mirror.reference_lost = value(dut, "lost_logic")
            mirror.codes_cleared = value(dut, "codes_cleared")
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
            steps += mirror.state in (mirror_model.TRACK, mirror_model.BYPASS) and mirror.trk != tracked
            tracked = mirror.trk
        await Timer(HALF_PS, unit="ps")
        dut.clk_logic.value = 0
    dut._log.info(f"compared {compared} cycles, {steps} DAC steps in tracking or bypass, {clears} long-loss clears")
    dut._log.info("cycles by state: " + ", ".join(f"{mirror_model.STATE_NAMES[state]} {count}"
                                                   for state, count in sorted(visits.items())))
    dut._log.info("events seen: " + ", ".join(name for k, name in enumerate(mirror_model.EVENT_NAMES)
                                              if events_seen >> k & 1))


async def apb_read(dut, address):
    from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.pwrite.value, dut.penable.value, dut.paddr.value = 1, 0, 0, address
    await FallingEdge(dut.clk_hk)
    dut.penable.value = 1
    await ReadOnly()
    data, error = int(dut.prdata.value), int(dut.pslverr.value)
    await RisingEdge(dut.clk_hk)
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.penable.value = 0, 0
    return data, error


async def housekeeping_run(dut):
    """Loss of reference in tracking and in hold, seen from the pins and the registers."""
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ReadOnly, Timer
    from cocotb.utils import get_sim_time

    rng = random.Random(5)
    plant = Plant(rng, upsets=0.0)
    clock = {"run": True}
    figures = {}

    searched = set()

    async def logic_clock():
        while True:
            if clock["run"]:
                if "clear_ns" in figures and dut.sequencer.state.value.is_resolvable:
                    searched.add(int(dut.sequencer.state.value))
                codes = dut.coarse.value, dut.filter.fine.value, dut.trk.value
                codes = [int(code) if code.is_resolvable else 0 for code in codes]
                early, late, snap = plant.cycle(*codes)
                dut.early.value, dut.late.value, dut.snap.value = int(early), int(late), snap
                dut.clk_logic.value = 1
            await Timer(HALF_PS, unit="ps")
            dut.clk_logic.value = 0
            await Timer(HALF_PS, unit="ps")

    async def time_until(condition, limit_ns):
        start = get_sim_time("ns")
        while not condition():
            await Timer(100, unit="ps")
            await ReadOnly()
            if get_sim_time("ns") - start > limit_ns:
                raise AssertionError(f"no change within {limit_ns} ns")
        return get_sim_time("ns") - start

    def outputs(value):
        return lambda: int(dut.oe.value) == value

    dut.rst_n.value = 0
    dut.early.value, dut.late.value, dut.snap.value = 0, 0, 0
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 0, 0, 0, 0, 0
    dut.clk_logic.value = 0
    cocotb.start_soon(Clock(dut.clk_hk, HK_PERIOD_PS, unit="ps").start())
    cocotb.start_soon(logic_clock())
    await Timer(50, unit="ns")
    dut.rst_n.value = 1

    # lock from reset by itself
    figures["lock_ns"] = await time_until(outputs(0xFF), 3000)
    await Timer(200, unit="ns")
    status, _ = await apb_read(dut, 0x14)
    assert status & 0b1_0001 == 0b1_0001 and status >> 8 & 15 == mirror_model.TRACK and not status & 0b10
    codes, _ = await apb_read(dut, 0x18)
    assert codes & 63 == int(dut.coarse.value) and codes >> 16 == int(dut.trk.value) > 0

    # loss in tracking: gated from clk_hk, relock after the return
    await Timer(rng.randrange(0, 2000), unit="ps")
    clock["run"] = False
    figures["gate_ns"] = await time_until(outputs(0), 200)
    assert int(dut.locked.value) == 0
    status, _ = await apb_read(dut, 0x14)
    events, _ = await apb_read(dut, 0x1C)
    assert status & 0b11 == 0b10 and events & 0b10
    held = int(dut.coarse.value), int(dut.filter.fine.value), int(dut.trk.value)
    await Timer(1000 - 80, unit="ns")
    clock["run"] = True
    figures["relock_ns"] = await time_until(outputs(0xFF), 1000)
    assert abs(int(dut.filter.fine.value) - held[1]) <= 2 and int(dut.coarse.value) == held[0]
    assert abs(int(dut.trk.value) - held[2]) <= 1
    await Timer(200, unit="ns")
    events, _ = await apb_read(dut, 0x1C)
    assert events & 0b11 == 0b11
    await apb_write(dut, 0x1C, 0b10)
    events, _ = await apb_read(dut, 0x1C)
    assert events & 0b11 == 0b01

    # loss in hold: the outputs open once the return is confirmed
    await apb_write(dut, 0x04, 0b0011)
    await Timer(200, unit="ns")
    held = int(dut.coarse.value), int(dut.filter.fine.value)
    clock["run"] = False
    await time_until(outputs(0), 200)
    await Timer(1000, unit="ns")
    clock["run"] = True
    figures["hold_reopen_ns"] = await time_until(outputs(0xFF), 1000)
    assert (int(dut.coarse.value), int(dut.filter.fine.value)) == held

    # A loss longer than LOSS_CLEAR clk_hk cycles clears the codes while the clock is stopped,
    # and the return starts a new search.
    await apb_write(dut, 0x04, 0b0001)
    assert await time_until(outputs(0xFF), 1000) < 1000
    clock["run"] = False
    figures["clear_ns"] = await time_until(lambda: int(dut.trk.value) == 0, 7000)
    assert (int(dut.coarse.value), int(dut.filter.fine.value), int(dut.m.value), int(dut.u.value)) == (0, 0, 0, 0)
    assert int(dut.trk_fast.value) == 1 and int(dut.oe.value) == 0
    await Timer(500, unit="ns")
    clock["run"] = True
    figures["clear_relock_ns"] = await time_until(outputs(0xFF), 3000)
    assert mirror_model.SEARCH in searched

    # unmapped and misaligned addresses
    for address in (0x20, 0x02, 0xFC):
        data, error = await apb_read(dut, address)
        assert (data, error) == (0, 1)
    data, error = await apb_read(dut, 0x00)
    assert (data, error) == (0xCAC5_0001, 0)

    dut._log.info("figures: " + ", ".join(f"{name} = {value:.1f}" for name, value in figures.items()))
    assert figures["relock_ns"] < 300
    assert figures["hold_reopen_ns"] < 150
    assert abs(figures["clear_ns"] - (256 + 3) * HK_PERIOD_PS / 1000) <= 3 * HK_PERIOD_PS / 1000


@functools.lru_cache(maxsize=None)
def housekeeping_figures():
    folder = BUILD.parent / "housekeeping"
    results = run_mirror(folder, seed=1, cycles=0, testcase="housekeeping_run")
    assert "<testcase" in results and "<failure" not in results and "<error" not in results
    line = re.search(r"figures: (.*)", (folder / "test.log").read_text()).group(1)
    return {name: float(value) for name, value in (item.split(" = ") for item in line.split(", "))}


def test_reference_loss_and_registers_on_clk_hk():
    assert {"gate_ns", "relock_ns", "hold_reopen_ns", "clear_ns"} <= set(housekeeping_figures())


def test_outputs_gate_within_four_clk_hk_cycles_of_a_loss():
    assert housekeeping_figures()["gate_ns"] <= 4 * HK_PERIOD_PS / 1000 + 20


def test_rtl_matches_the_mirror_with_other_parameters():
    parameters = mirror_model.Parameters(
        threshold_ki2=240, threshold_ki1=220, threshold_ki1_2=200, threshold_ki1_4=150, threshold_ki1_8=80,
        lock_cycles=20, lock_limit=80, wrong_cycles=2, end_cycles=16, lock_timeout=300, search_wait=4,
        step_back=3, retry_cycles=200, dac_ceiling=500, place_target=300, place_step=40, place_wait=6,
        track_cycles=4, settle_cycles=5, coarse_slew=3, loss_clear=64, climb_step=8)
    folder = BUILD / "parameters"
    results = run_mirror(folder, seed=3, cycles=6000, parameters=parameters)
    assert "<testcase" in results and "<failure" not in results and "<error" not in results
    log = (folder / "test.log").read_text()
    found = re.search(r"compared \d+ cycles, (\d+) DAC steps in tracking or bypass, (\d+) long-loss clears", log)
    assert int(found.group(2)) > 0


def test_rtl_matches_the_mirror():
    states, events, steps, clears = set(), set(), 0, 0
    for seed in (1, 2, 3, 4):
        folder = BUILD / f"seed_{seed}"
        results = run_mirror(folder, seed=seed, cycles=12000)
        assert "<testcase" in results and "<failure" not in results and "<error" not in results
        log = (folder / "test.log").read_text()
        states |= set(re.search(r"cycles by state: (.*)", log).group(1).split(", "))
        events |= set(re.search(r"events seen: (.*)", log).group(1).split(", "))
        found = re.search(r"compared \d+ cycles, (\d+) DAC steps in tracking or bypass, (\d+) long-loss clears", log)
        steps += int(found.group(1))
        clears += int(found.group(2))

    # the streams must reach every state and event, DAC steps and a long loss's clear
    assert {state.split()[0] for state in states} == set(mirror_model.STATE_NAMES)
    assert events == set(mirror_model.EVENT_NAMES)
    assert steps > 0 and clears > 0


def run_mirror(folder, seed, cycles, testcase="mirror_run", parameters=mirror_model.Parameters()):
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="cacsam_logic", build_dir=folder / "sim", parameters=parameters.rtl(),
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module="test_logic_mirror", testcase=testcase, hdl_toplevel="cacsam_logic",
                          test_dir=Path(__file__).parent, build_dir=folder / "sim",
                          extra_env={"CACSAM_MIRROR_SEED": str(seed), "CACSAM_MIRROR_CYCLES": str(cycles),
                                     "CACSAM_MIRROR_PARAMETERS": json.dumps(dataclasses.asdict(parameters))},
                          results_xml=str(folder / "results.xml"), log_file=folder / "test.log")
    return Path(results).read_text() if Path(results).is_file() else ""


if "COCOTB_TEST_MODULES" in os.environ or "MODULE" in os.environ:
    import cocotb
    mirror_run = cocotb.test()(mirror_run)
    housekeeping_run = cocotb.test()(housekeeping_run)
