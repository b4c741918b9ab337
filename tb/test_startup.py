"""Start-up trace: cacsam_logic from reset to lock around the model, one row a clock edge."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb import start_soon
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop_figures as figures  # noqa: E402
from tb.closed_loop import STATUS, Harness, make_plant  # noqa: E402


def known(*values):
    return all(value.is_resolvable for value in values)


async def logic_rows(dut, rows):
    """Pins and sequencer state after every clk_logic edge, x as None."""
    while True:
        await RisingEdge(dut.clk_logic)
        await ReadOnly()
        state = dut.sequencer.state.value
        coarse, m, u, oe, locked = dut.coarse.value, dut.m.value, dut.u.value, dut.oe.value, dut.locked.value
        trk, trk_fast = dut.trk.value, dut.trk_fast.value
        fine = figures.thermometer_code(int(m), int(u)) if known(m, u) else None
        rows.append({"time_ps": get_sim_time("ps"), "rst_n": int(dut.rst_n.value),
                     "state": int(state) if known(state) else None,
                     "coarse": int(coarse) if known(coarse) else None, "fine": fine,
                     "oe": int(oe) if known(oe) else None, "locked": int(locked) if known(locked) else None,
                     "trk": int(trk) if known(trk) else None, "trk_fast": int(trk_fast) if known(trk_fast) else None})


async def status_rows(dut, rows):
    """STATUS as an APB read returns it, at every clk_hk edge.

    The bench holds psel with paddr on STATUS and penable low, so prdata shows the register
    all the time and no transfer ever completes.
    """
    dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, STATUS
    while True:
        await RisingEdge(dut.clk_hk)
        await ReadOnly()
        value = dut.prdata.value
        rows.append({"time_ps": get_sim_time("ps"), "status": int(value) if known(value) else None})


@cocotb.test()
async def startup_trace(dut):
    config = json.loads(Path(os.environ["CACSAM_CASE_CONFIG"]).read_text())
    harness = Harness(dut, make_plant(config))
    logic, status = [], []
    start_soon(logic_rows(dut, logic))
    start_soon(status_rows(dut, status))
    await harness.start()
    release = await harness.release_reset()
    locked = await harness.wait_for(lambda: harness.locked_and_open(release), config["limit_us"] * 1e6)
    if locked:
        await harness.run_for(config["after_ns"] * 1e3)
    Path(config["result"]).write_text(json.dumps({
        "reset_release_ps": release, "locked": int(locked), "period_ps": harness.plant.period_ps,
        "logic_period_ps": harness.clock_ps, "logic": logic, "status": status}, indent=0))
