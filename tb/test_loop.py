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
from model import cacsam_model as model  # noqa: E402

CLOCK_PS = 2000
RESET_CYCLES = 8
START_CYCLES = 16
MIRRORED = ("fine", "coarse", "line_fine", "locked", "ki_index", "a2", "oe")


def read_state(dut):
    return {"fine": int(dut.fine.value), "coarse": int(dut.coarse.value), "locked": int(dut.locked.value),
            "ki_index": int(dut.ki_index.value), "a2": dut.a2.value.to_signed(),
            "oe": int(dut.oe.value != 0)}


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

    # reset with every input driven
    taps = model.snapshot(plant.table.delay_ps(preset_coarse, preset_fine), config["period_ps"])
    dut.rst_n.value = 0
    dut.preset_coarse.value = preset_coarse
    dut.preset_fine.value = preset_fine
    drive(dut, (False, False), taps)
    cocotb.start_soon(Clock(dut.clk_logic, CLOCK_PS, unit="ps").start())
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk_logic)
    dut.rst_n.value = 1

    # cycle 0 follows the edge that starts the loop
    for _ in range(START_CYCLES):
        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        if int(dut.running.value):
            break
    else:
        raise AssertionError(f"the loop did not start within {START_CYCLES} cycles of reset")
    state = read_state(dut)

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
        flags, taps = (early, late), next_taps
        drive(dut, flags, taps)
        applied.append(state["fine"])

    # the same run on the model's mirror of the logic
    result = model.summarize(trace, phase, config["period_ps"])
    reference = model.simulate(plant.table, config["period_ps"], config["offset_ps"], preset_coarse, preset_fine,
                               config["cycles"], latency=config["latency"], jitter_ps=config["jitter_ps"],
                               seed=config["seed"], thresholds=thresholds, sign=config.get("sign", 1))
    mismatched = [key for key in MIRRORED if not np.array_equal(result.trajectory[key], reference.trajectory[key])]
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
