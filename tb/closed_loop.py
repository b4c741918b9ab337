"""cacsam_logic in cocotb, closed around the model's line, detector and sampler."""

import sys
from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import Edge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cacsam_logic as logic  # noqa: E402
from model import cacsam_model as model  # noqa: E402
from model import loop_figures as figures  # noqa: E402

HK_PERIOD_PS = 20000
# clk_hk starts 7.3 ns after clk_logic, so that at 2.0 GHz no edge of one falls on an edge of the other
HK_START_PS = 7300
RESET_HK_CYCLES = 4

# A plant with vddl's time constants takes the fine code through vddl's lag itself. Without them
# (the logic bench's parameter sets and the loop bench's settling run have no time constants
# at their corners) a new fine code reaches the line a whole logic cycle after the thermometer
# lines change, which is slower than vddl on transistors. The coarse bank acts at once.
VDDL_CYCLES = 1

ID, CONTROL, MANUAL, PRESET, OUTPUT_ENABLE, STATUS, CODES, EVENTS = range(0, 0x20, 4)


def make_plant(config):
    """The model's plant from a case's configuration: line table, offsets, sensitivity and, when
    given, vddl's time constants, the tracking element, a code limit that stops tap 0 and the
    coarse code from which no edge reaches tap 8, or the file of codes marked lost or stopped, read
    at the configured period. With the element the configuration names its corner, whose DAC time
    constants the plant takes from the model's table unless tau_slow_ps and tau_fast_ps are given."""
    sensitivity = config.get("sensitivity")
    offsets = config.get("sampler_offset_ps", 0.0)
    if isinstance(offsets, list):
        offsets = tuple(offsets)
    taus = config.get("vddl_tau")
    element = config.get("element")
    dac_taus = (model.TAU_SLOW_PS, model.TAU_FAST_PS)
    if element:
        if "corner" not in config:
            raise model.TableError("a plant with the tracking element needs the corner of its DAC time constants")
        element = model.ElementTable.from_csv(element, config.get("quasi_static", 1.0))
        dac_taus = model.dac_time_constants(config["corner"])
    marks = model.CodeMarks.from_csv(config["marks"], config["period_ps"]) if config.get("marks") else None
    return model.Plant(model.LineTable.from_csv(config["table"]), config["period_ps"],
                       offset_ps=config.get("offset_ps", 0.0), sign=config.get("sign", 1), duty=config.get("duty", 0.5),
                       sampler_offset_ps=offsets, sensitivity=model.Sensitivity(**sensitivity) if sensitivity else None,
                       taus=model.TauTable(taus) if taus else None, element=element or None,
                       vdd_v=config.get("vdd_v", 0.7), tau_slow_ps=config.get("tau_slow_ps", dac_taus[0]),
                       tau_fast_ps=config.get("tau_fast_ps", dac_taus[1]), stop_limit=config.get("stop_limit"),
                       lost_from=config.get("lost_from"), marks=marks)


def message(row):
    return f"coarse {row['before']} to {row['coarse']} at {row['time_ps']} ps with oe {row['oe']:#x}"


class Harness:
    """Clocks, APB, reset and the model plant around one cacsam_logic instance.

    clk_logic is made here from the plant's reference, four input periods a cycle, and stops
    while the plant has no reference or its codes stop tap 0. Every logic cycle leaves a row in
    trace. Every change of the coarse pins is checked against the enables: one with an enable set
    then, or set during the clk_logic cycle before it, is kept in coarse_with_open.
    """

    def __init__(self, dut, plant, vddl_cycles=None):
        self.dut = dut
        self.plant = plant
        if vddl_cycles is None:
            vddl_cycles = 0 if plant.taus is not None else VDDL_CYCLES
        self.vddl_cycles = vddl_cycles
        self.trace = []
        self.clock_ps = 0
        self.drift = None
        self.drift_start_ps = 0.0
        self.applied = []
        self.pending = ((False, False), None)
        self.reference = True
        self.rest_level = 0
        self.stopped = False
        self.hk_trace = []
        self.coarse_with_open = []
        self.opened_ps = None
        self.closed_ps = None
        self.set_period(plant.period_ps)

    def set_period(self, period_ps):
        # clk_logic is a whole number of picoseconds, and the plant gets exactly a quarter of it
        self.clock_ps = 2 * round(2 * period_ps)
        self.plant.period_ps = self.clock_ps / 4

    @property
    def now_ps(self):
        return get_sim_time("ps")

    def deposit_codes(self, coarse, fine, trk, trk_fast=0):
        """Loads the code flops, which have no reset, as if they had powered up at these codes."""
        dut = self.dut
        dut.sequencer.coarse.value = coarse
        dut.sequencer.coarse_target.value = coarse
        dut.sequencer.trk.value = trk
        dut.sequencer.trk_fast.value = trk_fast
        dut.filter.fine.value = fine
        dut.filter.accumulator.value = fine << logic.FRACTION
        dut.therm.m.value = (1 << (fine >> 4)) - 1
        dut.therm.u.value = (1 << (fine & 15)) - 1

    async def start(self, power_up=None):
        """Clocks and the reset held; with power_up (coarse, fine, trk) the code flops start there."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_logic.value = 0
        dut.clk_hk.value = 0
        dut.early.value = 0
        dut.late.value = 0
        dut.snap.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        if power_up is not None:
            self.deposit_codes(*power_up)
            # the deposits land before the logic clock first reads the codes
            await Timer(1, unit="ps")
        start_soon(self._logic_clock())
        await Timer(HK_START_PS, unit="ps")
        start_soon(Clock(dut.clk_hk, HK_PERIOD_PS, unit="ps").start())
        start_soon(self._watch_outputs())
        start_soon(self._watch_enables())
        start_soon(self._watch_coarse())
        for _ in range(RESET_HK_CYCLES):
            await RisingEdge(dut.clk_hk)

    async def release_reset(self):
        await Timer(HK_PERIOD_PS // 3, unit="ps")
        self.dut.rst_n.value = 1
        return self.now_ps

    async def assert_reset(self):
        self.dut.rst_n.value = 0
        return self.now_ps

    # APB on clk_hk

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_hk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await RisingEdge(dut.clk_hk)
        dut.penable.value = 1
        error = await self._complete()
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_hk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
        dut.paddr.value = address
        await RisingEdge(dut.clk_hk)
        dut.penable.value = 1
        error = await self._complete(read=True)
        return error

    async def _complete(self, read=False, limit=16):
        dut = self.dut
        for _ in range(limit):
            await RisingEdge(dut.clk_hk)
            await ReadOnly()
            if int(dut.pready.value):
                data = int(dut.prdata.value) if read else None
                error = int(dut.pslverr.value)
                await Timer(1, unit="ps")
                dut.psel.value, dut.penable.value = 0, 0
                return (data, error) if read else error
        raise AssertionError(f"APB transfer not ready within {limit} clk_hk cycles")

    # reference and logic clock

    # a loss or a return takes effect at the next logic-cycle boundary
    def lose_reference(self):
        self.reference = False

    def restore_reference(self):
        self.reference = True

    def start_drift(self, drift):
        self.drift = drift
        self.drift_start_ps = self.now_ps

    def read_codes(self):
        """Applied codes, oe, the lock pin, the DAC code and its fast path, or None while any of
        them is unknown."""
        dut = self.dut
        values = (dut.coarse.value, dut.m.value, dut.u.value, dut.oe.value, dut.locked.value, dut.trk.value,
                  dut.trk_fast.value)
        if not all(value.is_resolvable for value in values):
            return None
        fine = figures.thermometer_code(int(dut.m.value), int(dut.u.value))
        return (int(dut.coarse.value), fine, int(dut.oe.value), int(dut.locked.value), int(dut.trk.value),
                int(dut.trk_fast.value))

    def delay_of(self, row):
        """Line delay of a trace row, with the element at that row's vtrkp; None without swing."""
        if self.plant.mark(row["coarse"], row["line_fine"], row.get("trk", 0)):
            return None
        delay = self.plant.delay_ps(row["coarse"], row["line_fine"])
        if self.plant.element is None or row.get("vtrkp") is None:
            return delay
        added = self.plant.element.added_ps(row["coarse"], row["vtrkp"])
        return None if added is None else delay + added * self.plant.scale()

    def tap0_stopped(self):
        """True while the codes on the pins stop tap 0, and so clk_logic."""
        codes = self.read_codes()
        return codes is not None and self.plant.stopped(codes[0], codes[4], codes[1])

    async def _logic_clock(self):
        """One loop a logic cycle: rising edge, read the codes, run the plant, drive the flags."""
        dut = self.dut
        half = self.clock_ps // 2
        while True:
            self.stopped = self.tap0_stopped()
            self.plant.reference = self.reference and not self.stopped
            if not self.plant.reference:
                # no ref edges: the clock rests at rest_level and the retimer holds no flag
                dut.clk_logic.value = self.rest_level
                dut.early.value, dut.late.value = 0, 0
                self.pending = ((False, False), None)
                self.applied = []
                self.plant.settle()
                codes = self.read_codes()
                if codes is not None:
                    self.plant.idle(self.clock_ps, codes[4], codes[5])
                await Timer(self.clock_ps, unit="ps")
                continue
            half = self.clock_ps // 2
            dut.clk_logic.value = 1
            time = self.now_ps
            await Timer(half, unit="ps")
            codes = self.read_codes()
            if codes is None:
                # codes are unknown only while the reset is held, before they are loaded
                if int(dut.rst_n.value):
                    raise AssertionError(f"unknown codes or enables at {time} ps with the reset released")
                dut.clk_logic.value = 0
                await Timer(self.clock_ps - half, unit="ps")
                continue
            coarse, fine, oe, locked, trk, trk_fast = codes
            if not self.applied:
                self.applied = [fine] * (self.vddl_cycles + 1)
            self.applied.append(fine)
            line_fine = self.applied[-1 - self.vddl_cycles]
            del self.applied[:-(self.vddl_cycles + 1)]
            if self.drift is not None:
                self.plant.vdd_mv, self.plant.temp_c = self.drift.at((time - self.drift_start_ps) / 1e6)
            errors, early, late, taps = self.plant.cycle(coarse, line_fine, trk, trk_fast)
            state = dut.sequencer.state.value
            self.trace.append({"time_ps": time, "state": int(state) if state.is_resolvable else None,
                               "period_ps": self.plant.period_ps, "scale": self.plant.scale(),
                               "coarse": coarse, "fine": fine, "line_fine": line_fine, "oe": oe, "locked": locked,
                               "trk": trk, "trk_fast": trk_fast, "vtrkp": self.plant.vtrkp,
                               "errors": [float(e) for e in errors],
                               "early": self.pending[0][0], "late": self.pending[0][1]})

            dut.clk_logic.value = 0
            flags, snapshot = self.pending
            dut.early.value, dut.late.value = int(flags[0]), int(flags[1])
            if snapshot is not None:
                dut.snap.value = model.snap_word(snapshot)
            self.pending = ((early, late), taps)
            await Timer(self.clock_ps - half, unit="ps")

    async def _watch_outputs(self):
        """oe, the lock pin and the codes at every clk_hk edge, which keeps running while the
        reference is lost."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_hk)
            await ReadOnly()
            known = dut.oe.value.is_resolvable and dut.locked.value.is_resolvable
            codes = self.read_codes()
            self.hk_trace.append({"time_ps": self.now_ps, "oe": int(dut.oe.value) if known else None,
                                  "locked": int(dut.locked.value) if known else None,
                                  "reference": self.plant.reference, "stopped": self.stopped,
                                  "codes": codes[:2] + codes[4:5] if codes else None,
                                  "trk_fast": codes[5] if codes else None})

    async def _watch_enables(self):
        """When the enables last opened and last closed."""
        dut = self.dut
        while True:
            await Edge(dut.oe)
            if not dut.oe.value.is_resolvable:
                continue
            if int(dut.oe.value):
                self.opened_ps, self.closed_ps = self.opened_ps or self.now_ps, None
            else:
                self.opened_ps, self.closed_ps = None, self.now_ps

    async def _watch_coarse(self):
        dut = self.dut
        before = None
        while True:
            await Edge(dut.coarse)
            await ReadOnly()
            value = dut.coarse.value
            if not value.is_resolvable:
                continue
            oe = int(dut.oe.value) if dut.oe.value.is_resolvable else 0xFF
            recent = self.closed_ps is not None and self.now_ps - self.closed_ps < self.clock_ps
            if before is not None and (oe or recent):
                self.coarse_with_open.append({"time_ps": self.now_ps, "before": before, "coarse": int(value), "oe": oe})
            before = int(value)

    async def run_for(self, time_ps):
        await Timer(int(time_ps), unit="ps")

    async def wait_for(self, condition, limit_ps, step_ps=None):
        """Runs until condition() holds at a logic-cycle boundary; False if limit_ps passes first."""
        step_ps = step_ps or self.clock_ps
        stop = self.now_ps + limit_ps
        while self.now_ps < stop:
            await Timer(step_ps, unit="ps")
            if condition():
                return True
        return False

    def locked_and_open(self, since_ps=0.0):
        if not self.trace or self.trace[-1]["time_ps"] < since_ps:
            return False
        return self.trace[-1]["locked"] == 1 and self.trace[-1]["oe"] == figures.ALL_OPEN
