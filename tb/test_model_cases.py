"""Model bench cases: cacsam_logic from reset around the line and detector fitted at one corner."""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic as mirror  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from model import carry as carry_model  # noqa: E402
from model import loop_figures as figures  # noqa: E402
from tb.closed_loop import CONTROL, PRESET, STATUS, Harness, make_plant  # noqa: E402

TOO_SLOW = 1 << 3
ENABLE, PRESET_ENABLE, RESTART = 1 << 0, 1 << 3, 1 << 4
PRESET_SETTLE_PS = 1e6


def load_config():
    return json.loads(Path(os.environ["CACSAM_CASE_CONFIG"]).read_text())


def carry_codes(trace):
    """Codes on either side of every carry in the trace, with the input period and the drift's
    scale on the line's delay at the carry."""
    return [{"time_ps": trace[index]["time_ps"], "period_ps": trace[index]["period_ps"], "scale": trace[index]["scale"],
             "before": list(before), "after": list(after)} for index, before, after in carry_model.carries(trace)]


def dac_steps(trace):
    """DAC steps with every output open: [up, down]."""
    steps = [row["trk"] - before["trk"] for before, row in zip(trace, trace[1:])
             if row["trk"] != before["trk"] and row["oe"] == figures.ALL_OPEN and before["oe"] == figures.ALL_OPEN]
    return [sum(1 for step in steps if step > 0), sum(1 for step in steps if step < 0)]


class Recorder:
    """Figures of one case, written out after every step so that a stopped run still reports."""

    def __init__(self, config):
        self.path = Path(config["result"])
        self.figures = {}

    def __setitem__(self, name, value):
        self.figures[name] = value
        self.path.write_text(json.dumps(self.figures, indent=1))


async def lock_from(harness, record, name, start_ps, limit_us):
    found = await harness.wait_for(lambda: harness.locked_and_open(start_ps), limit_us * 1e6)
    record[f"{name}_ns"] = figures.lock_time_ns(harness.trace, start_ps) if found else None
    record[f"{name}_placement_ns"] = figures.placement_ns(harness.trace, start_ps, mirror.TRACK)
    return found


async def hold(harness, record, name, time_us):
    first = len(harness.trace)
    await harness.run_for(time_us * 1e6)
    record[f"{name}_held"] = int(figures.held(harness.trace, first))
    record[f"{name}_dither_codes_pp"] = figures.dither_codes_pp(harness.trace, first)
    record[f"{name}_mean_error_ps"] = figures.mean_error_ps(harness.trace, first)


@cocotb.test()
async def startup(dut):
    """Lock from reset, hold, 1 us of lost reference and relock, then the supply and temperature drift."""
    config = load_config()
    record = Recorder(config)
    harness = Harness(dut, make_plant(config))
    await harness.start()
    start = await harness.release_reset()
    if not await lock_from(harness, record, "lock_time", start, config["lock_limit_us"]):
        return
    await hold(harness, record, "lock", config["hold_us"])

    harness.lose_reference()
    await harness.run_for(config["loss_us"] * 1e6)
    harness.restore_reference()
    back = harness.now_ps
    if not await lock_from(harness, record, "relock", back, config["relock_limit_us"]):
        return
    await hold(harness, record, "relock", config["hold_us"])

    await drift_after_lock(harness, record, config)


async def drift_after_lock(harness, record, config):
    drift = model.Drift(**config["drift"])
    harness.start_drift(drift)
    first = len(harness.trace)
    await harness.run_for((drift.length_us + config["hold_us"]) * 1e6)
    stop = harness.now_ps
    record["drift_gated_cycles"] = figures.gated_cycles(harness.trace, harness.drift_start_ps, stop)
    record["drift_dither_codes_pp"] = figures.dither_codes_pp(harness.trace, first)
    carries = figures.carry_excursions(harness.trace[first - 16:])
    record["drift_carries_up"] = sum(1 for _, direction, _ in carries if direction > 0)
    record["drift_carries_down"] = sum(1 for _, direction, _ in carries if direction < 0)
    record["carry_excursions_ps"] = [excursion for _, _, excursion in carries]
    record["carry_codes"] = carry_codes(harness.trace[first - 16:])
    codes = figures.column(harness.trace[first:], "coarse")
    record["drift_coarse_span"] = [int(codes.min()), int(codes.max())]
    trk = figures.column(harness.trace[first:], "trk")
    record["drift_dac_span"] = [int(trk.min()), int(trk.max())]
    record["drift_dac_steps"] = dac_steps(harness.trace[first:])
    record["lock_codes"] = [harness.trace[first][key] for key in ("coarse", "fine", "trk")]


@cocotb.test()
async def drift_preset(dut):
    """A preset load at the DAC's placement target with no search, lock, then the drift."""
    config = load_config()
    record = Recorder(config)
    harness = Harness(dut, make_plant(config))
    await harness.start()
    reset = await harness.release_reset()
    coarse, fine, trk = config["preset"]
    await harness.write(PRESET, coarse | fine << 8 | trk << 16)
    await harness.write(CONTROL, ENABLE | PRESET_ENABLE | RESTART)
    start = harness.now_ps
    found = await lock_from(harness, record, "lock_time", start, config["lock_limit_us"])
    # the search from reset runs until the restart has passed the synchronisers
    record["searched"] = int(any(row["state"] == mirror.SEARCH for row in harness.trace
                                 if row["time_ps"] > reset + PRESET_SETTLE_PS))
    if found:
        await drift_after_lock(harness, record, config)


@cocotb.test()
async def lock_at(dut):
    """Lock from reset at the configured input period, then hold."""
    config = load_config()
    record = Recorder(config)
    harness = Harness(dut, make_plant(config))
    await harness.start()
    start = await harness.release_reset()
    if not await lock_from(harness, record, "lock_time", start, config["lock_limit_us"]):
        return
    await hold(harness, record, "lock", config["hold_us"])


@cocotb.test()
async def powerup(dut):
    """The code flops come up at the configured code with the reset held, then lock from the release."""
    config = load_config()
    record = Recorder(config)
    harness = Harness(dut, make_plant(config))
    coarse, fine, trk = config["powerup"]
    await harness.start(power_up=(coarse, fine, trk))
    record["tap0_stopped"] = int(harness.stopped)
    assert harness.stopped or not harness.plant.stopped(coarse, trk, fine), \
        f"clk_logic runs with the code flops loaded at ({coarse}, {fine}, {trk}), where the plant stops tap 0"
    start = await harness.release_reset()
    if not await lock_from(harness, record, "lock_time", start, config["lock_limit_us"]):
        return
    await hold(harness, record, "lock", config["hold_us"])


@cocotb.test()
async def too_slow(dut):
    """An input slower than the longest band: the status says so and no output ever opens."""
    config = load_config()
    record = Recorder(config)
    harness = Harness(dut, make_plant(config))
    await harness.start()
    start = await harness.release_reset()
    await harness.run_for(config["run_us"] * 1e6)
    status, error = await harness.read(STATUS)
    record["status"] = status
    record["status_error"] = error
    record["too_slow"] = int(bool(status & TOO_SLOW))
    record["open_cycles"] = sum(row["oe"] != 0 for row in harness.trace if row["time_ps"] >= start)
    record["cycles"] = len(harness.trace)


@cocotb.test()
async def carry(dut):
    """After lock the input period ramps up by span_ps, down to span_ps below the start, and back,
    which the fine range alone can't follow, so the loop must carry both ways."""
    config = load_config()
    record = Recorder(config)
    plant = make_plant(config)
    harness = Harness(dut, plant)
    await harness.start()
    start = await harness.release_reset()
    if not await lock_from(harness, record, "lock_time", start, config["lock_limit_us"]):
        return
    first = len(harness.trace)
    base = plant.period_ps
    span, ramp_us = config["span_ps"], config["ramp_us"]
    steps = int(ramp_us * 1e6 / harness.clock_ps)
    for target in (base + span, base - span, base):
        begin = plant.period_ps
        for n in range(1, steps + 1):
            harness.set_period(begin + (target - begin) * n / steps)
            await harness.run_for(harness.clock_ps)
    await harness.run_for(config["hold_us"] * 1e6)
    carries = figures.carry_excursions(harness.trace[first - 16:])
    record["carry_gated_cycles"] = figures.gated_cycles(harness.trace, harness.trace[first]["time_ps"], harness.now_ps)
    record["carries_up"] = sum(1 for _, direction, _ in carries if direction > 0)
    record["carries_down"] = sum(1 for _, direction, _ in carries if direction < 0)
    record["carry_excursions_ps"] = [excursion for _, _, excursion in carries]
    record["carry_codes"] = carry_codes(harness.trace[first - 16:])
    record["dac_steps"] = dac_steps(harness.trace[first:])
