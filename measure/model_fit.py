# ======================================================================
# model_fit.py: block figures to parameters of the algmix model
# ======================================================================

import math
import re

import numpy as np
from scipy.optimize import least_squares

from .runlog import MeasureError

RF_HZ = 2.44e9
LO_HZ = 2.30e9
IF_HZ = 140e6
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


# ----------------------------------------------------------------------
# Logs and waveforms
# ----------------------------------------------------------------------

def tagged(text, tag, count=None):
    """The numbers on each echoed line that starts with tag, in run order."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"unreadable '{tag}' line: {line.strip()}") from None
        if not values or not all(map(math.isfinite, values)):
            raise MeasureError(f"'{tag}' line without finite values: {line.strip()}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"no '{tag}' line in the log")
    if count is not None and len(rows) != count:
        raise MeasureError(f"{len(rows)} '{tag}' lines, not {count}")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"'{tag}' lines of unequal length")
    return rows


def waveforms(path, columns):
    """Time and the named columns of a wrdata file with vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"unreadable waveform file {path}: {error}") from None
    if not header or header[0] != "time" or data.shape[1] != len(header):
        raise MeasureError(f"{path} has no time column or a garbled header")
    if len(data) < 16 or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds no usable run")
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks {missing[0]}")
    return data[:, 0], [data[:, header.index(name.lower())] for name in columns]


def tones(time, signal, frequencies, start, stop):
    """Complex amplitudes of the given tones over [start, stop], fitted with an offset."""
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    if inside.sum() < 4 * len(frequencies) + 8:
        raise MeasureError("too few points in the window")
    # the samples are uneven, so each one is weighted by the time it stands for
    span = time[inside]
    weight = np.sqrt(np.gradient(span))
    columns = [np.ones_like(span)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * span), np.sin(2 * np.pi * frequency * span)]
    basis = np.array(columns).T * weight[:, None]
    fit, *_ = np.linalg.lstsq(basis, signal[inside] * weight, rcond=None)
    return np.array([complex(fit[1 + 2 * k], -fit[2 + 2 * k]) for k in range(len(frequencies))])


def plateaus(time, level, shortest):
    """(start, stop, level) of each stretch where a stepped amplitude holds still."""
    scale = np.max(np.abs(level))
    if scale <= 0:
        raise MeasureError("the stimulus amplitude is zero throughout")
    moving = np.abs(np.diff(level)) > 1e-6 * scale
    found, first = [], 0
    for index in list(np.nonzero(moving)[0]) + [len(level) - 1]:
        if time[index] - time[first] >= shortest:
            found.append((time[first], time[index], float(np.median(level[first:index + 1]))))
        first = index + 1
    if not found:
        raise MeasureError("no step of the stimulus lasts long enough")
    return found


def time_fraction(time, condition, start, stop):
    """Share of [start, stop] over which a sampled condition holds."""
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 8:
        raise MeasureError("no samples in the window")
    return float(np.trapezoid(condition[inside].astype(float), time[inside]) / (time[inside][-1] - time[inside][0]))


def mean_over(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 8:
        raise MeasureError("no samples in the window")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------

def commutation(switched, static):
    """IF current out of the running quad per RF current out of the held quad, for one input current.

    Ideal square-wave switching gives 2/pi.
    """
    if switched <= 0 or static <= 0:
        raise MeasureError("the quad passes no current")
    ratio = switched / static
    if not 0.3 < ratio < 1:
        raise MeasureError(f"commutation gain {ratio:.3f} is outside 0.3 to 1: the quad does not switch")
    return ratio


def parallel_rc(impedance, frequency):
    """Resistance and capacitance whose parallel impedance is the given one."""
    admittance = 1 / complex(impedance)
    if admittance.real <= 0:
        raise MeasureError(f"impedance {impedance:.4g} has no positive real part")
    return 1 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * frequency)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------

_ANGLE = np.linspace(0, np.pi, 257)


def tanh_gain(drive, knee=0.0):
    """Fundamental gain of tanh(x + knee x^3) for x = drive sin(wt), relative to small signal."""
    drive = np.atleast_1d(np.asarray(drive, float))
    result = np.ones_like(drive)
    large = drive > 1e-6
    inner = np.outer(drive[large], np.sin(_ANGLE))
    shape = np.tanh(inner + knee * inner ** 3) * np.sin(_ANGLE)
    result[large] = 2 / np.pi * np.trapezoid(shape, _ANGLE, axis=1) / drive[large]
    return result


def check_steps(amplitude, gain):
    amplitude, gain = np.asarray(amplitude, float), np.asarray(gain, float)
    if len(amplitude) < 3 or len(amplitude) != len(gain):
        raise MeasureError("need three or more steps of amplitude and gain")
    if np.any(amplitude <= 0) or np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise MeasureError("amplitudes and gains must be positive")
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("amplitude steps must rise")
    if gain[-1] >= gain[0]:
        raise MeasureError("the gain does not fall over the steps")
    return amplitude, gain


def tanh_limit(amplitude, gain):
    """Small-signal gain and input limit x_sat of y = g x_sat tanh(x / x_sat) through stepped tones."""
    amplitude, gain = check_steps(amplitude, gain)

    def error(params):
        small, limit = np.exp(params)
        return np.log(small * tanh_gain(amplitude / limit)) - np.log(gain)

    start = np.log([gain[0], amplitude[-1]])
    fit = least_squares(error, start, x_scale=1.0)
    if not fit.success:
        raise MeasureError("the compression fit did not converge")
    small, limit = np.exp(fit.x)
    return float(small), float(limit)


def knee_limit(amplitude, gain, intercept):
    """Limit x_sat and knee of y = g x_sat tanh(u + knee u^3), u = x / x_sat, with a given two-tone intercept.

    The intercept (input amplitude) fixes the cubic term, (1/3 - knee) / x_sat^2 = 4 / (3 intercept^2),
    and the stepped tones fix x_sat. A knee of 0 is a plain tanh, and 1/3 leaves no cubic term.
    """
    amplitude, gain = check_steps(amplitude, gain)
    if not intercept > 0:
        raise MeasureError("the two-tone intercept is not positive")
    cubic = 4 / (3 * intercept ** 2)
    # a negative knee would fold the curve back, so x_sat stops where the knee reaches 0
    widest = math.sqrt(1 / (3 * cubic))

    def knee(limit):
        return max(1 / 3 - cubic * limit ** 2, 0.0)

    def error(params):
        small, limit = np.exp(params)
        return np.log(small * tanh_gain(amplitude / limit, knee(limit))) - np.log(gain)

    start = np.log([gain[0], min(amplitude[-1], 0.9 * widest)])
    fit = least_squares(error, start, bounds=([-np.inf, -np.inf], [np.inf, math.log(widest)]))
    if not fit.success:
        raise MeasureError("the compression fit did not converge")
    _, limit = np.exp(fit.x)
    return float(limit), float(knee(limit)), float(np.max(np.abs(fit.fun)) * 20 / math.log(10))


# ----------------------------------------------------------------------
# VGA output
# ----------------------------------------------------------------------

def softplus(x):
    return np.logaddexp(0, x)


def output_conductance(control, g_fix, k_tri, v_on, v_soft):
    """Fixed load plus triode pMOS, which turns on as vctl falls below v_on."""
    return g_fix + k_tri * v_soft * softplus((v_on - np.asarray(control, float)) / v_soft)


def fit_output_conductance(control, conductance):
    """g_fix, k_tri, v_on and v_soft from the conductance over vctl."""
    control, conductance = np.asarray(control, float), np.asarray(conductance, float)
    if len(control) < 5 or len(control) != len(conductance):
        raise MeasureError("need five or more vctl points")
    if np.any(conductance <= 0):
        raise MeasureError("an output conductance is not positive")
    order = np.argsort(control)
    control, conductance = control[order], conductance[order]
    if conductance[0] <= conductance[-1]:
        raise MeasureError("the output conductance does not rise as vctl falls")
    g_fix = conductance[-1]
    slope = (conductance[1] - conductance[0]) / (control[1] - control[0])
    guess = [g_fix, max(-slope, 1e-6), control[len(control) // 2], 0.05]

    def error(params):
        return output_conductance(control, *params) / conductance - 1

    fit = least_squares(error, guess, bounds=([0, 0, -2, 1e-3], [np.inf, np.inf, 4, 1]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.1:
        raise MeasureError("the output conductance does not follow a triode load")
    return tuple(float(value) for value in fit.x)


# ----------------------------------------------------------------------
# Noise and linearity
# ----------------------------------------------------------------------

def input_noise_psd(noise_factor, pin_admittance):
    """Noise voltage density at the pin that adds noise_factor - 1 to a 50 ohm source at 290 K."""
    if noise_factor < 1:
        raise MeasureError(f"noise factor {noise_factor} is below 1")
    impedance = 1 / complex(pin_admittance)
    divider = abs(impedance / (impedance + SOURCE_OHMS))
    return (noise_factor - 1) * 4 * BOLTZMANN * T0 * SOURCE_OHMS * divider ** 2


def available_dbm(emf_peak):
    """Available power of a sine of this EMF behind 50 ohm."""
    if emf_peak <= 0:
        raise MeasureError("the source amplitude is not positive")
    return 10 * math.log10(emf_peak ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def iip3_dbm(input_dbm, fundamentals, products):
    """Input intercept from the two output tones and the two third-order products."""
    levels = np.abs(np.asarray(fundamentals, complex))
    spurs = np.abs(np.asarray(products, complex))
    if len(levels) != 2 or len(spurs) != 2 or np.any(levels <= 0) or np.any(spurs <= 0):
        raise MeasureError("need two tones and two third-order products, all above zero")
    ratio_db = np.mean(20 * np.log10(levels)) - np.mean(20 * np.log10(spurs))
    if ratio_db < 20:
        raise MeasureError(f"third-order products only {ratio_db:.1f} dB below the tones: not a small-signal test")
    return input_dbm + ratio_db / 2


def model_card(name, module, parameters):
    """A .model line with one parameter to a continuation line."""
    lines = [f".model {name} {module}"]
    for key, value in parameters.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", key) or not math.isfinite(value):
            raise MeasureError(f"model parameter {key} = {value} cannot be written")
        lines.append(f"+ {key:<11} = {value:.8g}")
    return "\n".join(lines) + "\n"
