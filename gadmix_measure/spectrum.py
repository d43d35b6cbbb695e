"""Uniform resampling, coherent tone amplitudes and power into the output load."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasureError

LOAD_OHMS = 100.0
GRID_SECONDS = 0.25e-12


def clean_time(time, values, label="record"):
    """Strictly increasing time points, with exact repeats of a time point dropped."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError(f"{label}: time and values differ in shape")
    if time.size < 4:
        raise MeasureError(f"{label}: only {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{label}: NaN or infinite samples")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasureError(f"{label}: time runs backwards")
    keep = np.append(steps > 0, True)
    return time[keep], values[keep]


def resample(time, values, start, stop, samples, label="record"):
    """Cubic-spline samples at start + k (stop - start) / samples for k = 0 .. samples - 1.

    A cubic spline is used because linear interpolation of ngspice's uneven steps leaves a
    numerical floor near -70 dBc at 14 GHz, far above the IM3 products being measured.
    """
    time, values = clean_time(time, values, label)
    slack = 1e-3 * (stop - start) / samples
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"{label}: truncated, it covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns "
            f"but the window needs {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    first = max(np.searchsorted(time, start, side="right") - 4, 0)
    last = min(np.searchsorted(time, stop, side="left") + 4, time.size)
    spline = CubicSpline(time[first:last], values[first:last])
    grid = start + (stop - start) * np.arange(samples) / samples
    return grid, spline(grid)


def tone_bins(time, values, frequencies, start, length, grid=GRID_SECONDS, label="record"):
    """Complex bin of each frequency over one rectangular window [start, start + length].

    A bin's magnitude is the tone's peak amplitude. Its angle is the phase of the cosine at the
    window's start, so runs measured over the same window can be compared bin by bin.
    """
    samples = int(round(length / grid))
    _, uniform = resample(time, values, start, start + length, samples, label)
    spectrum = np.fft.rfft(uniform) * 2.0 / samples
    bins = {}
    for frequency in frequencies:
        cycles = frequency * length
        index = int(round(cycles))
        if abs(cycles - index) > 1e-6:
            raise MeasureError(f"{label}: {frequency / 1e9:g} GHz is not on a bin of a {length * 1e9:g} ns window")
        if not 0 < index < samples // 2:
            raise MeasureError(f"{label}: {frequency / 1e9:g} GHz lies outside the spectrum")
        bins[frequency] = complex(spectrum[index])
    return bins


def tone_amplitudes(time, values, frequencies, start, length, grid=GRID_SECONDS, label="record"):
    """Peak amplitude of each frequency over one rectangular window [start, start + length]."""
    bins = tone_bins(time, values, frequencies, start, length, grid, label)
    return {frequency: abs(value) for frequency, value in bins.items()}


def power_dbm(peak_volts, load_ohms=LOAD_OHMS):
    """Power of a differential sine of peak amplitude peak_volts into load_ohms."""
    if not peak_volts > 0:
        raise MeasureError(f"tone amplitude {peak_volts} V has no power in dBm")
    return 10.0 * math.log10(peak_volts ** 2 / (2.0 * load_ohms) / 1e-3)


def differential(plot, positive="v(outp)", negative="v(outn)"):
    return plot.vector(positive) - plot.vector(negative)


def output_bins(plot, frequencies, start, length, positive="v(outp)", negative="v(outn)"):
    """Complex bin of each frequency in a plot's differential output."""
    if plot.scale_name != "time":
        raise MeasureError(f"{plot.path}: not a transient (its scale is {plot.scale_name})")
    return tone_bins(plot.scale, differential(plot, positive, negative), frequencies, start, length,
                     label=str(plot.path))


def tone_powers(plot, frequencies, start, length, positive="v(outp)", negative="v(outn)"):
    """Power in dBm of each frequency in a plot's differential output."""
    bins = output_bins(plot, frequencies, start, length, positive, negative)
    return {frequency: power_dbm(abs(value)) for frequency, value in bins.items()}
