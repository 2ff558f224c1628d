# ----------------------------------------------------------------------------
# measure.py  Figures from Casrail bench waveforms
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Measurement constants
# ----------------------------------------------------------------------------

EDGE_THRESHOLD_V     = 0.02     # level change counted as an edge
FLAT_TOLERANCE_V     = 1e-3     # spread allowed inside one src level
FLAT_MINIMUM_S       = 20e-9    # shortest src level, above the 10 ns ramps
SETTLE_BAND          = 1e-3     # of the step size
FINAL_FRACTION       = 0.01     # tail of a window averaged as final value
FOLLOW_TOLERANCE_V   = 5e-3     # final output against its own input
STARTUP_BAND_V       = 10e-3
ENABLE_SWING         = 0.5      # of vdd, smallest rise counted as enable
SPAN_TOLERANCE_V     = 1e-3
LOOP_START_HZ        = 0.1
LOOP_START_PHASE_DEG = 45.0
SERVO_TOLERANCE_V    = 10e-3    # operating output against mid-supply
SLEW_LOW             = 0.1      # of the output step
SLEW_HIGH            = 0.9
CMRR_HIGH_HZ         = 1e6
FREQUENCY_TOLERANCE  = 1e-3     # relative, a sweep point taken as CMRR_HIGH_HZ
QUIESCENT_START_S    = 10e-6    # averaging starts here, after the bench settles
QUIESCENT_SPREAD_V   = 1e-3     # out - inp may move this much while averaged
PSRR_HIGH_HZ         = 1e4
SHORT_TOLERANCE_V    = 0.05     # shorted output against its rail
BIAS_BAND            = 0.02     # of each bias line's step from its disabled rail
BIAS_TAIL            = 0.1      # of the record after enable, where a line must stay inside its band
BIAS_MINIMUM_STEP_V  = 0.1      # smallest step counted as a line that started
BIAS_LINES           = ["nb", "nf", "nc", "pb", "pc", "swn", "swp", "abn", "abp", "fbn", "fbp"]


class MeasureError(Exception):
    pass


@dataclass
class Figure:
    name: str
    value: float


@dataclass
class Edge:
    start: float     # last instant src sits at the old level
    middle: float    # 50 % crossing of src
    old: float
    new: float

    @property
    def size(self):
        return abs(self.new - self.old)

    @property
    def direction(self):
        return 1.0 if self.new > self.old else -1.0


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path, columns, minimum_rows=2):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path.name}: file not found in {path.parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name}: cannot be read ({error})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    # A numeric first line means wr_vecnames was not set, and taking it as
    # the header would silently drop the first sample.
    if all(is_number(word) for word in lines[0][1]):
        raise MeasureError(f"{path.name}: line {lines[0][0]} is numeric, "
                           f"expected a header of column names")

    rows = []
    for number, words in lines[1:]:
        if len(words) != columns:
            raise MeasureError(f"{path.name}: line {number} has {len(words)} "
                               f"columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None

    if len(rows) < minimum_rows:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, "
                           f"expected at least {minimum_rows}")

    table = np.array(rows, dtype=float)
    broken = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if broken.size:
        raise MeasureError(f"{path.name}: line {lines[broken[0] + 1][0]} "
                           f"holds NaN or an infinite value")
    return table


def check_time(name, time):
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError(f"{name}: time does not increase")


def check_sweep(name, sweep, start, stop):
    direction = 1.0 if stop > start else -1.0
    if np.any(np.diff(sweep) * direction <= 0):
        word = "upward" if direction > 0 else "downward"
        raise MeasureError(f"{name}: the sweep does not run monotonically {word}")
    if (abs(sweep[0] - start) > SPAN_TOLERANCE_V
            or abs(sweep[-1] - stop) > SPAN_TOLERANCE_V):
        raise MeasureError(f"{name}: the sweep runs from {sweep[0]:.4f} V to "
                           f"{sweep[-1]:.4f} V, expected {start:.4f} V to {stop:.4f} V")


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossing(scale, values, threshold, rising):
    """First interpolated crossing of threshold in one direction, or None."""
    if rising:
        found = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold))
    else:
        found = np.flatnonzero((values[:-1] > threshold) & (values[1:] <= threshold))
    if found.size == 0:
        return None
    index = found[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return scale[index] + fraction * (scale[index + 1] - scale[index])


def tail_mean(time, values, start, stop):
    """Time-weighted mean over the last FINAL_FRACTION of [start, stop]."""
    begin = stop - FINAL_FRACTION * (stop - start)
    inside = (time > begin) & (time <= stop)
    points = np.concatenate(([begin], time[inside]))
    samples = np.concatenate(([np.interp(begin, time, values)], values[inside]))
    span = points[-1] - points[0]
    if span <= 0:
        return float(samples[-1])
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / span)


def time_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def flat_runs(time, src):
    src = src.tolist()
    runs = []
    first = 0
    count = len(src)
    while first < count:
        last = first
        low = high = src[first]
        while last + 1 < count:
            value = src[last + 1]
            if max(high, value) - min(low, value) > FLAT_TOLERANCE_V:
                break
            low = min(low, value)
            high = max(high, value)
            last += 1
        if time[last] - time[first] >= FLAT_MINIMUM_S:
            runs.append((first, last))
        first = last + 1
    return runs


def find_edges(time, src):
    runs = flat_runs(time, src)
    edges = []
    if not runs:
        return edges

    first, end = runs[0]
    level = float(np.median(src[first:end + 1]))
    for first, last in runs[1:]:
        new = float(np.median(src[first:last + 1]))
        if abs(new - level) > EDGE_THRESHOLD_V:
            span = slice(end, first + 1)
            middle = crossing(time[span], src[span], 0.5 * (level + new), new > level)
            edges.append(Edge(float(time[end]), middle, level, new))
        level = new
        end = last
    return edges


def edge_windows(time, edges):
    """Each edge with the end of its window, the next edge's start."""
    stops = [edge.start for edge in edges[1:]] + [float(time[-1])]
    return list(zip(edges, stops))


def window(time, start, stop):
    return np.flatnonzero((time >= start) & (time <= stop))


def last_exit(time, values, start, stop, final, band, where, signal="v(out)"):
    inside = window(time, start, stop)
    deviation = values[inside] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        raise MeasureError(f"{where}: {signal} never left the band of {band * 1e3:.4g} mV "
                           f"around {final:.4f} V (no response)")
    last = outside[-1]
    if last == inside.size - 1:
        raise MeasureError(f"{where}: {signal} is outside the band of {band * 1e3:.4g} mV "
                           f"at the end of the record (not settled)")

    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    before = time[inside[last]]
    after = time[inside[last + 1]]
    return before + fraction * (after - before)


def edge_label(number, edge):
    return f"edge {number} at {edge.middle * 1e6:.4g} us"


def require_edges(time, src):
    edges = find_edges(time, src)
    if not edges:
        raise MeasureError(f"no edge of more than {EDGE_THRESHOLD_V * 1e3:.0f} mV "
                           f"between flat levels of v(src)")
    return edges


# ----------------------------------------------------------------------------
# Figures from arrays
# ----------------------------------------------------------------------------

def loop_point(frequency, response):
    """Gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if frequency[0] > LOOP_START_HZ * (1 + 1e-9):
        raise MeasureError(f"lowest frequency is {frequency[0]:.4g} Hz, "
                           f"the gain needs {LOOP_START_HZ} Hz or below")

    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("h is exactly zero at some frequency")
    gain_db = 20 * math.log10(magnitude[0])
    if magnitude[0] < 1:
        raise MeasureError(f"|h| starts below 1 ({gain_db:.3g} dB)")

    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|h| never falls through 1 up to {frequency[-1]:.4g} Hz")
    upper = below[0]
    lower = upper - 1

    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > LOOP_START_PHASE_DEG:
        raise MeasureError(f"phase starts at {phase[0]:.1f} deg, "
                           f"expected near 0 for a non-inverting gain")

    # interpolation in log|h| against log f
    level = np.log(magnitude[lower]), np.log(magnitude[upper])
    fraction = level[0] / (level[0] - level[1])
    log_frequency = np.log(frequency[lower]) + fraction * np.log(frequency[upper] / frequency[lower])
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return gain_db, float(np.exp(log_frequency)), 180.0 + float(crossing_phase)


def step_settling(time, src, out):
    """0.1 % settling time of every src edge, in seconds."""
    times = []
    for number, (edge, stop) in enumerate(edge_windows(time, require_edges(time, src)), 1):
        where = edge_label(number, edge)
        final = tail_mean(time, out, edge.middle, stop)
        level = tail_mean(time, src, edge.middle, stop)
        exit_time = last_exit(time, out, edge.middle, stop, final,
                              SETTLE_BAND * edge.size, where)
        if abs(final - level) > FOLLOW_TOLERANCE_V:
            raise MeasureError(f"{where}: v(out) settles at {final:.4f} V against "
                               f"v(src) at {level:.4f} V")
        times.append(exit_time - edge.middle)
    return times


def step_overshoot(time, src, out):
    """Overshoot of every src edge, in percent of its step."""
    overshoots = []
    for number, (edge, stop) in enumerate(edge_windows(time, require_edges(time, src)), 1):
        final = tail_mean(time, out, edge.middle, stop)
        band = SETTLE_BAND * edge.size
        samples = out[window(time, edge.middle, stop)]
        if not np.any(np.abs(samples - final) > band):
            raise MeasureError(f"{edge_label(number, edge)}: v(out) never left the band "
                               f"of {band * 1e3:.4g} mV around {final:.4f} V (no response)")
        excursion = float(np.max(edge.direction * (samples - final)))
        overshoots.append(100.0 * max(excursion, 0.0) / edge.size)
    return overshoots


def enable_time(time, enable, vdd):
    low = float(np.min(enable))
    high = float(np.max(enable))
    start = None
    if high - low >= ENABLE_SWING * vdd:
        start = crossing(time, enable, 0.5 * (low + high), rising=True)
    if start is None:
        raise MeasureError("v(en) never rises")
    return start


def startup_settling(time, enable, inp, out, vdd):
    """Time from enable rising to the last exit of the 10 mV band, in seconds."""
    start = enable_time(time, enable, vdd)
    final = tail_mean(time, out, time[0], time[-1])
    target = tail_mean(time, inp, time[0], time[-1])
    exit_time = last_exit(time, out, start, time[-1], final, STARTUP_BAND_V,
                          f"enable at {start * 1e6:.4g} us")
    if abs(final - target) > FOLLOW_TOLERANCE_V:
        raise MeasureError(f"v(out) ends at {final:.4f} V against v(inp) at {target:.4f} V")
    return exit_time - start


def startup_overshoot(time, enable, out, vdd):
    """Largest excursion of v(out) past its final value after enable, in volts."""
    start = enable_time(time, enable, vdd)
    final = tail_mean(time, out, time[0], time[-1])
    initial = float(np.interp(start, time, out))
    direction = 1.0 if final > initial else -1.0
    samples = out[window(time, start, time[-1])]
    return max(float(np.max(direction * (samples - final))), 0.0)


def bias_settling(time, enable, lines, vdd):
    """Time from enable rising until every bias line stays within BIAS_BAND of its
    step from the disabled level, in seconds, with each line's own time."""
    start = enable_time(time, enable, vdd)
    times = {}
    for name, values in lines.items():
        before = float(np.interp(start, time, values))
        final = tail_mean(time, values, start, time[-1])
        step = final - before
        if abs(step) < BIAS_MINIMUM_STEP_V:
            raise MeasureError(f"{name} moves {step * 1e3:.4g} mV after enable, "
                               f"the line did not start")
        band = BIAS_BAND * abs(step)
        tail = window(time, time[-1] - BIAS_TAIL * (time[-1] - start), time[-1])
        drift = float(np.ptp(values[tail]))
        if drift > band:
            raise MeasureError(f"v({name}) still moves by {drift * 1e3:.4g} mV over the last "
                               f"{BIAS_TAIL:.0%} of the record (not settled)")
        exit_time = last_exit(time, values, start, time[-1], final, band,
                              f"enable at {start * 1e6:.4g} us", signal=f"v({name})")
        times[name] = exit_time - start
    return times


def step_slew(time, src, out):
    """10 % to 90 % slew rate of every src edge, with its direction, in V/s."""
    rates = []
    for number, (edge, stop) in enumerate(edge_windows(time, require_edges(time, src)), 1):
        where = edge_label(number, edge)
        initial = float(np.interp(edge.start, time, out))
        final = tail_mean(time, out, edge.middle, stop)
        rising = final > initial
        if rising != (edge.direction > 0):
            raise MeasureError(f"{where}: v(out) moves against v(src)")

        span = window(time, edge.start, stop)
        levels = [initial + fraction * (final - initial) for fraction in (SLEW_LOW, SLEW_HIGH)]
        low = crossing(time[span], out[span], levels[0], rising)
        high = None if low is None else crossing(time[span], out[span], levels[1], rising)
        if high is None or high <= low:
            raise MeasureError(f"{where}: v(out) does not pass {100 * SLEW_LOW:.0f} % and "
                               f"then {100 * SLEW_HIGH:.0f} % of its step")
        rates.append((edge.direction, (SLEW_HIGH - SLEW_LOW) * abs(final - initial) / (high - low)))
    return rates


def transition_centres(vcm, n_pair, p_pair):
    """Common-mode levels where each switch has handed over half its tail.

    Between the transitions both pairs carry one tail current, and the two
    curves cross there. The low switch is half way where the P pair current
    falls through the mean of its largest value and that level, the high
    switch where the N pair current rises through the same mean on its side.
    """
    n_pair = np.asarray(n_pair, dtype=float)
    p_pair = np.asarray(p_pair, dtype=float)
    if n_pair.max() <= 0 or p_pair.max() <= 0:
        raise MeasureError("a pair current is never positive over the sweep")

    meet = crossing(vcm, n_pair - p_pair, 0.0, rising=True)
    if meet is None:
        raise MeasureError("the N and P pair currents never cross")
    level = float(np.interp(meet, vcm, p_pair))

    low = crossing(vcm, p_pair, 0.5 * (p_pair.max() + level), rising=False)
    if low is None or low > meet:
        raise MeasureError("i_p never falls from its largest value to the middle level")
    high = crossing(vcm, n_pair, 0.5 * (n_pair.max() + level), rising=True)
    if high is None or high < meet:
        raise MeasureError("i_n never rises from the middle level to its largest value")
    return low, high


def pair_hysteresis(up, down):
    """Largest up-down difference of i_n and of i_p, in amperes."""
    order = np.argsort(down[:, 0])
    differences = []
    for column in (1, 2):
        replayed = np.interp(up[:, 0], down[order, 0], down[order, column])
        differences.append(float(np.max(np.abs(up[:, column] - replayed))))
    return differences


def drive_gains(runs):
    """Differential and common-mode gains from two AC runs.

    Each run is (v(inp), v(inn), v(out)) as complex arrays over one frequency
    sweep. The two runs must drive the inputs independently, and the output
    of each is taken as Ad (inp - inn) + Ac (inp + inn) / 2.
    """
    (inp_a, inn_a, out_a), (inp_b, inn_b, out_b) = runs
    differential = inp_a - inn_a, inp_b - inn_b
    common = 0.5 * (inp_a + inn_a), 0.5 * (inp_b + inn_b)
    determinant = differential[0] * common[1] - common[0] * differential[1]
    scale = np.maximum(np.abs(differential[0] * common[1]), np.abs(common[0] * differential[1]))
    if np.any(np.abs(determinant) <= 1e-6 * scale):
        raise MeasureError("the two AC runs do not drive the inputs independently")
    gain_dm = (out_a * common[1] - common[0] * out_b) / determinant
    gain_cm = (differential[0] * out_b - out_a * differential[1]) / determinant
    return gain_dm, gain_cm


def rejection_db(frequency, gain_dm, gain_cm):
    """Common-mode rejection in dB at the lowest frequency and at CMRR_HIGH_HZ."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if frequency[0] > LOOP_START_HZ * (1 + 1e-9):
        raise MeasureError(f"lowest frequency is {frequency[0]:.4g} Hz, "
                           f"the DC rejection needs {LOOP_START_HZ} Hz or below")
    high = np.flatnonzero(np.abs(frequency / CMRR_HIGH_HZ - 1) <= FREQUENCY_TOLERANCE)
    if high.size == 0:
        raise MeasureError(f"no sweep point at {CMRR_HIGH_HZ:.4g} Hz")
    if gain_dm[0].real <= 0:
        raise MeasureError(f"the differential gain at {frequency[0]:.4g} Hz is not "
                           f"positive, the inputs are swapped")
    if np.any(gain_cm[[0, high[0]]] == 0):
        raise MeasureError("the common-mode gain is exactly zero")
    ratio = np.abs(gain_dm / gain_cm)
    return 20 * math.log10(ratio[0]), 20 * math.log10(ratio[high[0]])


def matching_rows(frequency, wanted, name):
    """Row of frequency that holds each wanted frequency."""
    rows = []
    for value in wanted:
        found = np.flatnonzero(np.abs(frequency / value - 1) <= FREQUENCY_TOLERANCE)
        if found.size == 0:
            raise MeasureError(f"{name}: no point at {value:.4g} Hz")
        rows.append(found[0])
    return np.array(rows)


def supply_rejection(frequency, response):
    """Rejection in dB at the lowest frequency and at PSRR_HIGH_HZ, from the
    follower's output per volt on one supply."""
    if frequency[0] > LOOP_START_HZ * (1 + 1e-9):
        raise MeasureError(f"lowest frequency is {frequency[0]:.4g} Hz, "
                           f"DC needs {LOOP_START_HZ} Hz or below")
    high = np.flatnonzero(np.abs(frequency / PSRR_HIGH_HZ - 1) < FREQUENCY_TOLERANCE)
    if high.size == 0:
        raise MeasureError(f"no point at {PSRR_HIGH_HZ:.4g} Hz")
    magnitude = np.abs(response[[0, high[0]]])
    if np.any(magnitude == 0):
        raise MeasureError("v(out) is exactly zero, the supply drives nothing")
    return tuple(float(-20 * np.log10(value)) for value in magnitude)


def short_circuit(rows, vdd):
    """Sourcing and sinking currents in amperes, each with the output on its rail."""
    if rows.shape[0] != 2 or not np.array_equal(rows[:, 0], [0, 1]):
        raise MeasureError("expected the sourcing run (0) and the sinking run (1)")
    (_, source, low), (_, sink, high) = rows
    if abs(low) > SHORT_TOLERANCE_V:
        raise MeasureError(f"v(out) sits at {low:.4f} V in the sourcing run, not held at vss")
    if abs(high - vdd) > SHORT_TOLERANCE_V:
        raise MeasureError(f"v(out) sits at {high:.4f} V in the sinking run, not held at vdd")
    if source <= 0:
        raise MeasureError(f"the output sources {source * 1e3:.4g} mA into a short to vss")
    if sink >= 0:
        raise MeasureError(f"the output sinks {-sink * 1e3:.4g} mA from a short to vdd")
    return float(source), float(-sink)


def quiescent_point(time, supply_current, inp, out, vdd):
    """Supply current in amperes and offset in volts, averaged after QUIESCENT_START_S."""
    if time[-1] <= QUIESCENT_START_S:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.4g} us, before "
                           f"{QUIESCENT_START_S * 1e6:.4g} us")
    level = time_mean(time, inp, QUIESCENT_START_S, time[-1])
    if abs(level - vdd / 2) > SPAN_TOLERANCE_V:
        raise MeasureError(f"v(inp) sits at {level:.4f} V, not at mid-supply")
    difference = out - inp
    inside = window(time, QUIESCENT_START_S, time[-1])
    spread = float(np.ptp(difference[inside]))
    if spread > QUIESCENT_SPREAD_V:
        raise MeasureError(f"v(out) - v(inp) moves by {spread * 1e3:.4g} mV after "
                           f"{QUIESCENT_START_S * 1e6:.4g} us (not settled)")

    idd = -time_mean(time, supply_current, QUIESCENT_START_S, time[-1])
    if idd <= 0:
        raise MeasureError(f"i(vsup) averages {-idd * 1e6:.4g} uA, vdd does not "
                           f"supply the amplifier")
    offset = time_mean(time, difference, QUIESCENT_START_S, time[-1])
    if abs(offset) > FOLLOW_TOLERANCE_V:
        raise MeasureError(f"v(out) sits {offset * 1e3:.4g} mV from v(inp), "
                           f"the follower does not follow")
    return idd, offset


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def in_file(name, action):
    try:
        return action()
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def bench_loop(folder, vdd, rejection=True):
    """Loop figures at every common-mode point, and the common-mode rejection
    unless rejection is false (the model's own loop sweep has no such runs)."""
    points = read_table(folder / "loop_vcm.txt", 3, minimum_rows=1)
    if not np.array_equal(points[:, 0], np.arange(len(points))):
        raise MeasureError("loop_vcm.txt: the index column does not count 0, 1, 2 ...")

    # A point whose servo did not settle is measured at a wrong operating point.
    for index, vcm, vout in points:
        if abs(vout - vdd / 2) > SERVO_TOLERANCE_V:
            raise MeasureError(f"loop_vcm.txt: at vcm {vcm:.4f} V the output sits at "
                               f"{vout:.4f} V, not at mid-supply")

    results = []
    bandwidths = []
    for index, vcm in enumerate(points[:, 1]):
        name = f"loop_ac_{index}.txt"
        table = read_table(folder / name, 3)
        response = table[:, 1] + 1j * table[:, 2]
        gain_db, ugb_hz, pm_deg = in_file(name, lambda: loop_point(table[:, 0], response))
        bandwidths.append(ugb_hz)
        results += [f"point {index}: vcm {vcm:.4f} V",
                    Figure("gain_db", gain_db),
                    Figure("ugb_mhz", ugb_hz * 1e-6),
                    Figure("pm_deg", pm_deg)]

    results.append(Figure("ugb_ratio", max(bandwidths) / min(bandwidths)))
    return results + (loop_rejection(folder, points) if rejection else [])


def bench_margin(folder, vdd):
    points = read_table(folder / "loop_vcm.txt", 3, minimum_rows=1)
    if points.shape[0] != 1:
        raise MeasureError(f"loop_vcm.txt: {points.shape[0]} points, expected one")
    _, vcm, vout = points[0]
    if abs(vcm - vdd / 2) > SPAN_TOLERANCE_V:
        raise MeasureError(f"loop_vcm.txt: the common mode is {vcm:.4f} V, not mid-supply")
    if abs(vout - vdd / 2) > SERVO_TOLERANCE_V:
        raise MeasureError(f"loop_vcm.txt: the output sits at {vout:.4f} V, not at mid-supply")
    table = read_table(folder / "loop_ac_0.txt", 3)
    response = table[:, 1] + 1j * table[:, 2]
    gain_db, ugb_hz, pm_deg = in_file("loop_ac_0.txt", lambda: loop_point(table[:, 0], response))
    return [Figure("gain_db", gain_db), Figure("ugb_mhz", ugb_hz * 1e-6), Figure("pm_deg", pm_deg)]


def complex_runs(table):
    """v(inp), v(inn) and v(out) of one AC run as complex arrays."""
    return tuple(table[:, column] + 1j * table[:, column + 1] for column in (1, 3, 5))


def loop_rejection(folder, points):
    """Common-mode rejection at the points that have a common-mode run."""
    marked = read_table(folder / "loop_cm.txt", 2)
    check_sweep("loop_cm.txt", marked[:, 1], points[0, 1], points[-1, 1])

    results = []
    rejections = []
    for index, vcm in marked:
        known = index == round(index) and 0 <= index < len(points)
        if not known or abs(points[int(index), 1] - vcm) > 1e-6:
            raise MeasureError(f"loop_cm.txt: point {index:g} at vcm {vcm:.4f} V "
                               f"is no point of loop_vcm.txt")
        names = [f"loop_dm_{index:.0f}.txt", f"loop_cm_{index:.0f}.txt"]
        differential = read_table(folder / names[0], 7)
        common = read_table(folder / names[1], 7)
        rows = in_file(names[0], lambda: matching_rows(differential[:, 0], common[:, 0], names[0]))
        runs = [tuple(values[rows] for values in complex_runs(differential)), complex_runs(common)]
        gain_dm, gain_cm = in_file(names[1], lambda: drive_gains(runs))
        low, high = in_file(names[1], lambda: rejection_db(common[:, 0], gain_dm, gain_cm))
        rejections.append((low, high))
        results.append(f"vcm {vcm:.4f} V: {low:.1f} dB at DC, {high:.1f} dB at 1 MHz")

    rejections = np.array(rejections)
    worst = np.argmin(rejections, axis=0)
    results.append(f"least rejection at DC at vcm {marked[worst[0], 1]:.4f} V, "
                   f"at 1 MHz at vcm {marked[worst[1], 1]:.4f} V")
    return results + [Figure("cmrr_dc_db", float(rejections[worst[0], 0])),
                      Figure("cmrr_1mhz_db", float(rejections[worst[1], 1]))]


def bench_step(folder, vdd):
    table = read_table(folder / "step.txt", 3)
    time, src, out = table.T
    check_time("step.txt", time)
    times = in_file("step.txt", lambda: step_settling(time, src, out))
    rates = in_file("step.txt", lambda: step_slew(time, src, out))
    names = {1.0: "slew_rise_vus", -1.0: "slew_fall_vus"}
    return ([Figure("settle_us", value * 1e6) for value in times]
            + [Figure(names[direction], rate * 1e-6) for direction, rate in rates])


def bench_startup(folder, vdd):
    table = read_table(folder / "startup.txt", 4)
    time, enable, inp, out = table.T
    check_time("startup.txt", time)
    value = in_file("startup.txt", lambda: startup_settling(time, enable, inp, out, vdd))
    overshoot = in_file("startup.txt", lambda: startup_overshoot(time, enable, out, vdd))
    return [Figure("settle_us", value * 1e6), Figure("overshoot_mv", overshoot * 1e3)]


def bench_bias_start(folder, vdd):
    table = read_table(folder / "bias_start.txt", 3 + len(BIAS_LINES))
    time, enable, supply = table[:, 0], table[:, 1], table[:, 2]
    check_time("bias_start.txt", time)
    if abs(float(np.median(supply)) - vdd) > SPAN_TOLERANCE_V:
        raise MeasureError(f"bias_start.txt: v(vdd) sits at {np.median(supply):.4f} V, not {vdd:.4f} V")
    lines = {name: table[:, 3 + index] for index, name in enumerate(BIAS_LINES)}
    times = in_file("bias_start.txt", lambda: bias_settling(time, enable, lines, vdd))
    slowest = max(times, key=times.get)
    return ([f"{name}: {value * 1e6:.4g} us" for name, value in times.items()]
            + [f"slowest line {slowest}", Figure("settle_us", times[slowest] * 1e6)])


def bench_stability(folder, vdd):
    table = read_table(folder / "stability.txt", 3)
    time, src, out = table.T
    check_time("stability.txt", time)
    overshoots = in_file("stability.txt", lambda: step_overshoot(time, src, out))
    return [Figure("overshoot_pct", value) for value in overshoots]


def bench_swing(folder, vdd):
    table = read_table(folder / "swing.txt", 2)
    vin, out = table.T
    check_sweep("swing.txt", vin, 0.0, vdd)

    record = read_table(folder / "quiescent.txt", 4)
    time, supply_current, inp, follower = record.T
    check_time("quiescent.txt", time)
    idd, offset = in_file("quiescent.txt",
                          lambda: quiescent_point(time, supply_current, inp, follower, vdd))

    rejections = []
    for rail in ("vdd", "vss"):
        name = f"psrr_{rail}.txt"
        ac = read_table(folder / name, 3)
        rejections.append(in_file(name, lambda: supply_rejection(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])))

    shorts = read_table(folder / "shorts.txt", 3)
    source, sink = in_file("shorts.txt", lambda: short_circuit(shorts, vdd))

    return [Figure("out_low_v", float(out.min())),
            Figure("out_high_drop_v", vdd - float(out.max())),
            Figure("idd_ua", idd * 1e6),
            Figure("vos_mv", offset * 1e3),
            Figure("psrr_vdd_dc_db", rejections[0][0]),
            Figure("psrr_vdd_10k_db", rejections[0][1]),
            Figure("psrr_vss_dc_db", rejections[1][0]),
            Figure("psrr_vss_10k_db", rejections[1][1]),
            Figure("isc_source_ma", source * 1e3),
            Figure("isc_sink_ma", sink * 1e3)]


def bench_follower(folder, vdd):
    table = read_table(folder / "follower.txt", 2)
    vin, out = table.T
    check_sweep("follower.txt", vin, 0.2, vdd - 0.2)
    return [Figure("track_err_mv", 1e3 * float(np.max(np.abs(out - vin))))]


def bench_cmshift(folder, vdd):
    table = read_table(folder / "cmshift.txt", 2)
    vcm, vos = table.T
    check_sweep("cmshift.txt", vcm, 0.0, vdd)
    return [Figure("vos_shift_mv", 1e3 * float(vos.max() - vos.min()))]


def bench_input(folder, vdd):
    up = read_table(folder / "input_up.txt", 3)
    down = read_table(folder / "input_down.txt", 3)
    check_sweep("input_up.txt", up[:, 0], 0.0, vdd)
    check_sweep("input_down.txt", down[:, 0], vdd, 0.0)

    low, high = in_file("input_up.txt", lambda: transition_centres(up[:, 0], up[:, 1], up[:, 2]))
    hysteresis_n, hysteresis_p = pair_hysteresis(up, down)

    return [f"low transition centre {low:.4f} V, high transition centre {high:.4f} V",
            f"up-down difference {hysteresis_n * 1e6:.4g} uA on i_n, "
            f"{hysteresis_p * 1e6:.4g} uA on i_p",
            Figure("separation_v", high - low),
            Figure("hysteresis_ua", 1e6 * max(hysteresis_n, hysteresis_p))]


BENCHES = {
    "loop":      bench_loop,
    "margin":    bench_margin,
    "bias_start": bench_bias_start,
    "step":      bench_step,
    "startup":   bench_startup,
    "stability": bench_stability,
    "swing":     bench_swing,
    "follower":  bench_follower,
    "cmshift":   bench_cmshift,
    "input":     bench_input,
}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # Usage errors leave through MeasureError, so they too print one line and exit 1.
    def error(self, message):
        raise MeasureError(message)


def render(results):
    lines = []
    for item in results:
        if isinstance(item, Figure):
            if not math.isfinite(item.value):
                raise MeasureError(f"{item.name} is not a finite number")
            lines.append(f"{item.name} = {item.value:.6g}")
        else:
            lines.append(item)
    return "\n".join(lines)


def resolve(value, variable, what):
    if value is None:
        value = os.environ.get(variable)
    if value is None or value == "":
        raise MeasureError(f"no {what}: give --{what} or set {variable}")
    return value


def main(argv=None):
    parser = Parser(prog="measure.py", description="Print the figures of one Casrail bench run.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")

    bench = None
    try:
        arguments = parser.parse_args(argv)
        bench = arguments.bench
        folder = Path(resolve(arguments.dir, "SIGNOFF_DIR", "dir"))
        supply = resolve(arguments.vdd, "SIGNOFF_VDD", "vdd")
        try:
            vdd = float(supply)
        except ValueError:
            raise MeasureError(f"vdd {supply!r} is not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasureError(f"vdd {supply!r} is not a positive voltage")
        if not folder.is_dir():
            raise MeasureError(f"run folder {folder} does not exist")
        text = render(BENCHES[bench](folder, vdd))
    except MeasureError as error:
        prefix = f"measure.py {bench}" if bench else "measure.py"
        print(f"{prefix}: error: {error}", file=sys.stderr)
        return 1

    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
