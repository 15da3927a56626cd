"""Tone amplitude, gain and settling time from a transient."""

import numpy as np


LEAST_TONE_V = 1e-3
TONE_PURITY = 0.05


def tone_fit(time, value, frequency, starts, periods=1):
    """(amplitudes, residuals) of the tone in windows of whole periods from each start.

    Each window is fitted by least squares with a sine, a cosine and an offset; the residual is the RMS of what
    the fit leaves.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ValueError("samples out of order, not finite, or of a length other than the time's")
    span = periods / frequency
    amplitudes, residuals = [], []
    for start in starts:
        if start < time[0] or start + span > time[-1]:
            raise ValueError(f"the window from {start:g} s runs outside the record")
        inside = (time >= start) & (time <= start + span)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"too few samples in the window from {start:g} s")
        phase = 2 * np.pi * frequency * time[inside]
        basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
        weights, *_ = np.linalg.lstsq(basis, value[inside], rcond=None)
        amplitudes.append(np.hypot(weights[0], weights[1]))
        residuals.append(np.sqrt(np.mean((value[inside] - basis @ weights) ** 2)))
    return np.array(amplitudes), np.array(residuals)


def tone_amplitude(time, value, frequency, starts, periods=1):
    """Amplitude of the tone in windows of whole periods from each start."""
    return tone_fit(time, value, frequency, starts, periods)[0]


def gain_db(time, source, output, frequency, starts, periods=1, least=LEAST_TONE_V, purity=TONE_PURITY):
    """Transducer gain into the load: twice the output over the open-circuit source, in dB.

    The source's tone must reach least volts in every window, and what the fit leaves must stay within purity
    times its amplitude, so that a missing, weak or garbled tone fails instead of giving a gain.
    """
    amplitude, residual = tone_fit(time, source, frequency, starts, periods)
    if len(amplitude) == 0:
        raise ValueError("no windows")
    if np.any(amplitude < least):
        raise ValueError(f"the source tone is below {least:g} V in a window")
    if np.any(residual > purity * amplitude):
        raise ValueError(f"the source holds more than a tone at {frequency:g} Hz in a window")
    output_amplitude = tone_amplitude(time, output, frequency, starts, periods)
    if np.any(output_amplitude <= 0):
        raise ValueError("the output holds no tone in a window")
    return 20 * np.log10(2 * output_amplitude / amplitude)


def settle_time(starts, gain, enable_time, tolerance_db=1.0, final_windows=20):
    """(final gain, time from enable until the gain stays within tolerance of its final value).

    The final value is the mean of the last windows; the settling time ends at the start of the first window
    after the last one outside the tolerance.
    """
    starts, gain = np.asarray(starts, float), np.asarray(gain, float)
    if len(gain) <= final_windows or np.any(np.diff(starts) <= 0):
        raise ValueError("too few windows, or windows out of order")
    final = float(np.mean(gain[-final_windows:]))
    outside = np.nonzero(np.abs(gain - final) > tolerance_db)[0]
    if len(outside) == 0:
        return final, max(0.0, starts[0] - enable_time)
    last = outside[-1]
    if last >= len(gain) - final_windows:
        raise ValueError("the gain is still moving in the final windows")
    return final, starts[last + 1] - enable_time


def settle_of(time, value, event, fraction=0.05, final_span=20e-9, end=None):
    """(final value, time from the event until value stays within fraction of its final value).

    The final value is the mean over final_span before end (default: the last sample).
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    end = time[-1] if end is None else end
    if np.any(np.diff(time) <= 0) or not time[0] <= event < end - final_span:
        raise ValueError("samples out of order, or the event is not inside the record")
    tail = (time >= end - final_span) & (time <= end)
    final = float(np.mean(value[tail]))
    if final == 0:
        raise ValueError("the final value is zero, so no relative band can be drawn")
    after = (time >= event) & (time <= end)
    outside = np.nonzero(after & (np.abs(value - final) > fraction * abs(final)))[0]
    if len(outside) == 0:
        return final, 0.0
    last = outside[-1]
    if time[last] >= end - final_span:
        raise ValueError("the value is still outside its band at the end of the record")
    return final, float(time[last + 1] - event)


def crossings(time, value, level, falling=False):
    """Times at which value crosses level going up (or down), by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or np.any(np.diff(time) <= 0):
        raise ValueError("samples out of order, or time and value of different lengths")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[~above[index + 1]] if falling else index[above[index + 1]]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoidal rule on the samples inside."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} is not inside the record")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
