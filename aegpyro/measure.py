import math

import numpy as np

from aegpyro import MeasurementError

EDGE_TOLERANCE = 1e-9  # relative, covers the print precision of wrdata at the ends of a sweep
UNWRAP_STEP_DEG = 90.0


# INPUT CHECKS

def _scale(x, name="scale", positive=False):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MeasurementError(f"{name} needs at least two points")
    if not np.all(np.isfinite(x)):
        raise MeasurementError(f"{name} holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name} does not increase")
    if positive and x[0] <= 0:
        raise MeasurementError(f"{name} must be positive for a logarithmic scale")
    return x


def _samples(x, y, name="data"):
    y = np.asarray(y)
    if y.shape != x.shape:
        raise MeasurementError(f"{name} has {y.size} points, the scale has {x.size}")
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return y


def _inside(x, x0, name="point"):
    x0 = float(x0)
    if not math.isfinite(x0):
        raise MeasurementError(f"{name} {x0} is not finite")
    low, high = x[0], x[-1]
    slack = EDGE_TOLERANCE * max(abs(low), abs(high))
    if x0 < low:
        if x0 < low - slack:
            raise MeasurementError(f"{name} {x0:g} is below the data, which start at {low:g}")
        return low
    if x0 > high:
        if x0 > high + slack:
            raise MeasurementError(f"{name} {x0:g} is above the data, which end at {high:g}")
        return high
    return x0


# INTERPOLATION

def value_at(x, y, x0, log=False):
    """Interpolate y at x0, failing outside the data.

    With log set, x is taken on a log scale, and so is y when it is positive (log-log)
    or complex (log magnitude and unwrapped phase). A real y that reaches zero or below
    is interpolated linearly against log x.
    """
    x = _scale(x, positive=log)
    y = _samples(x, y)
    x0 = _inside(x, x0)
    if not log:
        if np.iscomplexobj(y):
            return complex(np.interp(x0, x, y.real), np.interp(x0, x, y.imag))
        return float(np.interp(x0, x, y))

    position = math.log(x0)
    logx = np.log(x)
    if np.iscomplexobj(y):
        magnitude = np.abs(y)
        if np.any(magnitude == 0):
            raise MeasurementError("complex data reach zero, no log interpolation")
        level = np.interp(position, logx, np.log(magnitude))
        angle = np.interp(position, logx, np.unwrap(np.angle(y)))
        return complex(math.exp(level) * complex(math.cos(angle), math.sin(angle)))
    if np.all(y > 0):
        return float(math.exp(np.interp(position, logx, np.log(y))))
    return float(np.interp(position, logx, y))


# FREQUENCY RESPONSE

def bandwidth_3db(freq, mag, ref_freq=100.0):
    """First frequency above ref_freq where |mag| falls to |mag(ref_freq)|/sqrt(2)."""
    freq = _scale(freq, "frequency", positive=True)
    mag = np.abs(_samples(freq, mag, "magnitude"))
    if np.any(mag <= 0):
        raise MeasurementError("magnitude reaches zero")
    ref = value_at(freq, mag, ref_freq, log=True)
    level = ref / math.sqrt(2.0)

    start = np.searchsorted(freq, ref_freq, side="right")
    f = np.concatenate(([ref_freq], freq[start:]))
    m = np.concatenate(([ref], mag[start:]))
    below = np.nonzero(m <= level)[0]
    if below.size == 0:
        raise MeasurementError(
            f"magnitude never falls 3 dB below its value at {ref_freq:g} Hz up to {freq[-1]:g} Hz")
    k = below[0]
    fraction = (math.log(level) - math.log(m[k - 1])) / (math.log(m[k]) - math.log(m[k - 1]))
    return float(math.exp(math.log(f[k - 1]) + fraction * (math.log(f[k]) - math.log(f[k - 1]))))


# LOOP GAIN

def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's double injection, positive at DC for negative feedback.

    The loop is broken by a 0 V probe source between nodes x and y, and a current source
    injects into x, the node on the probe's positive terminal. x may be either end of
    the break, but every feedback path must pass through the probe.

        Vprobe x y 0 ac 1
        Iinj 0 x 0 ac 0

    Run 1 (voltage injection) uses these values. Run 2 (current injection) swaps the AC
    magnitudes, for example with `alter vprobe acmag = 0` and `alter iinj acmag = 1`.
    Both magnitudes must be exactly 1 with zero phase because the formula assumes unit
    injection. Each run records vx = v(x) and ix = i(Vprobe), the current from x through
    the probe to y, on the same frequency grid (v1, i1 from run 1 and v2, i2 from run 2).
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape):
        raise MeasurementError("the two injection runs differ in length")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is singular at some frequency, check the injection sources")
    return gain


def crossings(freq, gain):
    """Every point where |T| crosses 1, as (frequency, phase margin in degrees).

    The phase is unwrapped from its value at the lowest frequency, taken in (-180, 180].
    The margin is 180 - |phase|, which is 180 + phase for the usual lagging loop and also
    counts a leading phase that approaches +180 deg.
    """
    freq = _scale(freq, "frequency", positive=True)
    gain = _samples(freq, np.asarray(gain, dtype=complex), "loop gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain reaches zero")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    found = []
    last = 0
    logf = np.log(freq)
    for k in range(freq.size):
        if level[k] == 0:
            found.append((float(freq[k]), float(phase[k])))
            last = k
        elif k + 1 < freq.size and level[k] * level[k + 1] < 0:
            fraction = level[k] / (level[k] - level[k + 1])
            found.append((float(math.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))),
                          float(phase[k] + fraction * (phase[k + 1] - phase[k]))))
            last = k + 1

    # Check the unwrap only up to the last crossing, because far above it |T| is tiny
    # and its phase can be numerical noise that does not affect the margin.
    jump = np.abs(np.diff(phase[:last + 1]))
    if jump.size and np.any(jump > UNWRAP_STEP_DEG):
        where = freq[int(np.argmax(jump))]
        raise MeasurementError(
            f"loop phase moves by {jump.max():.0f} deg between two points near {where:g} Hz, "
            "the sweep is too coarse to unwrap it")
    return [(f, 180.0 - abs(angle)) for f, angle in found]


def _worst_crossing(freq, gain):
    found = crossings(freq, gain)
    if not found:
        raise MeasurementError("|T| never crosses 1 in the sweep")
    index, _ = smallest([margin for _, margin in found])
    return found[index]


def phase_margin(freq, gain):
    """Smallest phase margin over every unity crossing of T, in degrees."""
    return _worst_crossing(freq, gain)[1]


def unity_gain_frequency(freq, gain):
    """Frequency of the unity crossing with the smallest phase margin."""
    return _worst_crossing(freq, gain)[0]


# NOISE

def _power_law(f1, f2, s1, s2, f):
    if s1 > 0 and s2 > 0:
        return s1 * math.exp(math.log(s2 / s1) * math.log(f / f1) / math.log(f2 / f1))
    return s1 + (s2 - s1) * (f - f1) / (f2 - f1)


def noise_rms(freq, density, f_lo, f_hi):
    """RMS of a noise density (per root hertz) from f_lo to f_hi.

    density squared is integrated as a power law between points (linearly where a
    point is zero), so a white or 1/f spectrum is exact on any grid.
    """
    freq = _scale(freq, "frequency", positive=True)
    density = _samples(freq, density, "noise density")
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasurementError("noise density must be real and not negative")
    if not f_lo < f_hi:
        raise MeasurementError(f"noise band {f_lo:g} to {f_hi:g} Hz is empty")
    f_lo = _inside(freq, f_lo, "band start")
    f_hi = _inside(freq, f_hi, "band end")
    power = np.asarray(density, dtype=float) ** 2

    def power_at(f):
        k = min(max(int(np.searchsorted(freq, f, side="right")) - 1, 0), freq.size - 2)
        return _power_law(freq[k], freq[k + 1], power[k], power[k + 1], f)

    inner = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate(([f_lo], freq[inner], [f_hi]))
    s = np.concatenate(([power_at(f_lo)], power[inner], [power_at(f_hi)]))

    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 > 0 and s2 > 0:
            span = math.log(f2 / f1)
            exponent = (math.log(s2 / s1) / span + 1.0) * span
            factor = math.expm1(exponent) / exponent if exponent != 0 else 1.0
            total += s1 * f1 * span * factor
        else:
            total += 0.5 * (s1 + s2) * (f2 - f1)
    return math.sqrt(total)


# TRANSIENT

def settle_error(t, v, t_at, v_final):
    """|v(t_at) - v_final|, v_final from an operating point and never from the record."""
    t = _scale(t, "time")
    v = _samples(t, v, "waveform")
    if np.iscomplexobj(v):
        raise MeasurementError("waveform must be real")
    if not math.isfinite(float(v_final)):
        raise MeasurementError("final value is not finite")
    if not t[0] <= t_at <= t[-1]:
        raise MeasurementError(f"sample time {t_at:g} s is outside the record, {t[0]:g} to {t[-1]:g} s")
    return abs(float(np.interp(t_at, t, v)) - float(v_final))


def _cubic_sinc(x):
    # (sin x - x cos x) / x**3, by its series where the direct form cancels
    small = np.abs(x) < 1e-2
    safe = np.where(small, 1.0, x)
    direct = (np.sin(safe) - safe * np.cos(safe)) / safe ** 3
    square = x * x
    series = 1.0 / 3.0 - square / 30.0 + square * square / 840.0
    return np.where(small, series, direct)


def fourier_amplitude(t, v, freq, t_start, periods):
    """Amplitude of the component of v at freq over whole periods from t_start.

    The waveform is taken as linear between samples and integrated exactly against
    the complex exponential, so any time grid can be used. The mean over the window
    is removed first.
    """
    t = _scale(t, "time")
    v = _samples(t, v, "waveform")
    if np.iscomplexobj(v):
        raise MeasurementError("waveform must be real")
    if not (math.isfinite(freq) and freq > 0):
        raise MeasurementError(f"frequency {freq} must be positive")
    if periods < 1 or periods != int(periods):
        raise MeasurementError(f"window must be a whole number of periods, not {periods}")
    duration = int(periods) / freq
    t_end = t_start + duration
    t_start = _inside(t, t_start, "window start")
    t_end = _inside(t, t_end, "window end")
    duration = t_end - t_start

    inner = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inner], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inner], [np.interp(t_end, t, v)]))
    values = values - np.trapezoid(values, times) / duration

    omega = 2.0 * math.pi * freq
    centre = 0.5 * (times[1:] + times[:-1])
    half = 0.5 * np.diff(times)
    middle = 0.5 * (values[1:] + values[:-1])
    slope = np.diff(values) / np.diff(times)
    x = omega * half
    segment = np.exp(-1j * omega * centre) * (
        middle * 2.0 * half * np.sinc(x / math.pi)
        - 1j * slope * 2.0 * omega * half ** 3 * _cubic_sinc(x))
    return float(2.0 * abs(segment.sum()) / duration)


def compression_pct(gain_small, gain_large):
    """Loss of gain at the large drive against the small drive, in percent."""
    if not (math.isfinite(gain_small) and gain_small > 0 and math.isfinite(gain_large)):
        raise MeasurementError(f"gains {gain_small}, {gain_large} cannot give a compression")
    return 100.0 * (1.0 - gain_large / gain_small)


# WORST CASE

def _entries(values):
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasurementError("no values to pick the worst from")
    for key, value in items:
        if not math.isfinite(value):
            raise MeasurementError(f"value for {key} is not finite")
    return items


def largest_deviation(values):
    """(key, value) with the largest magnitude, sign kept, from a dict or a sequence."""
    return max(_entries(values), key=lambda item: abs(item[1]))


def smallest(values):
    """(key, value) with the smallest value, from a dict or a sequence."""
    return min(_entries(values), key=lambda item: item[1])


def periodic_settle_time(t, v, period, start, band):
    """Time from start until v repeats itself one period later to within band, for good.

    The record must reach at least two periods past start. A record whose last comparable
    point is still outside the band has not settled, which is an error, not a figure.
    """
    t = _scale(t, "time")
    v = _samples(t, v, "waveform")
    if np.iscomplexobj(v):
        raise MeasurementError("waveform must be real")
    if not (period > 0 and band > 0):
        raise MeasurementError(f"period {period} and band {band} must be positive")
    _inside(t, start, "settling start")
    last = t[-1] - period
    if last < start + period:
        raise MeasurementError(f"record ends {t[-1] - start:g} s after {start:g} s, less than two periods")
    inner = (t >= start) & (t <= last)
    times = np.concatenate(([start], t[inner]))
    deviation = np.abs(np.interp(times + period, t, v) - np.interp(times, t, v))
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == times.size - 1:
        raise MeasurementError(f"waveform still differs by {deviation[-1]:g} from one period to the next at the end")
    return float(times[outside[-1] + 1] - start)
