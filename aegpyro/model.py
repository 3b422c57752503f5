import math

import numpy as np
from scipy.optimize import least_squares

from aegpyro import MeasurementError
from aegpyro.measure import crossings, value_at

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15
ELEMENTS = 6
UNITS = {"hi": 1.0, "lo": 10.0}
M_UNITS = 30.0
DAC_GAIN = 1.0 / (10 * 50 * 96)  # ibias 1/10, DAC reference 1/50, line 1/96
GSW_ON = 1e-6  # range switch in the model, far below a gigaohm network
LADDER_HZ = (50.0, 3e3)  # band of the network fit
WEIGHT_100HZ = 3.0


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + KELVIN)


# NETWORK

def ladder_admittance(freq, r_element, c_element, c_joint, elements=ELEMENTS, g_switch=GSW_ON):
    """Current into IN per volt at OUT of the model's network, IN held at ground.

    Each element is r_element in parallel with c_element. Every joint after an element,
    the last one too, has c_joint to ground, and the last joint reaches IN through g_switch.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    result = np.empty(freq.shape, dtype=complex)
    for index, f in enumerate(freq):
        s = 2j * math.pi * f
        y_element = 1.0 / r_element + s * c_element
        y_joint = s * c_joint
        matrix = np.zeros((elements, elements), dtype=complex)
        drive = np.zeros(elements, dtype=complex)
        for joint in range(elements):
            matrix[joint, joint] = y_element + y_joint
            if joint + 1 < elements:
                matrix[joint, joint] += y_element
                matrix[joint, joint + 1] = -y_element
                matrix[joint + 1, joint] = -y_element
        matrix[-1, -1] += g_switch
        drive[0] = y_element
        voltages = np.linalg.solve(matrix, drive)
        result[index] = g_switch * voltages[-1]
    return result


def fit_network(freq, admittance):
    """(r_element, c_element, c_joint) of the model's network from a measured admittance.

    The dc point (the lowest frequency) sets the resistance. The two capacitances are
    fitted to the complex admittance inside LADDER_HZ, with the 100 Hz point weighted up,
    because the channel's transimpedance is compared there.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size != admittance.size or freq.size < 4:
        raise MeasurementError("network admittance needs at least four points on one grid")
    if freq[0] > 1.0:
        raise MeasurementError(f"network sweep starts at {freq[0]:g} Hz, above 1 Hz, so no dc resistance")
    conductance = admittance[0].real
    if not conductance > 0:
        raise MeasurementError(f"network conductance at {freq[0]:g} Hz is {conductance:g} S, not positive")
    r_element = (1.0 / conductance - 1.0 / GSW_ON) / ELEMENTS
    if r_element <= 0:
        raise MeasurementError("network resistance is below the model's switch resistance")

    band = (freq >= LADDER_HZ[0]) & (freq <= LADDER_HZ[1])
    if np.count_nonzero(band) < 3:
        raise MeasurementError(f"fewer than three points between {LADDER_HZ[0]:g} and {LADDER_HZ[1]:g} Hz")
    f_band = freq[band]
    y_band = admittance[band]
    weight = np.where(np.isclose(f_band, 100.0, rtol=1e-6), WEIGHT_100HZ, 1.0)
    if not np.any(weight > 1):
        raise MeasurementError("the network sweep has no point at 100 Hz")
    c_scale = max(abs(y_band[-1].imag) / (2 * math.pi * f_band[-1]) * ELEMENTS, 1e-16)

    def residual(x):
        model = ladder_admittance(f_band, r_element, x[0] * c_scale, x[1] * c_scale)
        error = (model - y_band) / np.abs(y_band) * weight
        return np.concatenate((error.real, error.imag))

    fitted = least_squares(residual, x0=[1.0, 0.1], bounds=([0.0, 0.0], [np.inf, np.inf]), max_nfev=400)
    if not fitted.success:
        raise MeasurementError(f"network fit did not converge: {fitted.message}")
    return r_element, float(fitted.x[0] * c_scale), float(fitted.x[1] * c_scale)


def dac_base(code, conductance, code_alt, conductance_alt):
    """Base leg B of a network whose conductance goes as (B + code)."""
    ratio = conductance_alt / conductance
    if code_alt == code or not ratio > 0 or ratio == 1:
        raise MeasurementError(f"codes {code} and {code_alt} give conductances in ratio {ratio:g}")
    base = (code_alt - ratio * code) / (ratio - 1.0)
    if not 0 < base + min(code, code_alt):
        raise MeasurementError(f"base leg {base:g} from codes {code} and {code_alt} is not physical")
    return base


def element_gain(r_element, celsius, iref, base, code, units):
    """kel: element current per unit of the half against the replica's, from the element's resistance."""
    i0 = 2.0 * thermal_voltage(celsius) / r_element
    idac = iref * DAC_GAIN * (base + code)
    return i0 / (idac * units / M_UNITS)


def temperature_coefficient(points, celsius, relative=True):
    """Linear coefficient of a value about celsius, from {celsius: value}, least squares through value(celsius).

    Relative gives 1/K of the value at celsius, otherwise the slope is in the value's unit per kelvin.
    """
    if celsius not in points or len(points) < 2:
        raise MeasurementError("temperature fit needs the value at the fit temperature and at one other")
    if not all(math.isfinite(value) for value in points.values()):
        raise MeasurementError(f"temperature fit holds a value that is not finite: {points}")
    reference = points[celsius]
    if relative and reference == 0:
        raise MeasurementError(f"value 0 at {celsius:g} C gives no relative drift")
    offsets = np.array([t - celsius for t in points if t != celsius], dtype=float)
    changes = np.array([points[t] - reference for t in points if t != celsius])
    slope = float(np.dot(offsets, changes) / np.dot(offsets, offsets))
    return slope / reference if relative else slope


def leakage_fit(points, celsius):
    """(base, leak, rate) of I(T) = base + leak exp(rate (T - celsius)) through three {celsius: amperes}.

    Junction leakage rises faster than linearly, so the three points must rise and bend upwards.
    """
    if len(points) != 3 or celsius not in points:
        raise MeasurementError(f"leakage fit needs three temperatures, the fit's among them, not {sorted(points)}")
    (t1, f1), (t2, f2), (t3, f3) = sorted(points.items())
    if not all(math.isfinite(value) for value in (f1, f2, f3)):
        raise MeasurementError(f"leakage holds a value that is not finite: {points}")
    if not f1 < f2 < f3:
        raise MeasurementError(f"leakage {f1:.3g}, {f2:.3g}, {f3:.3g} A at {t1:g}, {t2:g}, {t3:g} C does not rise")
    wanted = (f3 - f2) / (f2 - f1)

    # the same ratio for exp(rate T), which grows with rate from (t3 - t2) / (t2 - t1)
    def bend(rate):
        return math.expm1(rate * (t3 - t2)) / -math.expm1(-rate * (t2 - t1))

    low, high = 1e-6, 1.0
    if not wanted > bend(low):
        raise MeasurementError(f"leakage {f1:.3g}, {f2:.3g}, {f3:.3g} A does not bend upwards, so no exponential fits")
    while bend(high) < wanted:
        high *= 2
        if high > 10:
            raise MeasurementError("leakage rises faster than the fit can place")
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if bend(middle) < wanted else (low, middle)
    rate = 0.5 * (low + high)
    leak = (f3 - f2) / (math.exp(rate * (t3 - celsius)) - math.exp(rate * (t2 - celsius)))
    return points[celsius] - leak, leak, rate


# AMPLIFIER

def dominant_pole(freq, gain):
    """(a0, fp1) of an amplifier from its dc gain and its gain at 100 Hz."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    a0 = abs(gain[0])
    if freq[0] > 1.0 or not a0 > 1:
        raise MeasurementError(f"amplifier gain {a0:g} at {freq[0]:g} Hz is no open-loop dc gain")
    a100 = abs(value_at(freq, gain, 100.0, log=True))
    ratio = a0 / a100
    if not ratio > 1.0 + 1e-9:
        raise MeasurementError("amplifier gain does not fall between dc and 100 Hz, no dominant pole below it")
    return a0, 100.0 / math.sqrt(ratio * ratio - 1.0)


def fit_amplifier(freq, gain):
    """(a0, fp1, fp2) of a two-pole amplifier with the measured dc gain, gain at 100 Hz and phase margin."""
    a0, fp1 = dominant_pole(freq, gain)
    found = crossings(freq, gain)
    if len(found) != 1:
        raise MeasurementError(f"amplifier gain crosses unity {len(found)} times, expected once")
    ugf, margin = found[0]
    second = math.radians(90.0 - margin) - math.atan(ugf / fp1) + math.pi / 2
    if second >= math.pi / 2:
        raise MeasurementError(f"amplifier phase margin {margin:.3g} deg at {ugf:g} Hz is beyond two poles")
    fp2 = ugf / math.tan(second) if second > 1e-6 else 1e12
    return a0, fp1, fp2


# COLUMN BUFFER AND CLAMP

def exponential_onset(v1, i1, v2, i2, current, celsius):
    """(onset voltage at current, slope factor n) of I = current exp((V - onset) / (n Ut))."""
    if not (i1 > 0 and i2 > 0) or i1 == i2 or v1 == v2:
        raise MeasurementError(f"clamp currents {i1:g} A and {i2:g} A at {v1:g} V and {v2:g} V give no slope")
    slope = (v2 - v1) / math.log(i2 / i1)
    if slope <= 0:
        raise MeasurementError("clamp current falls as its voltage rises")
    return v1 - slope * math.log(i1 / current), slope / thermal_voltage(celsius)


# CARD

def card(name, parameters):
    """A .model line for the OSDI model, one parameter a continuation line."""
    lines = [f".model {name} aegpyrochannel"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {key} is {value}")
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines) + "\n"
