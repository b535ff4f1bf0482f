# ------------------------------------------------------------------------------
# measure.py
# Gain, gain-law, tone and wake-up measurements
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

import numpy as np

from duilex import DuilexError


class MeasureError(DuilexError):
    pass


class Tone(NamedTuple):
    amplitude: float
    phase: float
    offset: float


def _array(values, name, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if np.iscomplexobj(array) and not complex_ok:
        raise MeasureError(f"{name} must be real")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or inf")
    return array


def to_db(values, name="gain"):
    magnitude = np.abs(_array(np.atleast_1d(values), name, complex_ok=True))
    if np.any(magnitude == 0):
        raise MeasureError(f"{name} is zero, so it has no value in dB")
    return 20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# gain

def gain(i_outp, i_outn, i_inp, i_inn):
    """Differential current gain, (I_OUTP - I_OUTN) / (I_INP - I_INN)."""
    arrays = [_array(np.atleast_1d(value), name, complex_ok=True)
              for value, name in ((i_outp, "i_outp"), (i_outn, "i_outn"),
                                  (i_inp, "i_inp"), (i_inn, "i_inn"))]
    if len({array.size for array in arrays}) != 1:
        raise MeasureError("the four currents differ in length")
    outp, outn, inp, inn = arrays
    source = inp - inn
    if np.any(np.abs(source) == 0):
        raise MeasureError("the differential input current is zero")
    return (outp - outn) / source


# ------------------------------------------------------------------------------
# gain law

class Window(NamedTuple):
    span_db: float
    first: int
    last: int


def range_db(control, gain_db, min_points=21, tolerance_db=1.5):
    """Largest gain span over a window that stays within tolerance of its line.

    The line is the least-squares fit of gain in dB against the control
    voltage. control must be strictly increasing.
    """
    x = _array(control, "control").astype(float)
    y = _array(gain_db, "gain_db").astype(float)
    count = y.size
    if x.size != count:
        raise MeasureError("control and gain differ in length")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("control values are not strictly increasing")
    if min_points < 2 or count < min_points:
        raise MeasureError(f"range_db needs at least {min_points} points, has {count}")

    # centred sums keep the closed-form line fit well conditioned
    x = x - x.mean()
    y = y - y.mean()
    best = None
    for first in range(count - min_points + 1):
        xs, ys = x[first:], y[first:]
        n = np.arange(1, xs.size + 1, dtype=float)
        sx, sy = np.cumsum(xs), np.cumsum(ys)
        sxx, sxy = np.cumsum(xs * xs), np.cumsum(xs * ys)
        # a one-point window divides by zero and is never used
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
        intercept = (sy - slope * sx) / n

        # row: window end, column: point
        residual = np.abs(ys[None, :] - (slope[:, None] * xs[None, :] + intercept[:, None]))
        residual[np.triu_indices(xs.size, 1)] = 0.0
        fits = residual.max(axis=1) <= tolerance_db
        fits[:min_points - 1] = False

        span = np.maximum.accumulate(ys) - np.minimum.accumulate(ys)
        span = np.where(fits, span, -1.0)
        end = int(np.argmax(span))
        if span[end] >= 0 and (best is None or span[end] > best.span_db):
            best = Window(float(span[end]), first, first + end)
    if best is None:
        raise MeasureError(
            f"no window of {min_points} points lies within {tolerance_db} dB of a line")
    return best


def monotonic(gain_db, step_db=0.001):
    """1 when no step lowers the gain by more than step_db, else 0."""
    values = _array(gain_db, "gain_db")
    if values.size < 2:
        raise MeasureError("monotonic needs at least two points")
    return int(np.all(np.diff(values) >= -step_db))


def worst(values, larger_is_worse=True):
    """The worst entry of a mapping of name to value, as (name, value)."""
    if not values:
        raise MeasureError("no values to choose the worst from")
    pick = max if larger_is_worse else min
    name = pick(values, key=values.get)
    return name, values[name]


# ------------------------------------------------------------------------------
# tones on the transient grid

def _record(time, signal):
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, signal


def _window(time, signal, frequency, start, stop, harmonics):
    """Samples of one window, with edge values interpolated, and trapezoid weights."""
    time, signal = _record(time, signal)
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    if not start < stop:
        raise MeasureError(f"window {start:g}:{stop:g} is empty")

    period = 1 / frequency
    slack = 1e-6 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:g}:{stop:g} lies outside the data {time[0]:g}:{time[-1]:g}")
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 0.01:
        raise MeasureError(f"window {start:g}:{stop:g} holds {periods:.4f} periods, not a whole number")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    step = np.diff(grid)
    limit = period / (4 * harmonics)
    if step.max() > limit * (1 + 1e-6):
        raise MeasureError(
            f"time step {step.max():.3g} s in window {start:g}:{stop:g} exceeds "
            f"{limit:.3g} s, too coarse for harmonic {harmonics}")
    weight = np.zeros(grid.size)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    return grid, values, weight


def _fit(time, signal, frequency, start, stop, harmonics):
    """Weighted least squares of offset and harmonics 1..N over a window.

    Returns the complex amplitudes (a - jb for a cos + b sin) of each harmonic,
    the offset and the rms of what the fit leaves.
    """
    grid, values, weight = _window(time, signal, frequency, start, stop, harmonics)

    # Phase runs from the window start to keep the basis well conditioned far
    # from t = 0, and is moved back to absolute time at the end.
    angle = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    scale = np.max(np.abs(values)) or 1.0
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values / scale * root, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"window {start:g}:{stop:g} has too few points for {harmonics} harmonics")
    solution *= scale
    residual = values - basis @ solution
    rms = math.sqrt(np.sum(weight * residual ** 2) / np.sum(weight))

    shift = np.exp(-2j * np.pi * frequency * start * np.arange(1, harmonics + 1))
    phasors = (solution[1::2] - 1j * solution[2::2]) * shift
    return phasors, float(solution[0]), rms


def tone(time, signal, frequency, start, stop):
    """Amplitude, phase and offset of one frequency over a window.

    The signal is read as offset + amplitude * cos(2 pi f t + phase), with t the
    absolute time of the record.
    """
    phasors, offset, rms = _fit(time, signal, frequency, start, stop, 1)
    amplitude = float(abs(phasors[0]))
    if amplitude <= rms:
        raise MeasureError(
            f"no tone at {frequency:g} Hz in {start:g}:{stop:g} "
            f"(amplitude {amplitude:.3g}, residual rms {rms:.3g})")
    return Tone(amplitude, float(np.angle(phasors[0])), offset)


def thd(time, signal, frequency, start, stop, harmonics=9):
    """THD in percent over harmonics 2..N, and the fundamental amplitude.

    Every harmonic is fitted together with the offset, so the grid need not be
    uniform.
    """
    if harmonics < 2:
        raise MeasureError("thd needs at least the second harmonic")
    phasors, _, rms = _fit(time, signal, frequency, start, stop, harmonics)
    amplitudes = np.abs(phasors)
    fundamental = float(amplitudes[0])
    if fundamental <= rms:
        raise MeasureError(
            f"no fundamental at {frequency:g} Hz in {start:g}:{stop:g} "
            f"(amplitude {fundamental:.3g}, residual rms {rms:.3g})")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental), fundamental


# ------------------------------------------------------------------------------
# wake-up

def rising_edge(time, level, threshold):
    """Time of the first crossing of threshold, which must be a rising one."""
    time = _array(time, "time")
    level = _array(level, "en")
    if time.size != level.size:
        raise MeasureError("time and en differ in length")
    above = level >= threshold
    if above[0]:
        raise MeasureError(
            f"EN starts at {level[0]:.3g} V, above {threshold:.3g} V, so it has no rising edge")
    crossed = np.flatnonzero(above)
    if crossed.size == 0:
        raise MeasureError(f"EN never reaches {threshold:.3g} V")
    index = crossed[0]
    low, high = level[index - 1], level[index]
    return float(time[index - 1] + (threshold - low) / (high - low) * (time[index] - time[index - 1]))


def half_period_peaks(time, signal, start, half, count):
    """Largest |signal| in each of count half periods from start."""
    peaks = np.empty(count)
    magnitude = np.abs(signal)
    for index in range(count):
        low = start + index * half
        high = low + half
        inside = (time > low) & (time < high)
        ends = np.interp([low, high], time, signal)
        peaks[index] = max(magnitude[inside].max(initial=0.0), np.abs(ends).max())
    return peaks


def falling_edge(time, level, threshold, after):
    """Time of the first falling crossing of threshold after the given time."""
    time = _array(time, "time")
    level = _array(level, "en")
    if time.size != level.size:
        raise MeasureError("time and en differ in length")
    below = (level < threshold) & (time > after)
    crossed = np.flatnonzero(below)
    if crossed.size == 0:
        raise MeasureError(f"EN never falls below {threshold:.3g} V after {after:.3g} s")
    index = crossed[0]
    high, low = level[index - 1], level[index]
    return float(time[index - 1] + (high - threshold) / (high - low) * (time[index] - time[index - 1]))


def settle_ns(time, signal, frequency, start, final_periods=10, band_db=1.0):
    """Time from start to the half period from which the tone is settled.

    Half periods are counted from start. The final amplitude is the mean of
    the half-period peaks over the last final_periods of the record. The
    result is the start of the first half period from which every peak lies
    within band_db of that amplitude. Peaks are taken about the settled DC
    level, so an output offset is not read as an unsettled tone.
    """
    time, signal = _record(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.3g} s lies outside the record")

    period = 1 / frequency
    half = period / 2
    count = int(math.floor((time[-1] - start) / half + 1e-6))
    last = 2 * final_periods
    if count < last + 1:
        raise MeasureError(
            f"record ends {1e9 * (time[-1] - start):.1f} ns after the event, too short "
            f"for {final_periods} periods of final amplitude after it")
    step = np.diff(time[max(np.searchsorted(time, start) - 1, 0):]).max()
    if step > period / 20 * (1 + 1e-6):
        raise MeasureError(f"time step {step:.3g} s after the event is too coarse for half-period peaks")

    # absent tone, settled offset
    settled = tone(time, signal, frequency, start + (count - last) * half, start + count * half)

    peaks = half_period_peaks(time, signal - settled.offset, start, half, count)
    final = float(peaks[-last:].mean())
    if not final > 0:
        raise MeasureError("final amplitude is zero")
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(peaks / final)
    unsettled = np.flatnonzero(~(np.abs(level) <= band_db))
    first = int(unsettled[-1]) + 1 if unsettled.size else 0
    if first > count - last:
        raise MeasureError(
            f"tone is not within {band_db} dB of its final amplitude over the last {final_periods} periods")
    return first * half * 1e9


def _crossings(time, level, threshold, name):
    """Each crossing of threshold as (time, rising), interpolated."""
    time = _array(time, "time")
    level = _array(level, name)
    if time.size != level.size:
        raise MeasureError(f"time and {name} differ in length")
    above = level >= threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        low, high = level[index], level[index + 1]
        at = float(time[index] + (threshold - low) / (high - low) * (time[index + 1] - time[index]))
        found.append((at, high > low))
    return found


def edges(time, level, threshold):
    """Times of the rising and of the falling crossings of threshold."""
    found = _crossings(time, level, threshold, "en")
    return [at for at, up in found if up], [at for at, up in found if not up]


def quadrature_envelope(pair, frequency, start, final_periods):
    """Envelope of a tone from two records whose tones lie 90 deg apart.

    pair holds (time, signal) for each record. Each signal loses its settled
    offset, and the envelope is sqrt(y0^2 + y90^2) on a grid of 200 points a
    period from start. The final amplitude is the envelope's mean over the
    last final_periods of the shorter record. Returns the grid, the envelope
    and the final window's start and amplitude.
    """
    if len(pair) != 2:
        raise MeasureError("the envelope needs two records")
    records = [_record(time, signal) for time, signal in pair]
    period = 1 / frequency
    end = min(time[-1] for time, _ in records)
    final_start = end - final_periods * period
    if not records[0][0][0] <= start < final_start:
        raise MeasureError(
            f"record ends {1e9 * (end - start):.1f} ns after the event, too short "
            f"for {final_periods} periods of final amplitude after it")

    tones = []
    for time, signal in records:
        step = np.diff(time[max(np.searchsorted(time, start) - 1, 0):]).max()
        if step > period / 20 * (1 + 1e-6):
            raise MeasureError(f"time step {step:.3g} s after the event is too coarse for the envelope")
        tones.append(tone(time, signal, frequency, final_start, end))
    apart = abs(math.remainder(tones[1].phase - tones[0].phase, 2 * math.pi))
    if abs(apart - math.pi / 2) > math.radians(10):
        raise MeasureError(
            f"the two tones lie {math.degrees(apart):.1f} deg apart in the final window, not 90 deg")

    grid = np.arange(start, end, period / 200)
    parts = [np.interp(grid, time, signal) - settled.offset
             for (time, signal), settled in zip(records, tones)]
    envelope = np.hypot(*parts)
    final = float(envelope[grid >= final_start].mean())
    if not final > 0:
        raise MeasureError("final amplitude is zero")
    return grid, envelope, final_start, final


def envelope_settle_ns(pair, frequency, start, final_periods=5, band_db=1.0, stop=None):
    """Time from start to the last instant at which the envelope lies outside band_db.

    The envelope is read up to 10 ns before stop, or up to the final window
    when stop is None, and must lie inside the band over the final window and
    over the 50 ns before that end.
    """
    grid, envelope, final_start, final = quadrature_envelope(pair, frequency, start, final_periods)
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(envelope / final)) - band_db
    tail = grid >= final_start
    if np.any(error[tail] > 0):
        raise MeasureError(
            f"tone is not within {band_db} dB of its final amplitude over the last {final_periods} periods")
    if stop is not None:
        end = stop - 10e-9
        if not start < end - 50e-9 <= final_start:
            raise MeasureError(f"EN falls {1e9 * (stop - start):.1f} ns after the event, too soon to read it")
        if np.any(error[(grid >= end - 50e-9) & (grid < end)] > 0):
            raise MeasureError(f"tone is not within {band_db} dB in the 50 ns before EN falls again")
        error = error[grid < end]
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    low, high = error[index], error[index + 1]
    at = grid[index] + low / (low - high) * (grid[index + 1] - grid[index])
    return float(at - start) * 1e9


def wake_ns(pair, en_pair, frequency, vdd, final_periods=5, band_db=1.0):
    """Time from the 50% point of the first rising EN edge to a settled envelope.

    en_pair holds (time, en) for each record of the pair, whose edges must
    agree within 1 ns.
    """
    edges_found = [rising_edge(time, en, vdd / 2) for time, en in en_pair]
    if abs(edges_found[1] - edges_found[0]) > 1e-9:
        raise MeasureError("the EN edges of the two records differ")
    return envelope_settle_ns(pair, frequency, edges_found[0], final_periods, band_db)


def crossing(time, level, threshold):
    """Time of the first crossing of threshold, either way, after the start."""
    found = _crossings(time, level, threshold, "level")
    if not found:
        raise MeasureError(f"the level never crosses {threshold:.4g}")
    return found[0][0]


def node_settle_ns(time, level, start, tolerance, final_window):
    """Time from start after which a node stays within tolerance of its final value.

    The final value is the mean over the last final_window seconds of the
    record, which must begin after start.
    """
    time, level = _record(time, level)
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")
    if not time[0] <= start < time[-1] - final_window:
        raise MeasureError("the final window does not lie after the start")
    tail = time >= time[-1] - final_window
    final = float(level[tail].mean())
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(level - final) > tolerance))
    if outside.size == 0:
        return 0.0, final
    index = outside[-1]
    if time[index] >= time[-1] - final_window:
        raise MeasureError(f"the node is not within {tolerance:.3g} of its final value {final:.4g} at the end")
    return float(time[index + 1] - start) * 1e9, final


# ------------------------------------------------------------------------------
# frequency response

def _response(frequency, gain_values):
    frequency = _array(frequency, "frequency", complex_ok=True)
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise MeasureError("frequency has an imaginary part")
        frequency = frequency.real
    level = to_db(gain_values)
    if frequency.size != level.size or frequency.size < 2:
        raise MeasureError("frequency and gain differ in length or hold one point")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    return frequency, level


def bw_hz(frequency, gain_values, drop_db=3.0):
    """First frequency where |gain| is drop_db below its lowest-frequency value.

    The crossing is interpolated linearly in dB against log f.
    """
    frequency, level = _response(frequency, gain_values)
    target = level[0] - drop_db
    below = np.flatnonzero(level <= target)
    if below.size == 0:
        raise MeasureError(f"gain does not fall {drop_db} dB by {frequency[-1]:g} Hz")
    index = below[0]
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(low + fraction * (high - low)))


def peaking_db(frequency, gain_values):
    """Largest rise of |gain| over its lowest-frequency value, in dB."""
    _, level = _response(frequency, gain_values)
    return float(level.max() - level[0])


def level_db(frequency, gain_values, at):
    """|gain| in dB at one frequency inside the sweep, linear in dB against log f."""
    frequency, level = _response(frequency, gain_values)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), level))


def loss_db(frequency, gain_values, at, reference):
    """Drop of |gain| at one frequency below its value at the reference, in dB."""
    return level_db(frequency, gain_values, reference) - level_db(frequency, gain_values, at)


def peak_db(frequency, gain_values, reference):
    """Largest rise of |gain| over its value at the reference, at or above it, in dB."""
    base = level_db(frequency, gain_values, reference)
    frequency, level = _response(frequency, gain_values)
    above = level[frequency >= reference]
    return float(max(above.max(initial=base) - base, 0.0))
