"""Bit-exact mirror of the clk_logic domain of cacsam_logic, one call per logic cycle."""

import dataclasses

FRACTION = 6
ACCUMULATOR_MAX = (1 << (FRACTION + 7)) - 1
ONE = 256

CLOSE, SEARCH, SLOW_CHECK, TRACK, TOO_FAST, TOO_SLOW, HOLD, BYPASS, LOST, DISABLED = range(10)
STATE_NAMES = ("close", "search", "slow_check", "track", "too_fast", "too_slow", "hold", "bypass", "lost",
               "disabled")
EVENT_NAMES = ("lock_lost", "wrong_pattern", "end_stop", "lock_timeout", "too_fast", "too_slow")
OPEN_STATES = (TRACK, HOLD, BYPASS)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The parameters of cacsam_logic, with the RTL's defaults."""
    threshold_ki2: int = 244
    threshold_ki1: int = 232
    threshold_ki1_2: int = 208
    threshold_ki1_4: int = 160
    threshold_ki1_8: int = 96
    lock_cycles: int = 32
    lock_limit: int = 96
    wrong_cycles: int = 4
    end_cycles: int = 64
    lock_timeout: int = 1024
    search_wait: int = 8
    step_back: int = 2
    carry_margin: int = 8
    carry_cycles: int = 32
    carry_move_up: int = 16
    carry_move_down: int = 64
    learn_cycles: int = 64
    retry_cycles: int = 1024

    def rtl(self):
        """The same values as parameters of the RTL top."""
        return {field.name.upper(): getattr(self, field.name) for field in dataclasses.fields(self)}

    def ki_index(self, magnitude):
        levels = (self.threshold_ki2, self.threshold_ki1, self.threshold_ki1_2, self.threshold_ki1_4,
                  self.threshold_ki1_8)
        for index, level in enumerate(levels):
            if magnitude >= level:
                return index
        return 5


class LogicMirror:
    """Registers of the clk_logic domain as they stand after a reset held for four edges or more.

    The configuration and reference_lost attributes are the values that the clk_logic domain
    sees at the edge (after the handshake and the synchroniser), and restart is the one-cycle
    request. clock() takes the early/late flags and the snapshot word (bit k - 1 is tap k) that
    the RTL sees on the same edge.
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
        self.preset_coarse = 0
        self.preset_fine = 64
        self.oe_mask = 0xFF
        self.reference_lost = False

        # sequencer
        self.state = CLOSE
        self.coarse = 0
        self.oe = 0
        self.closing = 4
        self.search_bit = 0
        self.search_base = 0
        self.search_timer = 0
        self.retry_timer = 0
        self.forced_search = False
        self.resume = False
        self.decision_seen = False
        self.locked_before = False
        self.carry_count = 0
        self.move_up = parameters.carry_move_up
        self.move_down = parameters.carry_move_down
        self.learn_timer = 0
        self.learn_from = 0
        self.learn_middle = 0
        self.learn_high = False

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
        self.timer = 0

        self.events = 0
        self.too_fast_status = False
        self.too_slow_status = False

        if filter_state is not None:
            self.load_filter(*filter_state)

    def load_filter(self, a1, a2, accumulator):
        """Loop filter registers as a bench's wrapper forces them between two edges. The gain
        index follows a2, and the fine code keeps its value until the next edge, as in the RTL."""
        if not (-512 <= a1 < 512 and -512 <= a2 < 512 and 0 <= accumulator <= ACCUMULATOR_MAX):
            raise ValueError(f"filter state a1 {a1}, a2 {a2}, accumulator {accumulator} is out of range")
        self.a1, self.a2, self.accumulator = int(a1), int(a2), int(accumulator)
        self.ki_index = self.parameters.ki_index(abs(self.a2))

    @property
    def m(self):
        return (1 << (self.fine >> 4)) - 1

    @property
    def u(self):
        return (1 << (self.fine & 15)) - 1

    def clock(self, early, late, snap):
        p = self.parameters
        state, coarse, fine, locked = self.state, self.coarse, self.fine, self.locked
        early, late = bool(early), bool(late)

        # lock detector
        quiet = abs(self.a2) <= p.lock_limit
        pattern_ok = (snap & 0b0011_0110) == 0b0011_0000
        at_end = (fine == 0 and coarse == 0) or (fine == 127 and coarse == 63)
        track = state == TRACK
        wrong_pattern = track and not pattern_ok and self.wrong_count + 1 >= p.wrong_cycles
        end_stop = track and at_end and self.end_count + 1 >= p.end_cycles
        lock_timeout = track and not locked and self.timer + 1 >= p.lock_timeout

        # sequencer
        edge_found = (snap & ~(snap >> 1) & 0x7F) != 0
        search_done = self.search_timer + 1 >= p.search_wait
        base_next = self.search_base if edge_found else coarse
        room_high = fine >= 127 - p.carry_margin and coarse != 63
        room_low = fine <= p.carry_margin and coarse != 0
        gates_closed = self.closing >= 4

        nxt, coarse_next, target = state, coarse, fine
        load = clear = seek = run = carry = search_request = too_fast = too_slow = False

        if state == CLOSE:
            if gates_closed:
                load = clear = True
                if not self.enable:
                    nxt, coarse_next, target = DISABLED, 0, 0
                elif self.bypass:
                    nxt, coarse_next, target = BYPASS, self.manual_coarse, self.manual_fine
                elif self.preset_enable and not self.forced_search:
                    nxt, coarse_next, target = TRACK, self.preset_coarse, self.preset_fine
                else:
                    nxt, coarse_next, target = SEARCH, 0, 0
        elif self.restart or (not self.enable and state != DISABLED):
            nxt = CLOSE
        elif self.reference_lost and state not in (DISABLED, LOST):
            nxt = LOST
        elif state == SEARCH:
            if self.bypass:
                nxt = CLOSE
            elif search_done:
                if self.search_bit & 0x40:
                    if edge_found:
                        nxt, too_fast = TOO_FAST, True
                    else:
                        coarse_next = 32
                elif not self.search_bit & 1:
                    coarse_next = base_next | (self.search_bit & 0x3F) >> 1
                elif base_next == 63:
                    nxt, coarse_next, target, load = SLOW_CHECK, 63, 127, True
                else:
                    nxt, coarse_next, target = TRACK, self._tracking_band(base_next + 1), 64
                    load = clear = True
        elif state == SLOW_CHECK:
            if self.bypass:
                nxt = CLOSE
            elif search_done:
                if edge_found:
                    nxt, coarse_next, target = TRACK, self._tracking_band(64), 64
                    load = clear = True
                else:
                    nxt, too_slow = TOO_SLOW, True
        elif state == TRACK:
            if self.bypass:
                nxt = BYPASS if self.manual_coarse == coarse else CLOSE
            elif self.hold:
                nxt = HOLD
            elif wrong_pattern or end_stop or lock_timeout:
                nxt, search_request = CLOSE, True
            elif (room_high or room_low) and self.carry_count + 1 >= p.carry_cycles:
                carry = load = True
                if room_high:
                    coarse_next = coarse + 1
                    target = fine - self.move_up if fine > self.move_up else 0
                else:
                    coarse_next = coarse - 1
                    target = fine + self.move_down if 127 - fine > self.move_down else 127
            else:
                run = True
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
        elif state in (TOO_FAST, TOO_SLOW):
            if self.bypass or self.retry_timer + 1 >= p.retry_cycles:
                nxt = CLOSE
        elif state == LOST:
            if not self.reference_lost:
                if self.bypass:
                    nxt = BYPASS
                elif self.resume:
                    nxt = HOLD if self.hold else TRACK
                else:
                    nxt = CLOSE
        elif state == DISABLED:
            if self.enable:
                nxt = CLOSE

        open_next = ((state == TRACK and locked) or state in (HOLD, BYPASS)) and nxt in OPEN_STATES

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
            timer = 0 if locked else self.timer + (not lock_timeout)
            self.count, self.locked = count, locked_next
            self.wrong_count, self.end_count, self.timer = wrong_count, end_count, timer
        elif state != HOLD:
            self.count = self.wrong_count = self.end_count = self.timer = 0
            self.locked = False

        # out-of-range status, held through the retry searches
        if too_fast or too_slow:
            self.too_fast_status, self.too_slow_status = too_fast, too_slow
        elif ((clear and state in (SEARCH, SLOW_CHECK)) or locked or self.restart
              or state in (HOLD, BYPASS, DISABLED)):
            self.too_fast_status = self.too_slow_status = False

        # sequencer registers
        self.events = (int(self.locked_before and not locked)
                       | int(search_request and wrong_pattern) << 1
                       | int(search_request and end_stop) << 2
                       | int(search_request and lock_timeout) << 3
                       | int(too_fast) << 4 | int(too_slow) << 5)
        self.closing = 0 if self.oe or open_next else min(self.closing + 1, 4)
        self.state = nxt
        self.oe = self.oe_mask if open_next else 0
        self.locked_before = locked
        self.coarse = coarse_next

        if state == CLOSE:
            self.search_bit, self.search_base = 0x40, 0
        elif state == SEARCH and search_done:
            if not self.search_bit & 0x40:
                self.search_base = base_next
            self.search_bit >>= 1
        if state in (SEARCH, SLOW_CHECK) and nxt == state and not search_done:
            self.search_timer = (self.search_timer + 1) & 0xFF
        else:
            self.search_timer = 0

        if state in (TOO_FAST, TOO_SLOW) and nxt == state:
            self.retry_timer = (self.retry_timer + 1) & 0x3FF
        else:
            self.retry_timer = 0
        if search_request:
            self.forced_search = True
        elif self.restart or (state == CLOSE and gates_closed):
            self.forced_search = False
        if nxt == LOST and state != LOST:
            self.resume = state in (TRACK, HOLD)
        if state not in (TRACK, HOLD):
            self.decision_seen = False
        elif run and (early or late):
            self.decision_seen = True

        # carry and learned moves
        if run and (room_high or room_low):
            self.carry_count = (self.carry_count + 1) & 0xFF
        elif state != HOLD:
            self.carry_count = 0
        if carry:
            self.learn_timer, self.learn_from, self.learn_high = 2 * p.learn_cycles & 0xFF, fine, room_high
        elif state not in (TRACK, HOLD):
            self.learn_timer = 0
        elif run and self.learn_timer:
            if self.learn_timer == p.learn_cycles + 1:
                self.learn_middle = fine
            if self.learn_timer == 1:
                move = self.learn_from - 2 * self.learn_middle + fine
                move = move if self.learn_high else -move
                if 0 < move < 128:
                    if self.learn_high:
                        self.move_up = move
                    else:
                        self.move_down = move
            self.learn_timer -= 1

        # loop filter registers
        self.a1, self.a2 = a1_next, a2_next
        self.ki_index = p.ki_index(abs(a2_next))
        self.accumulator, self.fine = accumulator, fine_next

    def _tracking_band(self, first):
        return first - self.parameters.step_back if first > self.parameters.step_back else 0
