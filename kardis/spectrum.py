# Tone amplitudes of a transient

import math

import numpy as np
from scipy.interpolate import CubicSpline

# 2**14 points sample the 5 ns window of the benches every 0.3 ps, finer than their 0.5 ps step
POINTS = 2 ** 14
BIN_TOLERANCE = 1e-6
SAMPLES_PER_PERIOD = 10


class SpectrumError(ValueError):
    pass


def tone_bin(frequency, t0, t1):
    _check_window(t0, t1)
    if not math.isfinite(frequency) or frequency < 0:
        raise SpectrumError(f"no tone at {frequency} Hz")
    cycles = frequency * (t1 - t0)
    nearest = round(cycles)
    if abs(cycles - nearest) > BIN_TOLERANCE:
        raise SpectrumError(
            f"{frequency:g} Hz makes {cycles:.6f} periods in the {t1 - t0:g} s window; "
            "a tone between bins would read low, so the window must hold whole periods")
    return int(nearest)


def _check_window(t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1) and t1 > t0):
        raise SpectrumError(f"window [{t0}, {t1}] is empty")


def resample(time, value, t0, t1, points=POINTS):
    _check_window(t0, t1)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or value.shape != time.shape or len(time) < 4:
        raise SpectrumError(f"time and value must be matching 1-D traces, not {time.shape} and {value.shape}")
    if np.iscomplexobj(value):
        raise SpectrumError("a transient trace must be real")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("the trace holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("the time of the trace must rise at every sample")
    if points < 16 or points != int(points):
        raise SpectrumError(f"cannot resample onto {points} points")

    # allow for rounding of the end points
    slack = 1e-6 * (t1 - t0)
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise SpectrumError(f"window [{t0:g}, {t1:g}] s lies outside the trace [{time[0]:g}, {time[-1]:g}] s")

    # fit a spline over the window and two samples either side
    first = max(int(np.searchsorted(time, t0, side="right")) - 2, 0)
    last = min(int(np.searchsorted(time, t1, side="left")) + 2, len(time))
    grid = t0 + (t1 - t0) * np.arange(int(points)) / int(points)
    spline = CubicSpline(time[first:last], value[first:last].astype(float))
    return grid, spline(grid)


def tone_amplitudes(time, value, t0, t1, frequencies, points=POINTS):
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or len(frequencies) == 0:
        raise SpectrumError("no tone frequencies given")
    bins = np.array([tone_bin(frequency, t0, t1) for frequency in frequencies])
    if bins.max() >= points // 2:
        raise SpectrumError(f"{frequencies.max():g} Hz lies above half the resampling rate")

    _, samples = resample(time, value, t0, t1, points)

    # refuse a trace too coarse for its highest tone
    time = np.asarray(time, dtype=float)
    inside = time[(time >= t0) & (time <= t1)]
    step = np.diff(inside).max() if len(inside) > 1 else t1 - t0
    if step * frequencies.max() > 1 / SAMPLES_PER_PERIOD:
        raise SpectrumError(
            f"time step of {step:g} s gives fewer than {SAMPLES_PER_PERIOD} samples a period "
            f"at {frequencies.max():g} Hz")

    # scale bins to peak amplitudes
    spectrum = np.fft.rfft(samples) / len(samples)
    return spectrum[bins] * np.where(bins == 0, 1.0, 2.0)


def relative_db(time, value, t0, t1, frequency, reference, points=POINTS):
    level, base = np.abs(tone_amplitudes(time, value, t0, t1, [frequency, reference], points))
    if base == 0:
        raise SpectrumError(f"the reference bin at {reference:g} Hz is empty")
    if level == 0:
        return -math.inf
    return 20 * math.log10(level / base)
