# ============================================================================
# measure.py
# Figures computed from bench results
# ============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tables written by ngspice
# ----------------------------------------------------------------------------

def table(path, columns):
    """A wrdata table with exactly columns columns and two or more rows."""
    try:
        values = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[1] != columns or values.shape[0] < 2:
        raise MeasureError(f"{path} has {values.shape[1]} columns and {values.shape[0]} rows, not {columns} columns")
    return values


# ----------------------------------------------------------------------------
# Residual offset
# ----------------------------------------------------------------------------

def offset_and_gain(level_zero, hold_zero, level_step, hold_step, step):
    """Input-referred offset (signed, volts) and gain from two measurements.

    Each measurement gives the held reset level and the held end of its
    window, as the ADC samples them. The second one has step volts more at
    the input.
    """
    ramp_zero = hold_zero - level_zero
    ramp_step = hold_step - level_step
    if step == 0:
        raise MeasureError("the gain step is zero")
    gain = (ramp_step - ramp_zero) / step
    if not gain > 0:
        raise MeasureError(f"the gain came out as {gain:.4g}, not positive")
    return ramp_zero / gain, gain


def code_from_bits(voltages, supply):
    """Code from bit voltages, most significant bit first."""
    code = 0
    for volts in voltages:
        if 0.3 * supply < volts < 0.7 * supply:
            raise MeasureError(f"a code bit sits at {volts:.3g} V, between levels")
        code = 2 * code + (volts > 0.5 * supply)
    return code


def cycles(start, done, period):
    if not done > start:
        raise MeasureError("done does not follow start")
    return (done - start) / period


# ----------------------------------------------------------------------------
# Noise over a window
# ----------------------------------------------------------------------------

def window_weight(frequency, window):
    """Power weighting of a charge integration over window seconds: sinc squared."""
    return np.sinc(np.asarray(frequency) * window) ** 2


def window_noise(frequency, density, window):
    """Rms of input noise density (V/rtHz) seen by an integration over window.

    An integration of v over T, divided by T, has the transfer
    |sin(pi f T) / (pi f T)|, so the variance is the integral of the density
    squared times sinc squared.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("noise needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise frequencies must rise and densities be finite")
    power = density ** 2 * window_weight(frequency, window)
    return math.sqrt(np.trapezoid(power, frequency))


def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise MeasureError("noise needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(frequency <= 0):
        raise MeasureError("noise frequencies must be positive and rise, and densities be finite")
    return frequency, density


def with_corner(frequency, density, corner):
    """The spectrum with a point added at corner, interpolated on log scales."""
    frequency, density = checked_spectrum(frequency, density)
    if not frequency[0] < corner < frequency[-1]:
        raise MeasureError(f"the corner {corner:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(np.isclose(frequency, corner, rtol=1e-9, atol=0)):
        return frequency, density
    index = np.searchsorted(frequency, corner)
    share = math.log(corner / frequency[index - 1]) / math.log(frequency[index] / frequency[index - 1])
    low, high = np.log(np.maximum(density[index - 1:index + 1], 1e-300))
    value = math.exp(low + share * (high - low))
    return np.insert(frequency, index, corner), np.insert(density, index, value)


def window_noise_split(frequency, density, window, corner):
    """Window noise below and above corner (Hz), whose squares add to the whole."""
    frequency, density = with_corner(frequency, density, corner)
    below = frequency <= corner
    above = frequency >= corner
    return (window_noise(frequency[below], density[below], window),
            window_noise(frequency[above], density[above], window))


def white_and_flicker(frequency, density, window, band=(1e4, 1e6)):
    """White floor (V/rtHz), and the white and flicker shares of the window noise.

    The floor is the lowest density within band, taken as white over the
    whole run, and the flicker share is what the floor leaves of the total.
    """
    frequency, density = checked_spectrum(frequency, density)
    flat = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(flat) < 2:
        raise MeasureError(f"the noise run has under two points from {band[0]:g} to {band[1]:g} Hz")
    floor = float(np.min(density[flat]))
    total = window_noise(frequency, density, window)
    white = min(window_noise(frequency, np.full_like(density, floor), window), total)
    return floor, white, math.sqrt(total ** 2 - white ** 2)


def difference_weight(frequency, interval):
    """Power weighting of the difference of two samples interval seconds apart."""
    return 4 * np.sin(np.pi * np.asarray(frequency) * interval) ** 2


def sampled_difference_noise(frequency, density, interval):
    """Rms of x(t + interval) - x(t) for a stationary x of the given density.

    This is the noise that a stored level and a later sample of the same
    node leave in their difference, as auto-zero and the ADC's two samples do.
    """
    frequency, density = checked_spectrum(frequency, density)
    if not interval > 0:
        raise MeasureError("the sampling interval must be positive")

    # A .noise run of 20 points a decade cannot follow the weight's ripple
    # above about 1 / interval, so each step takes the weight's exact mean
    # over its span and the mean of the two powers at its ends.
    low, high = frequency[:-1], frequency[1:]
    weight = 2 * (high - low) - (np.sin(2 * np.pi * high * interval)
                                 - np.sin(2 * np.pi * low * interval)) / (np.pi * interval)
    power = (density[:-1] ** 2 + density[1:] ** 2) / 2
    return math.sqrt(np.sum(power * weight))


def root_sum_square(*values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("a root-sum-square needs finite shares of zero or more")
    return math.sqrt(np.sum(values ** 2))


# ----------------------------------------------------------------------------
# Nonlinearity
# ----------------------------------------------------------------------------

def best_line(inputs, outputs):
    """Slope and intercept of the least-squares line, and each point's deviation from it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.shape != outputs.shape:
        raise MeasureError("nonlinearity needs three or more matching points")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
        raise MeasureError("nonlinearity needs finite points")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept, outputs - (slope * inputs + intercept)


def nonlinearity(inputs, outputs):
    """Largest deviation from the least-squares line, in % of the output span."""
    slope, _, deviation = best_line(inputs, outputs)
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    span = abs(slope) * (inputs.max() - inputs.min())
    if not span > 1e-9 * max(1.0, np.max(np.abs(outputs))):
        raise MeasureError("the output does not move")
    return 100 * np.max(np.abs(deviation)) / span


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T, for a closed loop of 1 / (1 + T)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != loop_gain.shape:
        raise MeasureError("phase margin needs matching frequency and gain vectors")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("the loop gain never falls to one")
    index = crossings[0]
    above, below = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = above / (above - below)
    return 180 + phase[index] + share * (phase[index + 1] - phase[index])


def loop_gain(driver_v, load_v, probe_i):
    """Loop gain from Middlebrook's double injection at a 0 V probe.

    The probe's + node is the driving side. driver_v and load_v are the node
    voltages with 1 V in the probe; probe_i is the probe's current with 1 A
    injected into the load side.
    """
    driver_v, load_v, probe_i = (np.asarray(vector, dtype=complex) for vector in (driver_v, load_v, probe_i))
    if not driver_v.shape == load_v.shape == probe_i.shape:
        raise MeasureError("loop gain needs matching vectors")
    voltage_ratio = -driver_v / load_v
    current_ratio = -probe_i / (probe_i + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(values, lowest=True):
    """The worst of named values: the lowest by default."""
    if not values:
        raise MeasureError("no values to pick from")
    pick = min if lowest else max
    name = pick(values, key=values.get)
    return name, values[name]
