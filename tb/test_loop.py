"""cocotb bench: cacsam_logic in a loop with the model's line and detector."""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic as logic_model  # noqa: E402
from model import cacsam_model as model  # noqa: E402

CLOCK_PS = 2000
HK_CLOCK_PS = 20000
RESET_CYCLES = 8
START_CYCLES = 400
CONFIG = ("enable", "hold", "bypass", "preset_enable", "restart", "manual_coarse", "manual_fine",
          "preset_coarse", "preset_fine", "oe_mask")


def read_state(dut):
    return {"fine": int(dut.filter.fine.value), "coarse": int(dut.coarse.value), "locked": int(dut.locked.value),
            "ki_index": int(dut.filter.ki_index.value), "a2": dut.filter.a2.value.to_signed(),
            "oe": int(dut.oe.value != 0)}


def mirror_state(mirror):
    return {"fine": mirror.fine, "coarse": mirror.coarse, "locked": int(mirror.locked),
            "ki_index": mirror.ki_index, "a2": mirror.a2, "oe": int(mirror.oe != 0)}


def follow_config(dut, mirror):
    """The configuration that clk_logic sees after the register handshake."""
    for name in CONFIG:
        setattr(mirror, name, int(getattr(dut.regs, name).value))
    mirror.reference_lost = int(dut.lost_logic.value)


async def apb_write(dut, address, data):
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
    dut.paddr.value, dut.pwdata.value = address, data
    await RisingEdge(dut.clk_hk)
    await FallingEdge(dut.clk_hk)
    dut.penable.value = 1
    await RisingEdge(dut.clk_hk)
    await FallingEdge(dut.clk_hk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def load_preset(dut, coarse, fine):
    """PRESET, then CONTROL with enable, preset_enable and restart."""
    await apb_write(dut, 0x0C, coarse | fine << 8)
    await apb_write(dut, 0x04, 0b1_1001)


def drive(dut, flags, taps):
    dut.early.value = int(flags[0])
    dut.late.value = int(flags[1])
    dut.snap.value = model.snap_word(taps)


@cocotb.test()
async def settle_run(dut):
    config = json.loads(Path(os.environ["CACSAM_LOOP_CONFIG"]).read_text())
    thresholds = model.Thresholds(**config["thresholds"])
    plant = model.Plant(config["table"], config["period_ps"], config["offset_ps"], config["jitter_ps"],
                        config["seed"], config.get("sign", 1))
    preset_coarse, preset_fine = config["preset_coarse"], config["preset_fine"]
    extra = model.extra_cycles(config["latency"])

    # reset with every input driven, then the preset codes over APB
    taps = model.snapshot(plant.table.delay_ps(preset_coarse, preset_fine), config["period_ps"])
    dut.rst_n.value = 0
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value, dut.pwdata.value = 0, 0, 0, 0, 0
    drive(dut, (False, False), taps)
    cocotb.start_soon(Clock(dut.clk_logic, CLOCK_PS, unit="ps").start())
    cocotb.start_soon(Clock(dut.clk_hk, HK_CLOCK_PS, unit="ps").start())
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1
    cocotb.start_soon(load_preset(dut, preset_coarse, preset_fine))

    # The mirror follows from the first edge out of reset. Cycle 0 follows the edge that
    # starts tracking from the preset codes.
    mirror = logic_model.LogicMirror(logic_model.Parameters(**{
        f"threshold_{key}": value for key, value in vars(thresholds).items()}))
    for _ in range(START_CYCLES):
        await FallingEdge(dut.clk_logic)
        running = int(dut.reset_logic_n.value)
        follow_config(dut, mirror)
        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        if running:
            mirror.clock(False, False, model.snap_word(taps))
        if mirror.state == logic_model.TRACK:
            break
    else:
        raise AssertionError(f"tracking from the preset did not start within {START_CYCLES} cycles of reset")
    state = read_state(dut)
    follow_config(dut, mirror)
    mismatched = set()

    applied = [preset_fine] * (extra + 1)
    flags = (False, False)
    trace = {key: [] for key in model.TRACE_KEYS}
    phase = []
    for _ in range(config["cycles"]):
        line_fine = applied[-1 - extra]
        errors, early, late, next_taps = plant.cycle(state["coarse"], line_fine)
        phase.append(errors)
        for key, value in {**state, "line_fine": line_fine, "early": flags[0], "late": flags[1]}.items():
            trace[key].append(value)

        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        state = read_state(dut)
        await FallingEdge(dut.clk_logic)
        mirror.clock(flags[0], flags[1], model.snap_word(taps))
        mismatched |= {key for key, value in mirror_state(mirror).items() if state[key] != value}
        flags, taps = (early, late), next_taps
        drive(dut, flags, taps)
        follow_config(dut, mirror)
        applied.append(state["fine"])

    # The RTL is held to its bit-exact mirror, stepped beside it on the same flags, and
    # the figures of the model's own run are reported beside the RTL's.
    result = model.summarize(trace, phase, config["period_ps"])
    reference = model.simulate(plant.table, config["period_ps"], config["offset_ps"], preset_coarse, preset_fine,
                               config["cycles"], latency=config["latency"], jitter_ps=config["jitter_ps"],
                               seed=config["seed"], thresholds=thresholds, sign=config.get("sign", 1))
    mismatched = sorted(mismatched)
    Path(config["result"]).write_text(json.dumps({
        "locked": result.locked, "lock_time_ns": result.lock_time_ns,
        "phase_error_ps": result.phase_error_ps, "dither_codes_pp": result.dither_codes_pp,
        "mismatched": mismatched,
        "model": {"locked": reference.locked, "lock_time_ns": reference.lock_time_ns,
                  "phase_error_ps": reference.phase_error_ps, "dither_codes_pp": reference.dither_codes_pp},
        "trajectory": {key: np.asarray(value).tolist() for key, value in result.trajectory.items()}}))
    assert not mismatched, f"the RTL and the model differ in {mismatched}"

    if config.get("checks"):
        assert result.locked, "no lock, or lock lost after it was reached"
        fine = result.trajectory["fine"]
        moved = fine[fine != preset_fine]
        assert moved.size, "the fine code never moved"
        wanted = 1 if phase[0][0] < 0 else -1
        assert np.sign(moved[0] - preset_fine) == wanted, "the first correction has the wrong sign"
        assert result.phase_error_ps == reference.phase_error_ps
        assert result.dither_codes_pp == reference.dither_codes_pp
