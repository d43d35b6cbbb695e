"""Gain settling after a range-pin change, from the IF tone in sliding windows."""

import numpy as np
from scipy.interpolate import CubicSpline

from .common import MeasureError, main_guard, parser, run_folder
from .raw import read_plot
from .spectrum import clean_time, differential, power_dbm

GRID_SECONDS = 1e-12
RANGES = ("linear", "lowpower")


def _whole(value, unit, what):
    count = value / unit
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise MeasureError(f"{what} of {value * 1e9:g} ns is not a whole number of {unit * 1e9:g} ns")
    return int(round(count))


def sliding_amplitude(time, values, frequency, window, step, grid=GRID_SECONDS, label="record"):
    """Peak amplitude of one tone in windows [s, s + window] for s = t0, t0 + step, ...

    Each window is stamped with its end time, so a window is never credited with data that
    come after its stamp. Returns the end times and the amplitudes.
    """
    time, values = clean_time(time, values, label)
    per_window = _whole(window, grid, "window")
    per_step = _whole(step, grid, "step")
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"{frequency / 1e9:g} GHz is not coherent in a {window * 1e9:g} ns window")

    samples = int(np.floor((time[-1] - time[0]) / grid + 1e-6)) + 1
    if samples < per_window:
        raise MeasureError(f"{label}: shorter than one {window * 1e9:g} ns window")
    grid_time = time[0] + grid * np.arange(samples)
    uniform = CubicSpline(time, values)(grid_time)
    phasor = uniform * np.exp(-2j * np.pi * frequency * (grid_time - time[0]))

    windows = np.lib.stride_tricks.sliding_window_view(phasor, per_window)[::per_step]
    amplitudes = 2.0 * np.abs(windows.sum(axis=1)) / per_window
    ends = time[0] + grid * (np.arange(len(amplitudes)) * per_step + per_window)
    return ends, amplitudes


def steady_amplitude(ends, amplitudes, window, after):
    """Mean amplitude over the windows that start at or after a time."""
    chosen = amplitudes[ends - window >= after - 1e-15]
    if chosen.size == 0:
        raise MeasureError(f"steady run has no window after {after * 1e9:g} ns")
    return float(chosen.mean())


def settle_time(ends, amplitudes, reference, edge, tolerance_db=0.5, label="record"):
    """Time after the edge from which every later window lies within tolerance of the reference."""
    with np.errstate(divide="ignore"):
        error = np.abs(20.0 * np.log10(amplitudes / reference))
    after = ends > edge
    if not after.any():
        raise MeasureError(f"{label}: no window ends after the edge at {edge * 1e9:g} ns")
    if not error[-1] <= tolerance_db:
        raise MeasureError(f"{label}: last window is {error[-1]:.2f} dB from the final value, "
                           "so the record ends before the gain settles")
    outside = np.flatnonzero(after & ~(error <= tolerance_db))
    first = outside[-1] + 1 if outside.size else np.flatnonzero(after)[0]
    return float(ends[first] - edge)


def settle_figures(step_plots, steady_plots, frequency, edge, window=1e-9, step=0.1e-9,
                   tolerance_db=0.5, floor_dbm=-80.0, steady_after=10e-9,
                   positive="v(outp)", negative="v(outn)"):
    """Settle times into each range; each dict maps a range name to a transient plot."""
    result = {}
    for name in RANGES:
        steady = steady_plots[name]
        ends, amplitudes = sliding_amplitude(steady.scale, differential(steady, positive, negative),
                                             frequency, window, step, label=str(steady.path))
        reference = steady_amplitude(ends, amplitudes, window, steady_after)
        level = power_dbm(reference) if reference > 0 else -np.inf
        if level < floor_dbm:
            raise MeasureError(f"{steady.path}: output tone at {level:.1f} dBm is below the "
                               f"{floor_dbm:g} dBm floor, so the quad does not pass the IF")

        moving = step_plots[name]
        ends, amplitudes = sliding_amplitude(moving.scale, differential(moving, positive, negative),
                                             frequency, window, step, label=str(moving.path))
        result[f"settle_{name}_ns"] = 1e9 * settle_time(ends, amplitudes, reference, edge,
                                                        tolerance_db, str(moving.path))
    result["settle_ns"] = max(result[f"settle_{name}_ns"] for name in RANGES)
    return result


def figures(arguments):
    folder = run_folder(arguments.dir)
    step_plots = {name: read_plot(folder / f"step_to_{name}.raw") for name in RANGES}
    steady_plots = {name: read_plot(folder / f"steady_{name}.raw") for name in RANGES}
    return settle_figures(step_plots, steady_plots, arguments.if_ghz * 1e9, arguments.edge_ns * 1e-9,
                          floor_dbm=arguments.floor_dbm,
                          positive=arguments.outp, negative=arguments.outn)


def main():
    command = parser("range-change settling from step_to_*.raw against steady_*.raw")
    command.add_argument("--edge-ns", type=float, default=20.0, help="time of the range-pin edge")
    command.add_argument("--if-ghz", type=float, default=1.00)
    command.add_argument("--floor-dbm", type=float, default=-80.0,
                         help="lowest steady output tone that counts as a working quad")
    command.add_argument("--outp", default="v(outp)")
    command.add_argument("--outn", default="v(outn)")
    arguments = command.parse_args()
    main_guard("settle", lambda: figures(arguments))


if __name__ == "__main__":
    main()
