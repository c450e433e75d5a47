import math

import numpy as np

from measure.waveform import MeasureError

RESAMPLE_STEP = 0.5e-12
COHERENCE_TOLERANCE = 1e-3


def last_window(time, length):
    """The window of the given length that ends with the waveform."""
    start = time[-1] - length
    if start < time[0] - 1e-15:
        raise MeasureError(f"waveform of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than the {length * 1e9:.3f} ns window")
    return start, length


def phasor(time, signal, frequency, start, length):
    """Complex amplitude A of the tone, so that signal ~ |A| cos(2 pi f t + arg A) over the window."""
    cycles = length * frequency
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE * max(1.0, cycles):
        raise MeasureError(f"window of {length * 1e9:.3f} ns is not coherent with {frequency / 1e6:.3f} MHz")
    grid, samples = resample(time, signal, start, length)
    return 2.0 / len(grid) * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def resample(time, signal, start, length):
    """The signal on a uniform grid over the window, by linear interpolation of the simulator's steps."""
    if start < time[0] - 1e-15 or start + length > time[-1] * (1 + 1e-12) + 1e-15:
        raise MeasureError("window runs outside the waveform")
    count = int(round(length / RESAMPLE_STEP))
    grid = start + (np.arange(count) + 0.5) * (length / count)
    return grid, np.interp(grid, time, signal)


def average(time, signal, start, length):
    return float(np.mean(resample(time, signal, start, length)[1]))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def quadrature_error_deg(phasor_i, phasor_q):
    """Phase error of Q against I for a tone of positive IF, where Q lags I by exactly 90 degrees."""
    if abs(phasor_i) == 0 or abs(phasor_q) == 0:
        raise MeasureError("no tone on I or Q")
    lag = wrap_degrees(math.degrees(np.angle(phasor_q) - np.angle(phasor_i)))
    return abs(wrap_degrees(lag + 90.0))


def return_loss_db(voltage, current, reference_ohm):
    """Return loss from the complex port voltage and the current flowing into the port."""
    if current == 0:
        raise MeasureError("no current into the port")
    impedance = voltage / current
    reflection = abs((impedance - reference_ohm) / (impedance + reference_ohm))
    if reflection == 0:
        return math.inf
    return -20.0 * math.log10(reflection)


def ratio_db(numerator, denominator):
    if denominator == 0 or numerator == 0:
        raise MeasureError("zero amplitude in a ratio")
    return 20.0 * math.log10(abs(numerator) / abs(denominator))
