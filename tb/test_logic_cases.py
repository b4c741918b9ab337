"""Logic bench cases: cacsam_logic closed around the model, each checking itself."""

import functools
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
                            PRESET, STATUS, Harness, make_plant, message)

ENABLE, HOLD, BYPASS, PRESET_ENABLE, RESTART = (1 << k for k in range(5))
LOCKED, REFERENCE_LOST, TOO_FAST, TOO_SLOW, OUTPUTS_OPEN = (1 << k for k in range(5))
EVENT_REFERENCE_LOST, EVENT_END_STOP, EVENT_TOO_FAST, EVENT_TOO_SLOW = 1 << 1, 1 << 3, 1 << 5, 1 << 6

LOCK_LIMIT_US = 3.0
RELOCK_LIMIT_NS = 300.0
# three clk_hk cycles without an acknowledge, then the synchronisers and the gate
GATE_LIMIT_NS = 10 * HK_PERIOD_PS / 1e3
HOLD_US = 1.0
STATUS_READ_PS = 6 * HK_PERIOD_PS
RESET_VALUES = {ID: 0xCAC50001, CONTROL: 0x1, MANUAL: 0x0, PRESET: 0x4000, OUTPUT_ENABLE: 0xFF, EVENTS: 0x0}


class Case:
    """Checks of one case; every failed check is named in the result."""

    def __init__(self, dut):
        self.config = json.loads(Path(os.environ["CACSAM_CASE_CONFIG"]).read_text())
        self.dut = dut
        self.harness = None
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
        return make_plant({**self.config, **changes})

    def finish(self):
        """Checks that every case makes: no coarse change with an output enabled, no output open
        within SETTLE_CYCLES of the DAC's fast path opening, and no DAC code above the ceiling,
        over the whole run."""
        harness = self.harness
        if harness is None:
            return
        self.check(not harness.coarse_with_open, f"the coarse code changed {len(harness.coarse_with_open)} times with "
                   "an output enabled, first " + (message(harness.coarse_with_open[0]) if harness.coarse_with_open else ""))
        rows, wait = harness.trace, self.config["settle_cycles"]
        early = [rows[n]["time_ps"] for n in range(1, len(rows)) if rows[n - 1]["trk_fast"] and not rows[n]["trk_fast"]
                 and any(row["oe"] for row in rows[n:n + wait + 1])]
        self.check(not early, f"an output opened within {wait} cycles of the DAC's fast path opening at "
                   f"{early[0] if early else None} ps")
        codes = [row["trk"] for row in harness.trace] + [row["codes"][2] for row in harness.hk_trace if row["codes"]]
        ceiling = self.config["dac_ceiling"]
        self.check(codes and max(codes) <= ceiling, f"the DAC code reached {max(codes, default=None)} above the "
                   f"ceiling of {ceiling}")


def logic_case(body):
    """A cocotb test of the bench: the case, its own checks and the checks of every case."""
    @functools.wraps(body)
    async def run(dut):
        case = Case(dut)
        try:
            await body(case)
        finally:
            case.finish()
    return cocotb.test()(run)


async def started(case, **changes):
    harness = Harness(case.dut, case.plant(**changes))
    case.harness = harness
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
    delay = harness.delay_of(row)
    case.note(f"{name}_ns", figures.lock_time_ns(harness.trace, since_ps))
    return case.check(delay is not None and abs(delay - harness.plant.period_ps) < 0.25 * harness.plant.period_ps,
                      f"{name}: locked with the line at {delay} ps for T = {harness.plant.period_ps:.0f} ps")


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
               and ((delay := harness.delay_of(row)) is None or abs(delay - period) > tolerance * period))


def codes_of(row):
    return row["coarse"], row["fine"], row["trk"]


def placement_ns(harness, since_ps):
    return figures.placement_ns(harness.trace, since_ps, mirror.TRACK)


# R2: presets near harmonics

async def preset_case(case, multiple):
    harness = await started(case)
    coarse, fine, trk = case.config["preset"]
    await harness.write(PRESET, coarse | fine << 8 | trk << 16)
    await harness.write(CONTROL, ENABLE | PRESET_ENABLE | RESTART)
    since = harness.now_ps
    case.note("preset_delay_ps", harness.plant.total_ps(coarse, fine, trk))
    await lock(case, harness, limit_us=case.config["limit_us"])
    case.check(opened_off_lock(harness, since) == 0, f"outputs opened with the line near {multiple}T")


@logic_case
async def preset_2t(case):
    await preset_case(case, 2)


@logic_case
async def preset_3t(case):
    await preset_case(case, 3)


# R9: duty cycle and frequency range, inputs out of range

async def lock_and_hold(case):
    harness = await started(case)
    if await lock(case, harness):
        case.note("placement_ns", placement_ns(harness, harness.reset_ps))
        case.note("lock_codes", list(codes_of(harness.trace[-1])))
        await held(case, harness, "hold")
    case.check(opened_off_lock(harness, harness.reset_ps) == 0, "outputs opened away from lock")
    return harness


@logic_case
async def lock_range(case):
    await lock_and_hold(case)


@logic_case
async def lock_below_lost(case):
    """No edge reaches tap 8 from coarse code lost_from on, so the taps there look like a short
    line: the search must find the band below and lock without applying a lost code."""
    harness = await lock_and_hold(case)
    highest = max(row["coarse"] for row in harness.trace)
    case.note("highest_coarse", highest)
    case.check(highest < case.config["lost_from"], f"the search applied coarse {highest}, where no edge reaches tap 8")


async def out_of_range(case, flag, event, name):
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


@logic_case
async def too_fast(case):
    await out_of_range(case, TOO_FAST, EVENT_TOO_FAST, "too_fast")


@logic_case
async def too_slow(case):
    await out_of_range(case, TOO_SLOW, EVENT_TOO_SLOW, "too_slow")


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


async def out_of_range_retry(case, flag, state, name, read_in_retry):
    """The status stays set while the sequencer searches again, and the STATUS read in a retry shows it."""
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


@logic_case
async def too_fast_retry(case):
    await out_of_range_retry(case, TOO_FAST, mirror.TOO_FAST, "too_fast", read_in_retry=False)


@logic_case
async def too_slow_retry(case):
    await out_of_range_retry(case, TOO_SLOW, mirror.TOO_SLOW, "too_slow", read_in_retry=True)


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
    before = (held[0], held[1], held[4]) if held else None
    case.check(value & REFERENCE_LOST, f"{name}: STATUS.reference_lost not set during the loss")
    gated_during(case, harness, start, harness.now_ps, name)
    harness.restore_reference()
    return harness.now_ps, before


async def loss_case(case, loss_us, rest_level=0):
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


@logic_case
async def loss_normal(case):
    await loss_case(case, 1.0)


@logic_case
async def loss_3us(case):
    await loss_case(case, 3.0)


@logic_case
async def stopped_high(case):
    await loss_case(case, 1.0, rest_level=1)


@logic_case
async def stopped_low(case):
    await loss_case(case, 1.0, rest_level=0)


@logic_case
async def two_losses(case):
    harness = await started(case)
    if not await lock(case, harness):
        return
    await lose(case, harness, 0.3, "first loss")
    await harness.run_for(0.4e6)
    back, _ = await lose(case, harness, 0.3, "second loss")
    await lock(case, harness, "relock", since_ps=back, limit_us=2.0)


async def mode_loss(case, mode):
    harness = await started(case)
    if not await lock(case, harness):
        return
    coarse, fine, trk = codes_of(harness.trace[-1])
    if mode == BYPASS:
        await harness.write(MANUAL, coarse | fine << 8 | trk << 16)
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


@logic_case
async def loss_hold(case):
    await mode_loss(case, HOLD)


@logic_case
async def loss_bypass(case):
    await mode_loss(case, BYPASS)


# R13 and R42: supply and temperature drift, from a search and from a preset

async def drift_after_lock(case, harness):
    if not await lock(case, harness, since_ps=harness.now_ps):
        return
    run = model.Drift(**case.config["drift"])
    harness.start_drift(run)
    first = len(harness.trace)
    await harness.run_for((run.length_us + HOLD_US) * 1e6)
    gated = figures.gated_cycles(harness.trace, harness.drift_start_ps, harness.now_ps)
    codes = [row["trk"] for row in harness.trace[first:]]
    case.note("gated_cycles", gated)
    case.note("dac_span", [min(codes), max(codes)])
    case.check(gated == 0, f"outputs gated for {gated} cycles during the drift")


@logic_case
async def drift(case):
    harness = await started(case)
    await drift_after_lock(case, harness)


@logic_case
async def drift_preset(case):
    harness = await started(case)
    coarse, fine, trk = case.config["preset"]
    await harness.write(PRESET, coarse | fine << 8 | trk << 16)
    await harness.write(CONTROL, ENABLE | PRESET_ENABLE | RESTART)
    await drift_after_lock(case, harness)
    case.check(all(row["state"] != mirror.SEARCH for row in harness.trace if row["time_ps"] > harness.reset_ps + 1e6),
               "the preset start searched")


# R40: the DAC never above its ceiling

@logic_case
async def bypass_ceiling(case):
    """Bypass with a manual DAC code above the ceiling, first with the outputs open, where the DAC
    slews and stops at the ceiling, then with a coarse change, where it loads with the fast path."""
    harness = await started(case)
    if not await lock(case, harness):
        return
    ceiling = case.config["dac_ceiling"]
    coarse, fine, trk = codes_of(harness.trace[-1])
    await harness.write(MANUAL, coarse | fine << 8 | 1023 << 16)
    await harness.write(CONTROL, ENABLE | BYPASS)
    slew_us = (ceiling - trk + 16) * case.config["track_cycles"] * harness.clock_ps / 1e6
    await harness.run_for(slew_us * 1e6)
    row = harness.trace[-1]
    case.note("slewed_to", row["trk"])
    case.check(row["trk"] == ceiling and row["oe"] == figures.ALL_OPEN,
               f"bypass with the outputs open left the DAC at {row['trk']}, oe {row['oe']:#x}")
    moved = coarse - 1 if coarse else coarse + 1
    await harness.write(MANUAL, moved | fine << 8 | 1023 << 16)
    await harness.run_for(1e6)
    row = harness.trace[-1]
    case.note("loaded", row["trk"])
    case.check(row["trk"] == ceiling and row["coarse"] == moved and row["oe"] == figures.ALL_OPEN,
               f"a gated bypass load left the DAC at {row['trk']}, coarse {row['coarse']}, oe {row['oe']:#x}")


@logic_case
async def track_ceiling(case):
    """A preset whose line is short of the period even with the fine code at 127: tracking takes
    the DAC to its ceiling and no further, and the end stop then searches again."""
    harness = await started(case)
    coarse, fine, trk = case.config["preset"]
    await harness.write(PRESET, coarse | fine << 8 | trk << 16)
    await harness.write(CONTROL, ENABLE | PRESET_ENABLE | RESTART)
    await harness.run_for(case.config["run_us"] * 1e6)
    events, _ = await harness.read(EVENTS)
    top = max(row["trk"] for row in harness.trace)
    case.note("dac_max", top)
    case.check(top == case.config["dac_ceiling"], f"the DAC stopped at {top}, not at the ceiling")
    case.check(events & EVENT_END_STOP, "EVENTS.end_stop not set with the fine code and the DAC at their tops")


# R38: a code that stops tap 0, and with it clk_logic

@logic_case
async def stop_tap0(case):
    """A bypass DAC code below the ceiling that stops tap 0. The outputs gate from clk_hk, the long
    loss clears the codes to minimum delay with no clock, and once bypass is left (written during
    the stop) the loop searches and locks again, all without a reset."""
    harness = await started(case)
    if not await lock(case, harness):
        return
    coarse, fine, trk = codes_of(harness.trace[-1])
    harness.plant.stop_limit = coarse + trk + case.config["stop_margin"]
    await harness.write(MANUAL, coarse | fine << 8 | (trk + 2 * case.config["stop_margin"]) << 16)
    await harness.write(CONTROL, ENABLE | BYPASS)
    if not case.check(await harness.wait_for(lambda: harness.stopped, 4e6), "tap 0 never stopped"):
        return
    stop = harness.now_ps
    await harness.write(CONTROL, ENABLE)
    cleared = await harness.wait_for(lambda: not harness.stopped, 8e6, step_ps=HK_PERIOD_PS)
    if not case.check(cleared, "the codes were never cleared while tap 0 stood still"):
        return
    back = harness.now_ps
    case.note("clear_after_stop_ns", (back - stop) / 1e3)
    wait_ns = case.config["loss_clear"] * HK_PERIOD_PS / 1e3
    case.check(back - stop >= wait_ns * 1e3, f"a stop after lock cleared the codes within {(back - stop) / 1e3:.0f} ns, "
               f"before the {wait_ns:.0f} ns of LOSS_CLEAR")
    gated_during(case, harness, stop, back, "stop")
    rows = [row for row in harness.hk_trace if stop < row["time_ps"] <= back + HK_PERIOD_PS]
    case.check(rows and rows[-1]["codes"] == (0, 0, 0) and rows[-1]["trk_fast"] == 1,
               f"the codes on the return are {rows[-1]['codes'] if rows else None}, not minimum delay")
    if await lock(case, harness, "relock", since_ps=back, limit_us=LOCK_LIMIT_US):
        case.check(any(row["state"] == mirror.SEARCH for row in harness.trace if row["time_ps"] >= back),
                   "the relock did not search")


@logic_case
async def power_up_stop(case):
    """The code flops, which have no reset, power up at a code that stops tap 0. clk_logic has
    never answered the reference monitor, so its first loss clears the codes, and the loop must
    lock within LOCK_LIMIT_US of the reset's release."""
    harness = Harness(case.dut, case.plant())
    case.harness = harness
    await harness.start(power_up=case.config["power_up"])
    if not case.check(harness.stopped, f"the power-up codes {case.config['power_up']} do not stop tap 0"):
        return
    harness.reset_ps = await harness.release_reset()
    cleared = await harness.wait_for(lambda: not harness.stopped, 1e6, step_ps=HK_PERIOD_PS)
    if not case.check(cleared, "the codes were not cleared within 1 us of the release"):
        return
    case.note("clear_after_release_ns", (harness.now_ps - harness.reset_ps) / 1e3)
    await harness.run_for(2 * HK_PERIOD_PS)
    rows = [row for row in harness.hk_trace if row["time_ps"] >= harness.reset_ps and row["codes"]]
    first = next((row for row in rows if not row["stopped"]), None)
    case.check(first is not None and first["codes"] == (0, 0, 0) and first["trk_fast"] == 1 and first["oe"] == 0,
               f"the first codes that run tap 0 are {first and first['codes']}, not minimum delay with oe 0")
    if await lock(case, harness):
        case.check(case.notes["lock_ns"] <= LOCK_LIMIT_US * 1e3,
                   f"lock came {case.notes['lock_ns']:.0f} ns after the release, against {LOCK_LIMIT_US:g} us")


# R8: reset in lock

async def reset_case(case, hold_us):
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


@logic_case
async def reset_at_lock(case):
    """The reset comes within the first logic cycle after the outputs open."""
    await reset_case(case, 0.0)


@logic_case
async def reset_in_lock(case):
    """The reset comes after 1 us in lock."""
    await reset_case(case, HOLD_US)


# Registers

@logic_case
async def registers(case):
    harness = await started(case)
    for address, value in RESET_VALUES.items():
        read, error = await harness.read(address)
        case.check(not error and read == value, f"register {address:#04x} reads {read:#x} after reset, not {value:#x}")
    for address in (STATUS, CODES):
        read, error = await harness.read(address)
        case.check(not error, f"register {address:#04x} answers with PSLVERR")

    writes = {CONTROL: (ENABLE | HOLD | PRESET_ENABLE | RESTART, ENABLE | HOLD | PRESET_ENABLE),
              MANUAL: (0xFFFF_FFFF, 0x03FF_7F3F), PRESET: (0x0155_2A15, 0x0155_2A15), OUTPUT_ENABLE: (0xA5, 0xA5)}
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


@logic_case
async def unmapped(case):
    harness = await started(case)
    for address in (0x20, 0x24, 0x80, 0xFC):
        read, error = await harness.read(address)
        case.check(error == 1 and read == 0, f"read of {address:#04x} gives PSLVERR {error} and {read:#x}")
        error = await harness.write(address, 0x12345678)
        case.check(error == 1, f"write of {address:#04x} gives no PSLVERR")
