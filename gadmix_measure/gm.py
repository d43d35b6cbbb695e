"""Triplet transconductance from DC sweeps, beside the ideal summed sech-squared curve."""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from .common import MeasureError, main_guard, parser, run_folder, temperature_c, thermal_voltage
from .raw import read_plot

RANGES = ("linear", "lowpower")
ISOTHERMAL = tuple(f"{name}_isothermal" for name in RANGES)


def transconductance(vin, idiff):
    """d(Idiff)/dVin by central differences, on a sweep sorted into rising order."""
    vin = np.asarray(vin, dtype=float)
    idiff = np.asarray(idiff, dtype=float)
    order = np.argsort(vin)
    vin, idiff = vin[order], idiff[order]
    if vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise MeasureError("sweep needs at least five distinct input points")
    return vin, np.gradient(idiff, vin)


def value_at(vin, curve, point=0.0):
    if not vin[0] <= point <= vin[-1]:
        raise MeasureError(f"sweep from {vin[0]:g} to {vin[-1]:g} V does not reach {point:g} V")
    return float(np.interp(point, vin, curve))


def ripple_db(vin, gm):
    """Peak-to-valley ratio of gm between the outermost maxima of the region above half its peak."""
    gm = np.asarray(gm, dtype=float)
    if value_at(vin, gm) < 0:
        gm = -gm
    peak = int(np.argmax(gm))
    above = gm > gm[peak] / 2
    low = peak
    while low > 0 and above[low - 1]:
        low -= 1
    high = peak
    while high < gm.size - 1 and above[high + 1]:
        high += 1
    if low == 0 or high == gm.size - 1:
        raise MeasureError("gm stays above half its peak at the end of the sweep, so the sweep is too narrow")

    region = gm[low:high + 1]
    inner = region[1:-1]
    maxima = np.flatnonzero((inner >= region[:-2]) & (inner > region[2:])) + 1
    if maxima.size < 2:
        return 0.0
    between = region[maxima[0]:maxima[-1] + 1]
    return float(20.0 * np.log10(between.max() / between.min()))


def ideal_gm(vin, area_ratio, tail_ratio, vt, centre_current):
    """Sum of a centre pair and two outer pairs offset by +-VT ln A, with tails 1 : r : r."""
    offset = vt * np.log(area_ratio)
    total = np.zeros_like(np.asarray(vin, dtype=float))
    for shift, weight in ((0.0, 1.0), (offset, tail_ratio), (-offset, tail_ratio)):
        total += weight / np.cosh((vin - shift) / (2 * vt)) ** 2
    return centre_current / (2 * vt) * total


def _normalized(u, tail_ratio, half_offset):
    return (1 / np.cosh(u) ** 2
            + tail_ratio * (1 / np.cosh(u - half_offset) ** 2 + 1 / np.cosh(u + half_offset) ** 2))


def _centre_minus_outer(tail_ratio, half_offset):
    u = np.linspace(0.0, 2 * half_offset + 3.0, 4001)
    curve = _normalized(u, tail_ratio, half_offset)
    inner = curve[1:-1]
    maxima = np.flatnonzero((inner >= curve[:-2]) & (inner > curve[2:])) + 1
    centre = curve[0]
    if maxima.size == 0:
        return centre
    best = maxima[np.argmax(curve[maxima])]
    outer = minimize_scalar(lambda x: -_normalized(x, tail_ratio, half_offset),
                            bounds=(u[best - 1], u[best + 1]), method="bounded", options={"xatol": 1e-12})
    return centre + outer.fun


def equiripple_ratio(area_ratio):
    """Outer-to-centre tail ratio that makes the three maxima of the ideal curve equal."""
    if not area_ratio > 1:
        raise MeasureError(f"area ratio {area_ratio} must exceed 1")
    half_offset = np.log(area_ratio) / 2
    return brentq(_centre_minus_outer, 0.3, 5.0, args=(half_offset,), xtol=1e-12)


def gm_figures(sweeps, area_ratio, tail_ratio, vt):
    """Figures and curve table; sweeps maps a range name to (vin, idiff), and may add the
    isothermal sweeps of both ranges beside the specified ones."""
    names = RANGES + tuple(name for name in ISOTHERMAL if name in sweeps)
    curves = {name: transconductance(*sweeps[name]) for name in names}
    vin, linear = curves["linear"]
    others = {}
    for name in names[1:]:
        others[name] = np.interp(vin, *curves[name], left=np.nan, right=np.nan)
        if np.any(np.isnan(others[name])):
            raise MeasureError(f"the {name.replace('_', ' ')} sweep does not cover the linear sweep's range")
    lowpower = others["lowpower"]

    # The ideal curve carries the linear sweep's full swing, which needs both ends saturated.
    ends = max(abs(linear[0]), abs(linear[-1]))
    if not ends < 0.1 * np.abs(linear).max():
        raise MeasureError("the linear sweep does not saturate at its ends")
    idiff = np.asarray(sweeps["linear"][1], dtype=float)
    swing = (idiff.max() - idiff.min()) / 2
    centre_current = swing / (1 + 2 * tail_ratio)
    ideal = ideal_gm(vin, area_ratio, tail_ratio, vt, centre_current)
    if value_at(vin, linear) < 0:
        ideal = -ideal

    result = {
        "gm_linear_ms": 1e3 * value_at(vin, linear),
        "gm_lowpower_ms": 1e3 * value_at(vin, lowpower),
        "ripple_linear_db": ripple_db(vin, linear),
        "ideal_ripple_db": ripple_db(vin, ideal),
    }
    columns = [vin, linear, lowpower, ideal]
    if "linear_isothermal" in others:
        isothermal = others["linear_isothermal"]
        result["gm_linear_isothermal_ms"] = 1e3 * value_at(vin, isothermal)
        result["ripple_linear_isothermal_db"] = ripple_db(vin, isothermal)
    if "lowpower_isothermal" in others:
        result["gm_lowpower_isothermal_ms"] = 1e3 * value_at(vin, others["lowpower_isothermal"])
    columns += [others[name] for name in ISOTHERMAL if name in others]
    return result, np.column_stack(columns)


def table_header(names):
    return ",".join(["vin", "gm_linear", "gm_lowpower", "gm_ideal"] + [f"gm_{name}" for name in names])


def figures(arguments):
    folder = run_folder(arguments.dir)
    sweeps = {}
    for name in RANGES + ISOTHERMAL:
        plot = read_plot(folder / f"gm_{name}.raw")
        sweeps[name] = (plot.scale, plot.vector(arguments.positive) - plot.vector(arguments.negative))
    tail_ratio = arguments.tail_ratio if arguments.tail_ratio is not None else equiripple_ratio(arguments.area_ratio)
    vt = thermal_voltage(temperature_c(arguments.temp_c))
    result, table = gm_figures(sweeps, arguments.area_ratio, tail_ratio, vt)
    np.savetxt(folder / "gm_curve.csv", table, delimiter=",", header=table_header(ISOTHERMAL),
               comments="", fmt="%.9g")
    return result


def main():
    command = parser("triplet gm curve from gm_linear.raw, gm_lowpower.raw and their isothermal sweeps")
    command.add_argument("--positive", default="i(vcp)", help="current into the positive collector")
    command.add_argument("--negative", default="i(vcn)", help="current into the negative collector")
    command.add_argument("--area-ratio", type=float, required=True, help="outer pairs' emitter-area ratio A")
    command.add_argument("--tail-ratio", type=float, help="outer-to-centre tail ratio (default: equiripple for A)")
    command.add_argument("--temp-c", type=float, help="temperature (default: $SIGNOFF_TEMP)")
    arguments = command.parse_args()
    main_guard("gm", lambda: figures(arguments))


if __name__ == "__main__":
    main()
