"""Logic bench cases: cacsam_logic closed around the model, each checking itself."""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic as mirror  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from model import loop_figures as figures  # noqa: E402
from tb.closed_loop import (CODES, CONTROL, EVENTS, HK_PERIOD_PS, ID, MANUAL, OUTPUT_ENABLE,  # noqa: E402
                            PRESET, STATUS, Harness)

ENABLE, HOLD, BYPASS, PRESET_ENABLE, RESTART = (1 << k for k in range(5))
LOCKED, REFERENCE_LOST, TOO_FAST, TOO_SLOW, OUTPUTS_OPEN = (1 << k for k in range(5))
EVENT_REFERENCE_LOST, EVENT_TOO_FAST, EVENT_TOO_SLOW = 1 << 1, 1 << 5, 1 << 6

LOCK_LIMIT_US = 3.0
RELOCK_LIMIT_NS = 300.0
# three clk_hk cycles without an acknowledge, then the synchronisers and the gate
GATE_LIMIT_NS = 10 * HK_PERIOD_PS / 1e3
HOLD_US = 1.0
STATUS_READ_PS = 6 * HK_PERIOD_PS
RESET_VALUES = {ID: 0xCAC50001, CONTROL: 0x1, MANUAL: 0x0, PRESET: 0x4000, OUTPUT_ENABLE: 0xFF, EVENTS: 0x0}


class Case:
    """Checks of one case; every failed check is named in the result."""

    def __init__(self):
        self.config = json.loads(Path(os.environ["CACSAM_CASE_CONFIG"]).read_text())
        self.failed = []
        self.notes = {}
        self.write()

    def check(self, condition, message):
        if not condition:
            self.failed.append(message)
        self.write()
        return bool(condition)

    def note(self, name, value):
        self.notes[name] = value
        self.write()

    def write(self):
        Path(self.config["result"]).write_text(json.dumps({"failed": self.failed, "notes": self.notes}, indent=1))

    def plant(self, **changes):
        config = {**self.config, **changes}
        sensitivity = config.get("sensitivity")
        return model.Plant(model.LineTable.from_csv(config["table"]), config["period_ps"],
                           offset_ps=config.get("offset_ps", 0.0), sign=config.get("sign", 1), duty=config.get("duty", 0.5),
                           sampler_offset_ps=tuple(config.get("sampler_offset_ps", (0.0, 0.0))),
                           sensitivity=model.Sensitivity(**sensitivity) if sensitivity else None)


async def started(case, **changes):
    harness = Harness(case.dut, case.plant(**changes))
    await harness.start()
    harness.reset_ps = await harness.release_reset()
    return harness


async def lock(case, harness, name="lock", since_ps=None, limit_us=LOCK_LIMIT_US):
    """Waits for lock with every output open; checks that it came, at T, within the limit."""
    since_ps = harness.reset_ps if since_ps is None else since_ps
    found = await harness.wait_for(lambda: harness.locked_and_open(since_ps), limit_us * 1e6)
    if not case.check(found, f"{name}: no lock with every output open within {limit_us:g} us"):
        return False
    row = harness.trace[-1]
    delay = harness.plant.delay_ps(row["coarse"], row["line_fine"])
    case.note(f"{name}_ns", figures.lock_time_ns(harness.trace, since_ps))
    return case.check(abs(delay - harness.plant.period_ps) < 0.25 * harness.plant.period_ps,
                      f"{name}: locked with the line at {delay:.0f} ps for T = {harness.plant.period_ps:.0f} ps")


async def held(case, harness, name, time_us=HOLD_US):
    first = len(harness.trace)
    await harness.run_for(time_us * 1e6)
    case.check(figures.held(harness.trace, first), f"{name}: lock or an output dropped while held")


async def status(harness):
    value, error = await harness.read(STATUS)
    return value


def opened_off_lock(harness, since_ps, tolerance=0.25):
    """Cycles since since_ps with an output open while the line is far from one period."""
    period = harness.plant.period_ps
    return sum(1 for row in harness.trace if row["time_ps"] >= since_ps and row["oe"]
               and abs(harness.plant.delay_ps(row["coarse"], row["line_fine"]) - period) > tolerance * period)


def codes_of(row):
    return row["coarse"], row["fine"]


# R2: presets near harmonics

async def preset_case(dut, multiple):
    case = Case()
    case.dut = dut
    harness = await started(case)
    coarse, fine = case.config["preset"]
    await harness.write(PRESET, coarse | fine << 8)
    await harness.write(CONTROL, ENABLE | PRESET_ENABLE | RESTART)
    since = harness.now_ps
    case.note("preset_delay_ps", harness.plant.delay_ps(coarse, fine))
    await lock(case, harness, limit_us=case.config["limit_us"])
    case.check(opened_off_lock(harness, since) == 0, f"outputs opened with the line near {multiple}T")


@cocotb.test()
async def preset_2t(dut):
    await preset_case(dut, 2)


@cocotb.test()
async def preset_3t(dut):
    await preset_case(dut, 3)


# R9: duty cycle and frequency range, inputs out of range

@cocotb.test()
async def lock_range(dut):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if await lock(case, harness):
        await held(case, harness, "hold")
    case.check(opened_off_lock(harness, harness.reset_ps) == 0, "outputs opened away from lock")


async def out_of_range(dut, flag, event, name):
    case = Case()
    case.dut = dut
    harness = await started(case)
    await harness.run_for(case.config["run_us"] * 1e6)
    value = await status(harness)
    events, _ = await harness.read(EVENTS)
    case.note("status", value)
    case.check(value & flag, f"STATUS.{name} not set")
    case.check(events & event, f"EVENTS.{name} not set")
    case.check(not value & (LOCKED | OUTPUTS_OPEN), "STATUS shows lock or open outputs")
    case.check(all(row["oe"] == 0 for row in harness.trace if row["time_ps"] >= harness.reset_ps),
               "an output opened")


@cocotb.test()
async def too_fast(dut):
    await out_of_range(dut, TOO_FAST, EVENT_TOO_FAST, "too_fast")


@cocotb.test()
async def too_slow(dut):
    await out_of_range(dut, TOO_SLOW, EVENT_TOO_SLOW, "too_slow")


class StatusWatch:
    """The sequencer's state and the status bit that goes into the registers, at every clk_logic edge,
    with the edge where the state was first entered and the count of later entries."""

    def __init__(self, harness, name, state):
        self.dut, self.name, self.state = harness.dut, name, state
        self.rows = []
        self.entered = None
        self.retries = 0
        cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await RisingEdge(self.dut.clk_logic)
            await ReadOnly()
            state, bit = self.dut.sequencer.state.value, getattr(self.dut.regs, self.name).value
            if not (state.is_resolvable and bit.is_resolvable):
                continue
            state, bit = int(state), int(bit)
            if state == self.state and self.entered is None:
                self.entered = len(self.rows)
            elif state == self.state and self.rows[-1][0] != state:
                self.retries += 1
            self.rows.append((state, bit))

    @property
    def in_first_retry(self):
        return self.entered is not None and self.retries == 0 and self.rows[-1][0] != self.state


async def out_of_range_retry(dut, flag, state, name, read_in_retry):
    """The status stays set while the sequencer searches again, and the STATUS read in a retry shows it."""
    case = Case()
    case.dut = dut
    harness = await started(case)
    watch = StatusWatch(harness, name, state)
    limit_ps = case.config["limit_us"] * 1e6

    if read_in_retry:
        if not case.check(await harness.wait_for(lambda: watch.in_first_retry, limit_ps),
                          f"the sequencer never left {name} for a retry search"):
            return
        # the status crosses into clk_hk 60 to 120 ns after the sequencer leaves the state
        await harness.run_for(STATUS_READ_PS)
        value = await status(harness)
        case.note("status_in_retry", value)
        case.check(value >> 8 & 15 != state, "the STATUS read came after the retry search, so it tests nothing")
        case.check(value & flag, f"STATUS.{name} reads 0 during a retry search")

    if not case.check(await harness.wait_for(lambda: watch.retries >= 2, limit_ps),
                      f"fewer than two retry searches within {case.config['limit_us']:g} us"):
        return
    rows = watch.rows
    dropped = sum(1 for row in rows[watch.entered:] if not row[1])
    case.note("retry_cycles", sum(1 for row in rows[watch.entered:] if row[0] != state))
    case.check(all(not row[1] for row in rows[:watch.entered]), f"{name} was set before the search ended")
    case.check(dropped == 0, f"{name} dropped for {dropped} cycles while the input stayed out of range")
    case.check(all(row["oe"] == 0 for row in harness.trace if row["time_ps"] >= harness.reset_ps),
               "an output opened")


@cocotb.test()
async def too_fast_retry(dut):
    await out_of_range_retry(dut, TOO_FAST, mirror.TOO_FAST, "too_fast", read_in_retry=False)


@cocotb.test()
async def too_slow_retry(dut):
    await out_of_range_retry(dut, TOO_SLOW, mirror.TOO_SLOW, "too_slow", read_in_retry=True)


# R10 and the other reference losses

def gated_during(case, harness, start_ps, stop_ps, name):
    """Every output is gated from GATE_LIMIT_NS after a loss until the reference returns."""
    rows = [row for row in harness.hk_trace if start_ps + GATE_LIMIT_NS * 1e3 <= row["time_ps"] < stop_ps]
    case.check(rows and all(row["oe"] == 0 for row in rows),
               f"{name}: an output stayed open during the loss, or the loss was too short to judge")


async def lose(case, harness, time_us, name, rest_level=0):
    harness.rest_level = rest_level
    harness.lose_reference()
    start = harness.now_ps
    stop = start + time_us * 1e6

    # STATUS is read just before the return, so the loss lasts exactly time_us
    await harness.run_for(stop - STATUS_READ_PS - start)
    value = await status(harness)
    if harness.now_ps < stop:
        await harness.run_for(stop - harness.now_ps)
    # A clock that stops high makes one last edge, which leaves no row in the trace, so the
    # held codes are read from the pins.
    held = harness.read_codes()
    before = held[:2] if held else None
    case.check(value & REFERENCE_LOST, f"{name}: STATUS.reference_lost not set during the loss")
    gated_during(case, harness, start, harness.now_ps, name)
    harness.restore_reference()
    return harness.now_ps, before


async def loss_case(dut, loss_us, rest_level=0):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if not await lock(case, harness):
        return
    back, before = await lose(case, harness, loss_us, "loss", rest_level)
    first = len(harness.trace)
    if await lock(case, harness, "relock", since_ps=back, limit_us=2.0):
        case.check(case.notes["relock_ns"] <= RELOCK_LIMIT_NS,
                   f"relock took {case.notes['relock_ns']:.0f} ns against {RELOCK_LIMIT_NS:g} ns")
    rows = harness.trace[first:]
    case.check(rows and codes_of(rows[0]) == before, "the codes after the return differ from those held")
    events, _ = await harness.read(EVENTS)
    case.check(events & EVENT_REFERENCE_LOST, "EVENTS.reference_lost not set")
    await harness.write(EVENTS, EVENT_REFERENCE_LOST)
    events, _ = await harness.read(EVENTS)
    case.check(not events & EVENT_REFERENCE_LOST, "EVENTS.reference_lost not cleared by writing 1")


@cocotb.test()
async def loss_normal(dut):
    await loss_case(dut, 1.0)


@cocotb.test()
async def loss_3us(dut):
    await loss_case(dut, 3.0)


@cocotb.test()
async def stopped_high(dut):
    await loss_case(dut, 1.0, rest_level=1)


@cocotb.test()
async def stopped_low(dut):
    await loss_case(dut, 1.0, rest_level=0)


@cocotb.test()
async def two_losses(dut):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if not await lock(case, harness):
        return
    await lose(case, harness, 0.3, "first loss")
    await harness.run_for(0.4e6)
    back, _ = await lose(case, harness, 0.3, "second loss")
    await lock(case, harness, "relock", since_ps=back, limit_us=2.0)


async def mode_loss(dut, mode):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if not await lock(case, harness):
        return
    coarse, fine = codes_of(harness.trace[-1])
    if mode == BYPASS:
        await harness.write(MANUAL, coarse | fine << 8)
    await harness.write(CONTROL, ENABLE | mode)
    await harness.run_for(0.5e6)
    kept = codes_of(harness.trace[-1])
    case.check(harness.trace[-1]["oe"] == figures.ALL_OPEN, "outputs closed on entering the mode")
    back, _ = await lose(case, harness, 1.0, "loss")
    found = await harness.wait_for(lambda: harness.trace and harness.trace[-1]["time_ps"] >= back
                                   and harness.trace[-1]["oe"] == figures.ALL_OPEN, 1e6)
    if case.check(found, "outputs did not reopen within 1 us of the return"):
        case.note("reopen_ns", (harness.trace[-1]["time_ps"] - back) / 1e3)
    rows = [row for row in harness.trace if row["time_ps"] >= back]
    case.check(all(codes_of(row) == kept for row in rows), "the codes moved after the return")


@cocotb.test()
async def loss_hold(dut):
    await mode_loss(dut, HOLD)


@cocotb.test()
async def loss_bypass(dut):
    await mode_loss(dut, BYPASS)


# R13: supply and temperature drift

@cocotb.test()
async def drift(dut):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if not await lock(case, harness):
        return
    run = model.Drift(**case.config["drift"])
    harness.start_drift(run)
    await harness.run_for((run.length_us + HOLD_US) * 1e6)
    gated = figures.gated_cycles(harness.trace, harness.drift_start_ps, harness.now_ps)
    case.note("gated_cycles", gated)
    case.check(gated == 0, f"outputs gated for {gated} cycles during the drift")


# R8: reset in lock

async def reset_case(dut, hold_us):
    case = Case()
    case.dut = dut
    harness = await started(case)
    if not await lock(case, harness):
        return
    if hold_us:
        await harness.run_for(hold_us * 1e6)
    asserted = await harness.assert_reset()
    await harness.run_for(20 * harness.clock_ps)
    before = codes_of([row for row in harness.trace if row["time_ps"] < asserted][-1])
    # rows are read half a cycle after their edge
    read_after = [row for row in harness.trace if row["time_ps"] + harness.clock_ps / 2 > asserted]
    case.check(read_after and all(row["oe"] == 0 for row in read_after), "an output stayed open after the reset")
    rows = [row for row in harness.trace if row["time_ps"] > asserted]
    hk_rows = [row for row in harness.hk_trace if row["time_ps"] > asserted]
    case.check(hk_rows and hk_rows[0]["oe"] == 0, "oe was still set at the first clk_hk edge after the reset")
    moved = [index for index, row in enumerate(rows) if codes_of(row) != before]
    case.check(moved, "the codes never moved after the reset")
    if moved:
        case.note("codes_moved_after_cycles", moved[0])
        case.check(moved[0] >= 4, f"the codes moved {moved[0]} cycles after the reset, before the gates closed")


@cocotb.test()
async def reset_at_lock(dut):
    """The reset comes within the first logic cycle after the outputs open."""
    await reset_case(dut, 0.0)


@cocotb.test()
async def reset_in_lock(dut):
    """The reset comes after 1 us in lock."""
    await reset_case(dut, HOLD_US)


# Registers

@cocotb.test()
async def registers(dut):
    case = Case()
    case.dut = dut
    harness = await started(case)
    for address, value in RESET_VALUES.items():
        read, error = await harness.read(address)
        case.check(not error and read == value, f"register {address:#04x} reads {read:#x} after reset, not {value:#x}")
    for address in (STATUS, CODES):
        read, error = await harness.read(address)
        case.check(not error, f"register {address:#04x} answers with PSLVERR")

    writes = {CONTROL: (ENABLE | HOLD | PRESET_ENABLE | RESTART, ENABLE | HOLD | PRESET_ENABLE),
              MANUAL: (0x7F3F, 0x7F3F), PRESET: (0x2A15, 0x2A15), OUTPUT_ENABLE: (0xA5, 0xA5)}
    for address, (written, expected) in writes.items():
        error = await harness.write(address, written)
        read, _ = await harness.read(address)
        case.check(not error and read == expected, f"register {address:#04x} reads {read:#x} after writing {written:#x}")
    for address in (ID, STATUS, CODES):
        before, _ = await harness.read(address)
        await harness.write(address, ~before & 0xFFFFFFFF)
        after, _ = await harness.read(address)
        if address == ID:
            case.check(after == before, "ID changed when written")
        else:
            case.check(after != ~before & 0xFFFFFFFF, f"read-only register {address:#04x} took a written value")


@cocotb.test()
async def unmapped(dut):
    case = Case()
    case.dut = dut
    harness = await started(case)
    for address in (0x20, 0x24, 0x80, 0xFC):
        read, error = await harness.read(address)
        case.check(error == 1 and read == 0, f"read of {address:#04x} gives PSLVERR {error} and {read:#x}")
        error = await harness.write(address, 0x12345678)
        case.check(error == 1, f"write of {address:#04x} gives no PSLVERR")
