"""Bit-exact mirror of the clk_logic domain of cacsam_logic, one call per logic cycle."""

import dataclasses
import re
from pathlib import Path

FRACTION = 6
ACCUMULATOR_MAX = (1 << (FRACTION + 7)) - 1
ONE = 256

CLOSE, SEARCH, SLOW_CHECK, TRACK, TOO_FAST, TOO_SLOW, HOLD, BYPASS, LOST, DISABLED, PLACE, SETTLE, LOAD = range(13)
STATE_NAMES = ("close", "search", "slow_check", "track", "too_fast", "too_slow", "hold", "bypass", "lost",
               "disabled", "place", "settle", "load")
EVENT_NAMES = ("lock_lost", "wrong_pattern", "end_stop", "lock_timeout", "too_fast", "too_slow", "edges_lost")
OPEN_STATES = (TRACK, HOLD, BYPASS)
# the DAC's fast path is closed in these states once the gates have closed
FAST_STATES = (CLOSE, SEARCH, SLOW_CHECK, PLACE, LOAD, TOO_FAST, TOO_SLOW, DISABLED)
RAISE, DESCEND, FINISH = range(3)
DAC_CODES = 1024
TOP_EIGHTH, LOW_EIGHTH = 112, 15

RTL_TOP = Path(__file__).resolve().parent.parent / "rtl" / "cacsam_logic.sv"
RTL_PARAMETER = re.compile(r"(?m)^\s*parameter\b[^=;]*?\b(\w+)\s*=\s*([^,;)\s]+)")


def rtl_defaults(path=RTL_TOP):
    """The parameters of the RTL top and their defaults, {NAME: value}, read from its source. A
    default that is not a plain number fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read the logic's parameters: {error}") from None
    found = {}
    for name, value in RTL_PARAMETER.findall(text):
        if not value.isdigit():
            raise ValueError(f"{path}: the default of {name} is {value!r}, not a number")
        found[name] = int(value)
    if not found:
        raise ValueError(f"{path} declares no parameters")
    return found


RTL = rtl_defaults()


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The parameters of cacsam_logic, with the RTL's defaults as its source gives them."""
    threshold_ki2: int = RTL["THRESHOLD_KI2"]
    threshold_ki1: int = RTL["THRESHOLD_KI1"]
    threshold_ki1_2: int = RTL["THRESHOLD_KI1_2"]
    threshold_ki1_4: int = RTL["THRESHOLD_KI1_4"]
    threshold_ki1_8: int = RTL["THRESHOLD_KI1_8"]
    lock_cycles: int = RTL["LOCK_CYCLES"]
    lock_limit: int = RTL["LOCK_LIMIT"]
    wrong_cycles: int = RTL["WRONG_CYCLES"]
    end_cycles: int = RTL["END_CYCLES"]
    lock_timeout: int = RTL["LOCK_TIMEOUT"]
    search_wait: int = RTL["SEARCH_WAIT"]
    climb_step: int = RTL["CLIMB_STEP"]
    step_back: int = RTL["STEP_BACK"]
    retry_cycles: int = RTL["RETRY_CYCLES"]
    dac_ceiling: int = RTL["DAC_CEILING"]
    place_target: int = RTL["PLACE_TARGET"]
    place_step: int = RTL["PLACE_STEP"]
    place_wait: int = RTL["PLACE_WAIT"]
    track_cycles: int = RTL["TRACK_CYCLES"]
    settle_cycles: int = RTL["SETTLE_CYCLES"]
    coarse_slew: int = RTL["COARSE_SLEW"]
    loss_clear: int = RTL["LOSS_CLEAR"]

    @classmethod
    def from_rtl(cls, path=RTL_TOP):
        """The defaults of the RTL top at path, which must declare every parameter and no other."""
        names = {field.name.upper() for field in dataclasses.fields(cls)}
        found = rtl_defaults(path)
        if set(found) != names:
            raise ValueError(f"{path}: parameters {sorted(names - set(found))} missing, "
                             f"{sorted(set(found) - names)} unknown to the mirror")
        return cls(**{name.lower(): value for name, value in found.items()})

    def rtl(self):
        """The same values as parameters of the RTL top."""
        return {field.name.upper(): getattr(self, field.name) for field in dataclasses.fields(self)}

    def __post_init__(self):
        if self.climb_step not in (2, 4, 8, 16, 32):
            raise ValueError(f"CLIMB_STEP {self.climb_step} is not a power of two from 2 to 32")

    @property
    def place_top(self):
        return min(self.place_target, self.dac_ceiling)

    def ki_index(self, magnitude):
        levels = (self.threshold_ki2, self.threshold_ki1, self.threshold_ki1_2, self.threshold_ki1_4,
                  self.threshold_ki1_8)
        for index, level in enumerate(levels):
            if magnitude >= level:
                return index
        return 5


class LogicMirror:
    """Registers of the clk_logic domain as they stand after a reset held for four edges or more.

    The configuration, reference_lost and codes_cleared attributes are the values that the
    clk_logic domain sees at the edge (after the handshake and the synchronisers), and restart is
    the one-cycle request. codes_cleared also stands for the asynchronous clear of the codes,
    which the same flop drives, so clear() applies it between edges. clock() takes the early/late
    flags and the snapshot word (bit k - 1 is tap k) that the RTL sees on the same edge.
    """

    def __init__(self, parameters=Parameters(), filter_state=None):
        self.parameters = parameters

        # configuration from clk_hk, at reset values
        self.enable = True
        self.hold = False
        self.bypass = False
        self.preset_enable = False
        self.restart = False
        self.manual_coarse = 0
        self.manual_fine = 0
        self.manual_trk = 0
        self.preset_coarse = 0
        self.preset_fine = 64
        self.preset_trk = 0
        self.oe_mask = 0xFF
        self.reference_lost = False
        self.codes_cleared = False

        # sequencer
        self.state = CLOSE
        self.coarse = 0
        self.coarse_target = 0
        self.trk = 0
        self.trk_fast = True
        self.oe = 0
        self.closing = 4
        self.search_bit = 0
        self.search_base = 0
        self.timer = 0
        self.phase = RAISE
        self.settle_bypass = False
        self.retry_timer = 0
        self.track_count = 0
        self.forced_search = False
        self.cleared_pending = False
        self.resume = False
        self.decision_seen = False
        self.locked_before = False

        # loop filter
        self.a1 = 0
        self.a2 = 0
        self.ki_index = 5
        self.accumulator = 0
        self.fine = 0

        # lock detector
        self.count = 0
        self.locked = False
        self.wrong_count = 0
        self.end_count = 0
        self.timer_lock = 0

        self.events = 0
        self.too_fast_status = False
        self.too_slow_status = False

        if filter_state is not None:
            self.load_filter(*filter_state)

    @classmethod
    def tracking_from_preset(cls, coarse, fine, trk=0, parameters=Parameters(), snap=0, limit=256):
        """A mirror taken from reset to the first cycle of tracking from preset codes, with no
        decisions on the way: the codes load once the gates have closed, the coarse code steps to
        its preset, the DAC settles through its fast path for PLACE_WAIT and through its slow path
        for SETTLE_CYCLES. Returns the mirror and the edges it took."""
        mirror = cls(parameters)
        mirror.preset_enable = True
        mirror.preset_coarse, mirror.preset_fine, mirror.preset_trk = coarse, fine, trk
        for edges in range(1, limit + 1):
            mirror.clock(False, False, snap)
            if mirror.state == TRACK:
                return mirror, edges
        raise RuntimeError(f"the preset did not reach tracking within {limit} edges")

    def load_filter(self, a1, a2, accumulator):
        """Loop filter registers as a bench's wrapper forces them between two edges. The gain
        index follows a2, and the fine code keeps its value until the next edge, as in the RTL."""
        if not (-512 <= a1 < 512 and -512 <= a2 < 512 and 0 <= accumulator <= ACCUMULATOR_MAX):
            raise ValueError(f"filter state a1 {a1}, a2 {a2}, accumulator {accumulator} is out of range")
        self.a1, self.a2, self.accumulator = int(a1), int(a2), int(accumulator)
        self.ki_index = self.parameters.ki_index(abs(self.a2))

    def clear(self):
        """The reference monitor's asynchronous clear, after a long loss or after any loss before
        clk_logic first answered it: every code to minimum delay at once."""
        self.codes_cleared = True
        self._clear_codes()

    def _clear_codes(self):
        self.coarse = self.coarse_target = self.trk = 0
        self.trk_fast = True
        self.fine = self.accumulator = 0

    @property
    def m(self):
        return (1 << (self.fine >> 4)) - 1

    @property
    def u(self):
        return (1 << (self.fine & 15)) - 1

    def _tracking_band(self, first):
        return first - self.parameters.step_back if first > self.parameters.step_back else 0

    def _raised(self, code):
        top = self.parameters.place_top
        return top if code + self.parameters.place_step >= top else code + self.parameters.place_step

    def _capped(self, code):
        return min(code, self.parameters.dac_ceiling)

    def _coarse_step(self):
        coarse, target, slew = self.coarse, self.coarse_target, self.parameters.coarse_slew
        if coarse < target:
            return coarse + slew if target - coarse > slew else target
        if coarse > target:
            return coarse - slew if coarse - target > slew else target
        return target

    def clock(self, early, late, snap):
        p = self.parameters
        state, coarse, fine, locked, trk = self.state, self.coarse, self.fine, self.locked, self.trk
        cleared = self.codes_cleared
        early, late = bool(early), bool(late)

        # lock detector
        quiet = abs(self.a2) <= p.lock_limit
        pattern_ok = (snap & 0b0011_0110) == 0b0011_0000
        at_end = (fine == 0 and trk == 0) or (fine == 127 and trk >= p.dac_ceiling)
        track = state == TRACK
        wrong_pattern = track and not pattern_ok and self.wrong_count + 1 >= p.wrong_cycles
        end_stop = track and at_end and self.end_count + 1 >= p.end_cycles
        lock_timeout = track and not locked and self.timer_lock + 1 >= p.lock_timeout

        # sequencer
        edge_found = (snap & ~(snap >> 1) & 0x7F) != 0
        no_edge = snap in (0, 0xFF)
        base_next = self.search_base if edge_found else coarse
        climb_on = self.search_bit == p.climb_step and not edge_found and coarse != 64 - p.climb_step
        arrived = coarse == self.coarse_target
        gates_closed = self.closing >= 4
        waiting = state in (SEARCH, SLOW_CHECK, PLACE, LOAD, SETTLE)
        if state == SEARCH and self.search_bit & 0x40:
            limit = max(p.search_wait, p.place_wait)
        elif (state == PLACE and self.phase == RAISE) or state == LOAD:
            limit = p.place_wait
        elif state == SETTLE:
            limit = p.settle_cycles
        else:
            limit = p.search_wait
        done = arrived and self.timer + 1 >= limit
        fine_at_end = fine >= TOP_EIGHTH or fine <= LOW_EIGHTH
        trk_goal = self._capped(self.manual_trk)
        slew_due = self.track_count + 1 >= p.track_cycles

        nxt, target_next, trk_next, phase_next, target = state, self.coarse_target, trk, self.phase, fine
        load = clear = seek = run = search_request = edges_lost = too_fast = too_slow = False

        if state == CLOSE:
            if gates_closed:
                load = clear = True
                if not self.enable:
                    nxt, target_next, target, trk_next = DISABLED, 0, 0, 0
                elif self.bypass:
                    nxt, target_next, target = LOAD, self.manual_coarse, self.manual_fine
                    trk_next = self._capped(self.manual_trk)
                elif self.preset_enable and not self.forced_search:
                    nxt, target_next, target = LOAD, self.preset_coarse, self.preset_fine
                    trk_next = self._capped(self.preset_trk)
                else:
                    nxt, target_next, target, trk_next = SEARCH, 0, 0, 0
        elif self.restart or (not self.enable and state != DISABLED):
            nxt = CLOSE
        elif (self.reference_lost or cleared) and state not in (DISABLED, LOST):
            nxt = LOST
        elif state == SEARCH:
            if self.bypass:
                nxt = CLOSE
            elif done:
                if self.search_bit & 0x40:
                    if edge_found:
                        nxt, too_fast = TOO_FAST, True
                    else:
                        target_next = p.climb_step
                elif climb_on:
                    target_next = coarse + p.climb_step
                elif not self.search_bit & 1:
                    target_next = base_next | (self.search_bit & 0x3F) >> 1
                elif base_next == 63:
                    nxt, target_next, target, load = SLOW_CHECK, 63, 127, True
                else:
                    nxt, phase_next, target_next, trk_next = PLACE, RAISE, base_next + 1, self._raised(trk)
        elif state == SLOW_CHECK:
            if self.bypass:
                nxt = CLOSE
            elif done:
                if edge_found:
                    nxt, phase_next, target, load, trk_next = PLACE, RAISE, 0, True, self._raised(trk)
                else:
                    nxt, too_slow = TOO_SLOW, True
        elif state == PLACE:
            if self.bypass:
                nxt = CLOSE
            elif no_edge:
                nxt, edges_lost = CLOSE, True
            elif self.phase == FINISH:
                if arrived:
                    nxt, target, load, clear = SETTLE, 64, True, True
            elif done:
                lower = self.phase == RAISE or edge_found
                if lower and coarse == 0:
                    phase_next, target_next = FINISH, 0
                elif lower:
                    phase_next, target_next = DESCEND, coarse - 1
                elif trk == p.place_top:
                    phase_next, target_next = FINISH, self._tracking_band(coarse + 1)
                else:
                    phase_next, target_next, trk_next = RAISE, coarse + 1, self._raised(trk)
        elif state == LOAD:
            if self.bypass != self.settle_bypass or (self.bypass and self.manual_coarse != self.coarse_target):
                nxt = CLOSE
            elif done:
                nxt = SETTLE
        elif state == SETTLE:
            if self.bypass != self.settle_bypass or (self.bypass and self.manual_coarse != self.coarse_target):
                nxt = CLOSE
            elif done:
                nxt, clear = (BYPASS if self.settle_bypass else TRACK), True
        elif state == TRACK:
            if self.bypass:
                nxt = BYPASS if self.manual_coarse == coarse else CLOSE
            elif self.hold:
                nxt = HOLD
            elif wrong_pattern or end_stop or lock_timeout:
                nxt, search_request = CLOSE, True
            else:
                run = True
                if fine_at_end and slew_due:
                    if fine >= TOP_EIGHTH and trk < p.dac_ceiling:
                        trk_next = trk + 1
                    elif fine <= LOW_EIGHTH and trk != 0:
                        trk_next = trk - 1
        elif state == HOLD:
            if self.bypass:
                nxt = BYPASS if self.manual_coarse == coarse else CLOSE
            elif not self.hold:
                nxt = TRACK
        elif state == BYPASS:
            if not self.bypass or self.manual_coarse != coarse:
                nxt = CLOSE
            else:
                seek, target = True, self.manual_fine
                if trk != trk_goal and slew_due:
                    trk_next = trk + 1 if trk < trk_goal else trk - 1
        elif state in (TOO_FAST, TOO_SLOW):
            if self.bypass or self.retry_timer + 1 >= p.retry_cycles:
                nxt = CLOSE
        elif state == LOST:
            if not self.reference_lost and not cleared:
                if self.cleared_pending or not self.resume:
                    nxt = CLOSE
                elif self.bypass:
                    nxt = BYPASS
                else:
                    nxt = HOLD if self.hold else TRACK
        elif state == DISABLED:
            if self.enable:
                nxt = CLOSE
        else:
            nxt = CLOSE

        open_next = ((state == TRACK and locked) or state in (HOLD, BYPASS)) and nxt in OPEN_STATES
        closing_next = 0 if self.oe or open_next else min(self.closing + 1, 4)
        if nxt == LOST:
            fast_next = self.trk_fast
        else:
            fast_next = nxt in FAST_STATES and closing_next >= 4

        # loop filter
        early_kept = early and self.decision_seen
        late_kept = late and self.decision_seen
        e = 1 if early_kept and not late_kept else -1 if late_kept and not early_kept else 0
        a1, a2 = self.a1, self.a2
        if clear:
            a1_next = a2_next = 0
        elif run:
            a1_next = a1 + ((e * ONE - a1) >> 2)
            a2_next = a2 + ((a1 - a2) >> 3)
        else:
            a1_next, a2_next = a1, a2
        against = e * a2 < 0
        step = 4 if against else 128 >> self.ki_index
        accumulator_next = min(max(self.accumulator + e * step, 0), ACCUMULATOR_MAX)
        integer_part = accumulator_next >> FRACTION
        if load:
            fine_next = target
        elif seek:
            fine_next = fine + (target > fine) - (target < fine)
        elif run:
            if not self.oe:
                fine_next = integer_part
            else:
                fine_next = fine + (integer_part > fine) - (integer_part < fine)
        else:
            fine_next = fine
        if load:
            accumulator = target << FRACTION
        elif seek:
            accumulator = fine_next << FRACTION
        elif run:
            accumulator = accumulator_next
        else:
            accumulator = self.accumulator

        # lock detector registers
        if track:
            count, locked_next = self.count, locked
            if (not pattern_ok and not locked) or not quiet:
                count = 0
            elif count + 1 >= p.lock_cycles:
                locked_next = True
            else:
                count += 1
            wrong_count = 0 if pattern_ok else self.wrong_count + (not wrong_pattern)
            end_count = self.end_count + (not end_stop) if at_end else 0
            timer_lock = 0 if locked else self.timer_lock + (not lock_timeout)
            self.count, self.locked = count, locked_next
            self.wrong_count, self.end_count, self.timer_lock = wrong_count, end_count, timer_lock
        elif state != HOLD:
            self.count = self.wrong_count = self.end_count = self.timer_lock = 0
            self.locked = False

        # out-of-range status, held through the retry searches
        if too_fast or too_slow:
            self.too_fast_status, self.too_slow_status = too_fast, too_slow
        elif ((clear and state == PLACE) or locked or self.restart
              or state in (HOLD, BYPASS, DISABLED)):
            self.too_fast_status = self.too_slow_status = False

        # sequencer registers
        self.events = (int(self.locked_before and not locked)
                       | int(search_request and wrong_pattern) << 1
                       | int(search_request and end_stop) << 2
                       | int(search_request and lock_timeout) << 3
                       | int(too_fast) << 4 | int(too_slow) << 5 | int(edges_lost) << 6)
        self.closing = closing_next
        self.state = nxt
        self.oe = self.oe_mask if open_next else 0
        self.locked_before = locked
        self.phase = phase_next

        if state == CLOSE:
            self.search_bit, self.search_base = 0x40, 0
        elif state == SEARCH and done:
            if not self.search_bit & 0x40:
                self.search_base = base_next
            if self.search_bit & 0x40:
                self.search_bit = p.climb_step
            elif not climb_on:
                self.search_bit >>= 1
        if not waiting or nxt != state or done:
            self.timer = 0
        elif arrived:
            self.timer = (self.timer + 1) & 0xFF
        if state == CLOSE:
            self.settle_bypass = self.bypass

        if state in (TOO_FAST, TOO_SLOW) and nxt == state:
            self.retry_timer = (self.retry_timer + 1) & 0x3FF
        else:
            self.retry_timer = 0
        if (run and fine_at_end and not slew_due) or (seek and trk != trk_goal and not slew_due):
            self.track_count = (self.track_count + 1) & 0xFF
        else:
            self.track_count = 0
        if search_request or edges_lost or cleared:
            self.forced_search = True
        elif self.restart or (state == CLOSE and gates_closed):
            self.forced_search = False
        if cleared:
            self.cleared_pending = True
        elif state == CLOSE:
            self.cleared_pending = False
        if nxt == LOST and state != LOST:
            self.resume = state in (TRACK, HOLD, BYPASS)
        if state not in (TRACK, HOLD):
            self.decision_seen = False
        elif run and (early or late):
            self.decision_seen = True

        # codes
        coarse_next = self._coarse_step() if gates_closed else coarse
        self.coarse, self.coarse_target, self.trk, self.trk_fast = coarse_next, target_next, trk_next, fast_next

        # loop filter registers
        self.a1, self.a2 = a1_next, a2_next
        self.ki_index = p.ki_index(abs(a2_next))
        self.accumulator, self.fine = accumulator, fine_next
        if cleared:
            self._clear_codes()
