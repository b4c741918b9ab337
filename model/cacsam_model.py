"""Sampled behavioural model of the Cacsam loop, one step per reference cycle."""

import bisect
import csv
import dataclasses
import math
from pathlib import Path

import numpy as np

REF_PER_LOGIC = 4
LOCK_PATTERN = {2: 0, 3: 0, 5: 1, 6: 1}
COARSE_CODES = 64
FINE_CODES = 128

# Retimer cycle plus the logic's register edge. A decision made in logic cycle n
# reaches the thermometer lines at the end of cycle n + 1, so the line sees it from
# cycle n + 2 at the earliest.
PIPELINE_CYCLES = 2
DEFAULT_LATENCY = 5
BOOT_CYCLES = 256

DAC_CODES = 1024
ADDED_SPREAD_PS = 0.5
DAC_TIME_CONSTANTS = Path(__file__).resolve().parent / "dac_time_constants.csv"
TYPICAL_CORNER = "tt_0v70_25c"


class TableError(ValueError):
    pass


def table_rows(path, columns):
    """(line number, row) of a CSV table whose lines starting with # are comments. A table without
    the given columns fails."""
    with open(path, newline="") as file:
        lines = [line for line in file if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise TableError(f"{path} needs the columns {', '.join(columns)}")
    return list(enumerate(reader, start=2))


def dac_time_constants(corner, path=DAC_TIME_CONSTANTS):
    """vtrkp's time constants behind the DAC at a corner, (tau_slow_ps, tau_fast_ps), from the table
    with the columns corner, slow_tau_ns and fast_tau_ns. A corner that the table does not hold, such
    as a crossing of the ranges, takes the row of its process."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no DAC time constants at {path}")
    rows = {}
    for _, row in table_rows(path, ("corner", "slow_tau_ns", "fast_tau_ns")):
        try:
            slow, fast = float(row["slow_tau_ns"]) * 1e3, float(row["fast_tau_ns"]) * 1e3
        except (TypeError, ValueError):
            raise TableError(f"{path}: bad time constants for {row.get('corner')}") from None
        if not (math.isfinite(slow) and fast > 0 and slow > fast):
            raise TableError(f"{path}: {row['corner']} has the slow path at {slow:g} ps and the fast at {fast:g}")
        rows[row["corner"]] = (slow, fast)
    if corner in rows:
        return rows[corner]
    same_process = [name for name in rows if name.split("_")[0] == corner.split("_")[0]]
    if len(same_process) != 1:
        raise TableError(f"{path} has no row for {corner}")
    return rows[same_process[0]]


TAU_SLOW_PS, TAU_FAST_PS = dac_time_constants(TYPICAL_CORNER)


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """abs(a2) at or above which KI is 2, 1, 1/2, 1/4 and 1/8 codes, in units of 1/256."""
    ki2: int = 244
    ki1: int = 232
    ki1_2: int = 208
    ki1_4: int = 160
    ki1_8: int = 96

    def parameters(self):
        """The RTL parameters of cacsam_logic."""
        return {"THRESHOLD_KI2": self.ki2, "THRESHOLD_KI1": self.ki1, "THRESHOLD_KI1_2": self.ki1_2,
                "THRESHOLD_KI1_4": self.ki1_4, "THRESHOLD_KI1_8": self.ki1_8}


class LineTable:
    """Line delay per code, linear between the measured fine codes of each coarse code."""

    def __init__(self, rows):
        curves = {}
        for coarse, fine, delay in rows:
            if not (0 <= coarse <= 63 and 0 <= fine <= 127):
                raise TableError(f"code out of range: coarse {coarse} fine {fine}")
            if not (math.isfinite(delay) and delay > 0):
                raise TableError(f"bad delay {delay} at coarse {coarse} fine {fine}")
            curve = curves.setdefault(coarse, {})
            if fine in curve:
                raise TableError(f"coarse {coarse} fine {fine} given twice")
            curve[fine] = delay
        if not curves:
            raise TableError("the table has no rows")
        self.curves = {}
        for coarse, curve in curves.items():
            fines = sorted(curve)
            self.curves[coarse] = (np.array(fines, float), np.array([curve[f] for f in fines]))

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no delay table at {path}")
        rows = []
        for number, row in table_rows(path, ("coarse", "fine", "delay_ps")):
            try:
                coarse, fine = int(row["coarse"]), int(row["fine"])
                delay = float(row["delay_ps"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path} row {number}: {error}") from None
            rows.append((coarse, fine, delay))
        return cls(rows)

    def delay_ps(self, coarse, fine):
        if coarse not in self.curves:
            raise TableError(f"no delays for coarse code {coarse}")
        fines, delays = self.curves[coarse]
        if len(fines) > 1 and not (fines[0] <= fine <= fines[-1]):
            raise TableError(f"fine code {fine} outside the measured {fines[0]:.0f} to {fines[-1]:.0f}")
        return float(np.interp(fine, fines, delays))

    def swept(self):
        """Coarse codes measured over the whole fine range, at three fine codes or more."""
        return sorted(c for c, (fines, _) in self.curves.items()
                      if len(fines) >= 3 and fines[0] == 0 and fines[-1] == FINE_CODES - 1)

    def bottom(self):
        """Fine-0 delay of every coarse code, interpolated between measured codes and extended
        beyond them from the last two."""
        measured = {c: float(delays[0]) for c, (fines, delays) in self.curves.items() if fines[0] == 0}
        if len(measured) < 2:
            raise TableError("fewer than two coarse codes have a fine 0 delay")
        known = np.array(sorted(measured), float)
        values = np.array([measured[c] for c in sorted(measured)])
        result = []
        for coarse in range(COARSE_CODES):
            if coarse in measured:
                result.append(measured[coarse])
            elif known[0] < coarse < known[-1]:
                result.append(float(np.interp(coarse, known, values)))
            else:
                end = slice(0, 2) if coarse < known[0] else slice(-2, None)
                slope = (values[end][1] - values[end][0]) / (known[end][1] - known[end][0])
                near = 0 if coarse < known[0] else -1
                result.append(float(values[near] + slope * (coarse - known[near])))
        return result

    def filled(self):
        """Every code from coarse 0 to 63, with unmeasured fine codes taken from the swept bands.

        The header scales every stage through vddl, so every coarse code follows the relative
        fine curve s(f) of the band measured at the most fine codes, D(c, f) = D(c, 0) (1 + k s(f)).
        The stretch k is fitted at each measured fine code of the coarse code and interpolated
        between them, so every measured delay is kept. A coarse code measured at fine 0 alone
        takes the stretch of the nearest code measured higher. A coarse code without a measured
        fine 0 gets it from bottom().
        """
        swept = self.swept()
        if not swept:
            raise TableError("no coarse code is measured from fine 0 to 127")
        bottom = self.bottom()
        codes = np.arange(FINE_CODES)
        reference = max(swept, key=lambda band: (len(self.curves[band][0]), -band))
        fines, delays = self.curves[reference]
        shape = np.interp(codes, fines, delays) / delays[0] - 1

        stretches = {}
        for coarse, (fines, delays) in self.curves.items():
            points = [(f, (d / bottom[coarse] - 1) / shape[int(f)]) for f, d in zip(fines, delays)
                      if f > 0 and shape[int(f)] > 0]
            if points:
                stretches[coarse] = points
        rows = []
        for coarse in range(COARSE_CODES):
            nearest = coarse if coarse in stretches else min(stretches, key=lambda c: (abs(c - coarse), c))
            points, values = zip(*stretches[nearest])
            curve = bottom[coarse] * (1 + shape * np.interp(codes, points, values))
            rows += [(coarse, int(f), float(d)) for f, d in zip(codes, curve)]
        return LineTable(rows)

    def grid(self):
        """Delays as 64 lists of 128 for fast lookups, or None unless every code is in the table."""
        full = np.arange(FINE_CODES)
        for coarse in range(COARSE_CODES):
            if coarse not in self.curves or not np.array_equal(self.curves[coarse][0], full):
                return None
        return [self.curves[c][1].tolist() for c in range(COARSE_CODES)]


class ElementTable:
    """Delay that the tracking element adds to the line (ps), by coarse code and vtrkp (V).

    Rows are (coarse, vtrkp, added_ps), with added_ps None where the line lost its swing. At each
    coarse code given, the delay is linear between the levels, and the swing is kept up to
    half-way from the last level that kept it to the first that lost it, with the delay carried
    on from the last two levels (up to 1 V, above any supply, where no level lost it). Between the coarse codes given both the delay and that limit are
    linear in the code, and beyond them they are held. quasi_static multiplies what the element
    adds above its delay at 0 V, for the view of the kit's cards as loaded.
    """

    def __init__(self, rows, quasi_static=1.0):
        levels = {}
        for coarse, vtrkp, added in rows:
            if not (0 <= coarse < COARSE_CODES and math.isfinite(vtrkp) and 0 <= vtrkp <= 1.0):
                raise TableError(f"element row out of range: coarse {coarse} vtrkp {vtrkp}")
            # Near 0 V the measured added delay can sit a few hundredths of a ps under zero
            # (-0.02 ps at ff, 0.05 V), which is the line run's own spread.
            if added is not None and not (math.isfinite(added) and added >= -ADDED_SPREAD_PS):
                raise TableError(f"bad added delay {added} at coarse {coarse} vtrkp {vtrkp}")
            curve = levels.setdefault(int(coarse), {})
            if vtrkp in curve:
                raise TableError(f"coarse {coarse} vtrkp {vtrkp} given twice")
            curve[vtrkp] = added
        if not levels:
            raise TableError("the element table has no rows")
        if not (math.isfinite(quasi_static) and quasi_static > 0):
            raise TableError(f"bad quasi-static factor {quasi_static}")
        self.quasi_static = quasi_static
        self.rows = sorted((c, v, a) for c, curve in levels.items() for v, a in curve.items())
        self.curves = {}
        for coarse, curve in sorted(levels.items()):
            kept = sorted(v for v, added in curve.items() if added is not None)
            lost = sorted(v for v, added in curve.items() if added is None)
            if len(kept) < 2 or kept[0] != 0.0:
                raise TableError(f"coarse {coarse} needs 0 V and one more level that keep the swing")
            if lost and lost[0] < kept[-1]:
                raise TableError(f"coarse {coarse} keeps its swing at {kept[-1]} V above a loss at {lost[0]} V")
            limit = (kept[-1] + lost[0]) / 2 if lost else 1.0
            volts = np.array(kept)
            added = np.array([curve[v] for v in kept])
            self.curves[coarse] = (volts, added, limit)
        self.codes = sorted(self.curves)

    @classmethod
    def from_csv(cls, path, quasi_static=1.0):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no element table at {path}")
        rows = []
        for number, row in table_rows(path, ("coarse", "vtrkp_v", "added_ps")):
            try:
                added = row["added_ps"].strip()
                rows.append((int(row["coarse"]), float(row["vtrkp_v"]),
                             None if added == "lost" else float(added)))
            except (AttributeError, TypeError, ValueError) as error:
                raise TableError(f"{path} row {number}: {error}") from None
        return cls(rows, quasi_static)

    def _at_code(self, coarse, vtrkp):
        volts, added, limit = self.curves[coarse]
        if vtrkp <= volts[-1]:
            value = float(np.interp(vtrkp, volts, added))
        else:
            slope = (added[-1] - added[-2]) / (volts[-1] - volts[-2])
            value = float(added[-1] + slope * (vtrkp - volts[-1]))
        return added[0] + self.quasi_static * (value - added[0]), limit

    def _between(self, coarse):
        if coarse <= self.codes[0]:
            return self.codes[0], self.codes[0], 0.0
        if coarse >= self.codes[-1]:
            return self.codes[-1], self.codes[-1], 0.0
        high = next(code for code in self.codes if code >= coarse)
        low = max(code for code in self.codes if code <= coarse)
        return low, high, 0.0 if high == low else (coarse - low) / (high - low)

    def swing_limit_v(self, coarse):
        low, high, part = self._between(coarse)
        below, above = self.curves[low][2], self.curves[high][2]
        return below + part * (above - below)

    def added_ps(self, coarse, vtrkp, swing=True):
        """Added delay at a coarse code and vtrkp, or None where the line has lost its swing (and
        the delay carried on from the levels there without swing=True)."""
        if swing and vtrkp > self.swing_limit_v(coarse):
            return None
        vtrkp = max(vtrkp, 0.0)
        low, high, part = self._between(coarse)
        below, _ = self._at_code(low, vtrkp)
        above, _ = self._at_code(high, vtrkp)
        return below + part * (above - below)

    def scaled(self, quasi_static):
        return ElementTable(self.rows, quasi_static)


@dataclasses.dataclass(frozen=True)
class Sensitivity:
    """Line delay change with supply and temperature, measured at the lock codes."""
    ps_per_mv: float
    ps_per_c: float
    delay_ps: float

    def scale(self, vdd_mv, temp_c):
        """Factor on every delay of the line for a supply and temperature change from the corner."""
        return 1 + (self.ps_per_mv * vdd_mv + self.ps_per_c * temp_c) / self.delay_ps


class TauTable:
    """vddl's time constant (ps) by coarse code, fine code and direction of the fine move (+1 up).

    A lookup takes the nearest measured coarse code and interpolates in fine code, holding the
    end values beyond the measured codes.
    """

    def __init__(self, rows):
        curves = {}
        for coarse, fine, direction, tau in rows:
            if not (0 <= coarse <= 63 and 0 <= fine <= 127) or direction not in (1, -1):
                raise TableError(f"bad time constant code: coarse {coarse} fine {fine} direction {direction}")
            if not (math.isfinite(tau) and tau > 0):
                raise TableError(f"bad time constant {tau} at coarse {coarse} fine {fine}")
            curve = curves.setdefault(direction, {}).setdefault(int(coarse), {})
            if fine in curve:
                raise TableError(f"coarse {coarse} fine {fine} direction {direction} given twice")
            curve[int(fine)] = float(tau)
        if set(curves) != {1, -1}:
            raise TableError("the time constants need fine steps both up and down")
        self.curves = {direction: {coarse: (np.array(sorted(curve), float), np.array([curve[f] for f in sorted(curve)]))
                                   for coarse, curve in by_coarse.items()}
                       for direction, by_coarse in curves.items()}

    def tau_ps(self, coarse, fine, direction):
        by_coarse = self.curves[1 if direction >= 0 else -1]
        nearest = min(by_coarse, key=lambda code: (abs(code - coarse), code))
        fines, taus = by_coarse[nearest]
        return float(np.interp(fine, fines, taus))

    @classmethod
    def from_csv(cls, path, corner):
        """The rows of one corner from a file with the columns corner, coarse, fine, direction, tau_ps."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no vddl time constants at {path}")
        rows = []
        for number, row in table_rows(path, ("corner", "coarse", "fine", "direction", "tau_ps")):
            if row["corner"] != corner:
                continue
            try:
                rows.append((int(row["coarse"]), int(row["fine"]), int(row["direction"]), float(row["tau_ps"])))
            except (TypeError, ValueError) as error:
                raise TableError(f"{path} row {number}: {error}") from None
        if not rows:
            raise TableError(f"{path} has no time constants at {corner}")
        return cls(rows)

    def rows(self):
        return [(coarse, int(fine), direction, float(tau)) for direction, by_coarse in sorted(self.curves.items())
                for coarse, (fines, taus) in sorted(by_coarse.items()) for fine, tau in zip(fines, taus)]


def lag_weights(tau_ps, period_ps, start_ps=0.0, edges=REF_PER_LOGIC, stages=8):
    """Share of a fine move still missing from each of the next edges' line delay.

    The move starts start_ps before the first of the edges enters tap 0, and each edge takes
    vddl at the middle of its pass through every stage, one stage every period_ps / stages.
    Returns edges weights and the share still missing at the end of the edges' periods.
    """
    weights = []
    for edge in range(edges):
        times = [start_ps + (edge + (stage + 0.5) / stages) * period_ps for stage in range(stages)]
        weights.append(sum(math.exp(-time / tau_ps) for time in times) / stages)
    return weights, math.exp(-(start_ps + edges * period_ps) / tau_ps)


def row_delay(row, fine):
    """Delay at a fractional fine code, linear between codes of one coarse code's row of 128."""
    fine = min(max(fine, 0.0), FINE_CODES - 1.0)
    low = min(int(fine), FINE_CODES - 2)
    return row[low] + (row[low + 1] - row[low]) * (fine - low)


def row_fine(row, delay):
    """Fractional fine code whose delay in the row is delay, held at the row's ends."""
    if delay <= row[0]:
        return 0.0
    if delay >= row[-1]:
        return FINE_CODES - 1.0
    high = bisect.bisect_left(row, delay)
    low = high - 1
    span = row[high] - row[low]
    return low + ((delay - row[low]) / span if span > 0 else 0.0)


@dataclasses.dataclass(frozen=True)
class Drift:
    """The supply ramps by vdd_mv and back, each way over ramp_us, while the temperature moves
    by temp_c over both ramps."""
    vdd_mv: float
    temp_c: float
    ramp_us: float = 20.0

    def at(self, time_us):
        if time_us <= 0:
            return 0.0, 0.0
        span = 2 * self.ramp_us
        time_us = min(time_us, span)
        supply = self.vdd_mv * (1 - abs(time_us - self.ramp_us) / self.ramp_us)
        return supply, self.temp_c * time_us / span

    @property
    def length_us(self):
        return 2 * self.ramp_us


MARKS = ("passed", "lost", "stopped")
MARK_COLUMNS = ("period_ps", "coarse", "fine", "dac", "mark", "taps")
# The lock runs at 2.2 and 1.8 GHz (454.5 and 555.5 ps in the harness's whole picoseconds) take
# the marks measured at 455 and 556 ps.
MARK_PERIOD_TOLERANCE_PS = 1.0


@dataclasses.dataclass(frozen=True)
class Mark:
    coarse: int
    fine: int
    dac: int
    mark: str
    taps: str | None

    @property
    def code(self):
        return (self.coarse, self.fine, self.dac)


class CodeMarks:
    """Codes measured on transistors at one input period: passed, lost (no whole edge reaches tap 8,
    with the taps' reading) or stopped (tap 0 stopped).

    A code at or below a passed code in coarse, fine and DAC passes. Otherwise a code at or above a
    stopped code in all three stops, and one at or above a lost code is lost, with the reading of the
    highest lost code under it. Any other code is left to the line table.
    """

    def __init__(self, rows, period_ps):
        marks = {}
        for coarse, fine, dac, mark, taps in rows:
            if not (0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES and 0 <= dac < DAC_CODES):
                raise TableError(f"marked code out of range: ({coarse}, {fine}, {dac})")
            if mark not in MARKS:
                raise TableError(f"unknown mark {mark!r} at ({coarse}, {fine}, {dac})")
            if mark == "stopped" and taps is not None:
                raise TableError(f"({coarse}, {fine}, {dac}) stopped tap 0 but has a reading {taps}")
            if mark != "stopped" and (taps is None or len(taps) != 8 or set(taps) - {"0", "1"}):
                raise TableError(f"({coarse}, {fine}, {dac}) is {mark} with the reading {taps!r}, not eight bits")
            if (coarse, fine, dac) in marks:
                raise TableError(f"({coarse}, {fine}, {dac}) marked twice at {period_ps:g} ps")
            marks[(coarse, fine, dac)] = Mark(coarse, fine, dac, mark, taps)
        if not marks:
            raise TableError(f"no marked codes at {period_ps:g} ps")
        self.period_ps = period_ps
        self.marks = sorted(marks.values(), key=lambda mark: mark.code)

    @classmethod
    def from_csv(cls, path, period_ps):
        """The marks measured nearest period_ps from a file with the columns period_ps, coarse, fine,
        dac, mark and taps. A period that the file does not hold fails."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no code marks at {path}")
        found = {}
        for number, row in table_rows(path, MARK_COLUMNS):
            try:
                period = float(row["period_ps"])
                taps = row["taps"].strip()
                code = (int(row["coarse"]), int(row["fine"]), int(row["dac"]))
                mark = row["mark"].strip()
            except (AttributeError, TypeError, ValueError) as error:
                raise TableError(f"{path} row {number}: {error}") from None
            if not (math.isfinite(period) and period > 0):
                raise TableError(f"{path} row {number}: bad period {period}")
            found.setdefault(period, []).append((*code, mark, taps or None))
        near = min(found, key=lambda period: abs(period - period_ps), default=None)
        if near is None or abs(near - period_ps) > MARK_PERIOD_TOLERANCE_PS:
            measured = ", ".join(f"{period:g}" for period in sorted(found)) or "none"
            raise TableError(f"{path} has no marks at {period_ps:g} ps (measured: {measured})")
        return cls(found[near], near)

    def at(self, coarse, fine, dac):
        """("stopped", None), ("lost", reading) or None for a code that the marks leave to the table."""
        def under(mark):
            return mark.coarse <= coarse and mark.fine <= fine and mark.dac <= dac

        if any(mark.mark == "passed" and coarse <= mark.coarse and fine <= mark.fine and dac <= mark.dac
               for mark in self.marks):
            return None
        if any(mark.mark == "stopped" and under(mark) for mark in self.marks):
            return "stopped", None
        lost = [mark for mark in self.marks if mark.mark == "lost" and under(mark)]
        return ("lost", max(lost, key=lambda mark: mark.code).taps) if lost else None


def reading_taps(reading):
    """Taps 1 to 8 from a reading written snap1 first."""
    return {k: int(bit) for k, bit in enumerate(reading, start=1)}


def wrap(error_ps, period_ps):
    """Phase error folded into [-T/2, T/2), as the arbiter pairs tap 8 with the nearest ref edge."""
    return (error_ps + period_ps / 2) % period_ps - period_ps / 2


def snapshot(delay_ps, period_ps, duty=0.5, sampler_offset_ps=0.0):
    """Taps 1 to 8 on a rising ref edge, for equal stages.

    Tap k rises k/8 of the line delay after ref and stays high for duty of the period. The
    sampler's offset is the tap edge minus ref where its bit flips, as a number or as a pair
    (rising, falling). The edge of the tap nearer to ref decides which one applies, and the
    tap is read at ref plus that offset.
    """
    rising, falling = sampler_offset_ps if isinstance(sampler_offset_ps, tuple) else (sampler_offset_ps,) * 2
    high = duty * period_ps
    taps = {}
    for k in range(1, 9):
        rise = (k * delay_ps / 8) % period_ps
        fall = (rise + high) % period_ps
        rise_distance = min(rise, period_ps - rise)
        fall_distance = min(fall, period_ps - fall)
        offset = rising if rise_distance <= fall_distance else falling
        taps[k] = int((offset - k * delay_ps / 8) % period_ps < high)
    return taps


# Taps 1 and 2 low and the rest high: at ss the taps behind the slow stage stand at vdd at the
# coarse codes that pass no 2 GHz edge to tap 8.
LOST_TAPS = {k: int(k > 2) for k in range(1, 9)}


def snap_word(taps):
    return sum(value << (k - 1) for k, value in taps.items())


@dataclasses.dataclass
class Result:
    locked: bool
    lock_time_ns: float | None
    phase_error_ps: float | None
    dither_codes_pp: int | None
    trajectory: dict


class Plant:
    """Line, detector and sampler over the four reference cycles of one logic cycle.

    The phase error at the arbiter is e = wrap(D - T) + offset_ps + jitter, with D the line
    delay at the applied codes, and the arbiter says early for e < 0. The loop therefore
    settles at D = T - offset_ps, so a detector offset measured as fb minus ref at the flip
    enters negated. Supply and temperature (vdd_mv, temp_c, changes from the corner) scale D
    through the line's sensitivity. With reference False there are no ref edges, so no
    decisions and no snapshot.

    With taus (a TauTable) the fine code reaches the line through vddl as a first-order lag,
    while a coarse change acts on the next ref edge. The lag is kept as the fine code that the
    present vddl would give when settled (line_fine), and it relaxes in line delay at the
    coarse code in force, with the time constant at that coarse code and the new fine code in
    the move's direction. The codes change as the first ref edge of the cycle enters tap 0.
    Without taus every edge of a cycle sees the codes it is given.

    With an element (an ElementTable) the line gains its added delay at the coarse code and
    vtrkp. vtrkp relaxes toward trk x vdd / 1024 with tau_fast_ps while trk_fast is high and
    tau_slow_ps otherwise, and it follows the supply's drift. Where the element has lost the
    swing the taps pass no edge: the detector decides nothing and every tap reads 0. With
    stop_limit, tap 0 and so clk_logic stop while coarse + trk is above it (stopped()). From
    coarse code lost_from on no edge reaches tap 8: the detector decides nothing and the taps
    read LOST_TAPS.

    With marks (CodeMarks measured at this period) a lost code makes no decision and the sampler
    reads the recorded taps, and a stopped code stops tap 0 like stop_limit.
    """

    def __init__(self, table, period_ps, offset_ps=0.0, jitter_ps=0.0, seed=1, sign=1, duty=0.5,
                 sampler_offset_ps=0.0, sensitivity=None, taus=None, element=None, vdd_v=0.7,
                 tau_slow_ps=TAU_SLOW_PS, tau_fast_ps=TAU_FAST_PS, stop_limit=None, lost_from=None, marks=None):
        self.table = table if isinstance(table, LineTable) else LineTable.from_csv(table)
        self.period_ps = period_ps
        self.offset_ps = offset_ps
        self.jitter_ps = jitter_ps
        self.sign = sign
        self.duty = duty
        self.sampler_offset_ps = sampler_offset_ps
        self.sensitivity = sensitivity
        self.taus = taus
        self.element = element
        self.vdd_v = vdd_v
        self.tau_slow_ps = tau_slow_ps
        self.tau_fast_ps = tau_fast_ps
        self.stop_limit = stop_limit
        if lost_from is not None and not (isinstance(lost_from, int) and 0 <= lost_from < COARSE_CODES):
            raise TableError(f"lost_from {lost_from!r} is not a coarse code")
        self.lost_from = lost_from
        self.marks = marks
        self.vtrkp = None
        self.line_fine = None
        self.vdd_mv = 0.0
        self.temp_c = 0.0
        self.reference = True
        self.rng = np.random.default_rng(seed)
        self._grid = self.table.grid()
        if taus is not None and self._grid is None:
            raise TableError("the vddl lag needs a delay at every code, from a filled table")
        if not (tau_slow_ps > 0 and tau_fast_ps > 0 and vdd_v > 0):
            raise TableError(f"bad DAC time constants {tau_slow_ps}, {tau_fast_ps} ps or supply {vdd_v} V")

    def scale(self):
        return self.sensitivity.scale(self.vdd_mv, self.temp_c) if self.sensitivity is not None else 1.0

    def delay_ps(self, coarse, fine):
        if self._grid:
            delay = self._grid[coarse][fine] if isinstance(fine, int) else row_delay(self._grid[coarse], fine)
        else:
            delay = self.table.delay_ps(coarse, fine)
        return delay * self.scale()

    def vtrkp_target(self, trk):
        return trk * (self.vdd_v + self.vdd_mv / 1e3) / DAC_CODES

    def total_ps(self, coarse, fine, trk=0):
        """Settled delay with the element at trk, or None where the line has lost its swing."""
        if self.mark(coarse, fine, trk):
            return None
        line = self.delay_ps(coarse, fine)
        if self.element is None:
            return line
        added = self.element.added_ps(coarse, self.vtrkp_target(trk))
        return None if added is None else line + added * self.scale()

    def mark(self, coarse, fine, trk):
        if self.marks is None:
            return None
        return self.marks.at(coarse, int(round(fine)), trk)

    def stopped(self, coarse, trk, fine=0):
        if self.stop_limit is not None and coarse + trk > self.stop_limit:
            return True
        mark = self.mark(coarse, fine, trk)
        return mark is not None and mark[0] == "stopped"

    def settle(self):
        """vddl settles at the code on the lines, as it does while the reference is away."""
        self.line_fine = None

    def edge_delays(self, coarse, fine):
        """Line delay of each ref edge of one logic cycle at the codes on the lines."""
        if self.taus is None:
            return [self.delay_ps(coarse, fine)] * REF_PER_LOGIC
        row = self._grid[coarse]
        if self.line_fine is None:
            self.line_fine = float(fine)
        now, target = row_delay(row, self.line_fine), row[fine]
        if now == target:
            self.line_fine = float(fine)
            return [target * self.scale()] * REF_PER_LOGIC
        tau = self.taus.tau_ps(coarse, fine, 1 if fine > self.line_fine else -1)
        weights, left = lag_weights(tau, self.period_ps)
        self.line_fine = row_fine(row, target + (now - target) * left)
        return [(target + (now - target) * weight) * self.scale() for weight in weights]

    def element_delays(self, coarse, trk, trk_fast):
        """The element's added delay at each ref edge of the cycle, None where the swing is lost.
        vtrkp moves a period at a time toward the DAC's level, starting settled."""
        if self.element is None:
            return [0.0] * REF_PER_LOGIC
        target = self.vtrkp_target(trk)
        if self.vtrkp is None:
            self.vtrkp = target
        keep = math.exp(-self.period_ps / (self.tau_fast_ps if trk_fast else self.tau_slow_ps))
        found = []
        for _ in range(REF_PER_LOGIC):
            self.vtrkp = target + (self.vtrkp - target) * keep
            added = self.element.added_ps(coarse, self.vtrkp)
            found.append(None if added is None else added * self.scale())
        return found

    def idle(self, time_ps, trk, trk_fast):
        """vtrkp over a time without ref edges, as while the reference or tap 0 has stopped."""
        if self.element is None:
            return
        target = self.vtrkp_target(trk)
        if self.vtrkp is None:
            self.vtrkp = target
        tau = self.tau_fast_ps if trk_fast else self.tau_slow_ps
        self.vtrkp = target + (self.vtrkp - target) * math.exp(-time_ps / tau)

    def cycle(self, coarse, fine, trk=0, trk_fast=False):
        if not self.reference:
            raise PlantError("no reference: the plant makes no decision and the logic gets no clock")
        line = self.edge_delays(coarse, fine)
        added = self.element_delays(coarse, trk, trk_fast)
        mark = self.mark(coarse, fine, trk)
        if mark is not None:
            # no tap 8 edge for the detector; a stopped tap 0 clocks no snapshot either
            kind, reading = mark
            return np.full(REF_PER_LOGIC, np.nan), False, False, reading_taps(reading) if kind == "lost" else None
        lost = [value is None for value in added]
        delays = np.array([delay + (value or 0.0) for delay, value in zip(line, added)])
        errors = (delays - self.period_ps + self.period_ps / 2) % self.period_ps - self.period_ps / 2 + self.offset_ps
        if self.jitter_ps:
            errors = errors + self.jitter_ps * self.rng.standard_normal(REF_PER_LOGIC)
        errors = np.where(lost, np.nan, errors)
        kept = errors[~np.array(lost)]
        early = bool(np.any(self.sign * kept < 0))
        late = bool(np.any(self.sign * kept >= 0))
        if self.lost_from is not None and coarse >= self.lost_from:
            return np.full(REF_PER_LOGIC, np.nan), False, False, dict(LOST_TAPS)
        if lost[-1]:
            return errors, early, late, {k: 0 for k in range(1, 9)}
        return errors, early, late, snapshot(delays[-1], self.period_ps, self.duty, self.sampler_offset_ps)


class PlantError(RuntimeError):
    pass


TRACE_KEYS = ("fine", "coarse", "line_fine", "early", "late", "locked", "ki_index", "a2", "oe")


def simulate(table, period_ps, offset_ps, preset_coarse, preset_fine, cycles, latency=DEFAULT_LATENCY,
             jitter_ps=0.0, seed=1, thresholds=Thresholds(), sign=1):
    """Runs the loop on the logic's mirror for a number of logic cycles, tracking from preset codes.

    The mirror first boots with its preset enabled and no decisions, and cycle 0 follows the
    edge that starts tracking. latency counts logic cycles from the cycle whose ref edges make a
    decision to the first cycle whose ref edges see the resulting code. sign = -1 swaps the
    detector.
    """
    from model import cacsam_logic

    extra = extra_cycles(latency)
    plant = Plant(table, period_ps, offset_ps, jitter_ps, seed, sign)
    parameters = cacsam_logic.Parameters(**{f"threshold_{key}": value for key, value in vars(thresholds).items()})
    logic = cacsam_logic.LogicMirror(parameters)
    logic.preset_enable = True
    logic.preset_coarse, logic.preset_fine = preset_coarse, preset_fine

    taps = snapshot(plant.delay_ps(preset_coarse, preset_fine), period_ps)
    for _ in range(BOOT_CYCLES):
        logic.clock(False, False, snap_word(taps))
        if logic.state == cacsam_logic.TRACK:
            break
    else:
        raise RuntimeError(f"the mirror did not start tracking within {BOOT_CYCLES} cycles")

    applied = [preset_fine] * (extra + 1)
    flags = (False, False)
    trace = {key: [] for key in TRACE_KEYS}
    phase = []

    for _ in range(cycles):
        line_fine = applied[-1 - extra]
        errors, early, late, next_taps = plant.cycle(logic.coarse, line_fine)
        phase.append(errors)
        for key, value in (("fine", logic.fine), ("coarse", logic.coarse), ("line_fine", line_fine),
                           ("early", flags[0]), ("late", flags[1]), ("locked", int(logic.locked)),
                           ("ki_index", logic.ki_index), ("a2", logic.a2), ("oe", int(logic.oe != 0))):
            trace[key].append(value)

        # the retimer hands this cycle's flags to the logic during the next one
        logic.clock(flags[0], flags[1], snap_word(taps))
        flags, taps = (early, late), next_taps
        applied.append(logic.fine)

    return summarize(trace, phase, period_ps)


def from_reset(plant, parameters=None, cycles=2000, vddl_cycles=1, each=None, mirror=None):
    """The logic's mirror from reset around the plant, as the cocotb harness closes the RTL.

    The codes that one edge sets reach the line over the next reference cycles, with the fine
    code vddl_cycles logic cycles late unless the plant has vddl's time constants, and the flags
    and snapshot of those cycles reach the logic at the edge after next. each(cycle, mirror,
    plant), when given, runs before every cycle. Returns the mirror and one row a logic cycle.
    """
    from model import cacsam_logic

    if mirror is None:
        mirror = cacsam_logic.LogicMirror(parameters or cacsam_logic.Parameters())
    if plant.taus is not None:
        vddl_cycles = 0
    applied = []
    pending = (False, False, None)
    word = 0
    trace = []
    for cycle in range(cycles):
        if each:
            each(cycle, mirror, plant)
        fine = mirror.fine
        if not applied:
            applied = [fine] * (vddl_cycles + 1)
        applied.append(fine)
        line_fine = applied[-1 - vddl_cycles]
        del applied[:-(vddl_cycles + 1)]
        errors, early, late, taps = plant.cycle(mirror.coarse, line_fine, mirror.trk, mirror.trk_fast)
        trace.append({"cycle": cycle, "state": mirror.state, "coarse": mirror.coarse, "fine": fine,
                      "line_fine": line_fine, "trk": mirror.trk, "trk_fast": int(mirror.trk_fast),
                      "vtrkp": plant.vtrkp, "oe": mirror.oe, "locked": int(mirror.locked),
                      "events": mirror.events, "errors": [float(e) for e in errors]})
        if pending[2] is not None:
            word = snap_word(pending[2])
        mirror.clock(pending[0], pending[1], word)
        pending = (early, late, taps)
    return mirror, trace


def preset_codes(plant, trk, fine=64):
    """The coarse code whose settled delay at this fine code and DAC code is nearest the period,
    as a preset that carries its DAC code: (coarse, fine, trk)."""
    found = [(abs(delay - plant.period_ps), coarse) for coarse in range(COARSE_CODES)
             if (delay := plant.total_ps(coarse, fine, trk)) is not None]
    if not found:
        raise TableError(f"the line keeps no swing at any coarse code with the DAC at {trk}")
    return min(found)[1], fine, trk


def extra_cycles(latency):
    """Logic cycles between the thermometer register and the line."""
    if latency < PIPELINE_CYCLES:
        raise ValueError(f"latency {latency} is shorter than the logic pipeline of {PIPELINE_CYCLES} cycles")
    return latency - PIPELINE_CYCLES


def summarize(trace, phase, period_ps):
    """Lock time, static phase error and dither from a run's trace."""
    trajectory = {key: np.array(values) for key, values in trace.items()}
    trajectory["phase_error_ps"] = np.concatenate(phase) if phase else np.empty(0)
    trajectory["time_ns"] = np.arange(len(trajectory["phase_error_ps"])) * period_ps / 1000
    locked = trajectory["locked"].astype(bool)
    if not locked.any():
        return Result(False, None, None, None, trajectory)
    first = int(np.argmax(locked))
    held = bool(locked[first:].all())
    in_lock = trajectory["phase_error_ps"][first * REF_PER_LOGIC:]
    fine = trajectory["line_fine"][first:]
    return Result(held, first * REF_PER_LOGIC * period_ps / 1000, float(np.mean(in_lock)),
                  int(fine.max() - fine.min()), trajectory)
