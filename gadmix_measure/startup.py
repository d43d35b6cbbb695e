"""Start-up of the PTAT bias cell after fast and slow supply ramps."""

import numpy as np

from .common import MeasureError, main_guard, parser, run_folder, temperature_c
from .raw import read_plot
from .spectrum import clean_time

RAMPS = ("fast", "slow")


def settle_after(time, values, start=0.0, band=0.01, label="record"):
    """Time from start to the point after which values stay within band of the last value."""
    time, values = clean_time(time, values, label)
    final = values[-1]
    excess = np.abs(values - final) - band * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return max(time[0] - start, 0.0)
    index = outside[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return max(crossing - start, 0.0)


def expected_current(nominal, temp_c):
    """A PTAT current given at 27 C, scaled to another temperature."""
    return nominal * (temp_c + 273.15) / 300.15


def startup_figures(records, operating, nominal, tolerance, temp_c, starts=None, agreement=0.05):
    """Settle time of each ramp, after checking that the cell reached its working state.

    records maps a ramp name to (time, current); operating is the operating-point current and
    nominal the expected current at 27 C, both in amperes.
    """
    expected = expected_current(nominal, temp_c)
    if not abs(operating - expected) <= tolerance * abs(expected):
        raise MeasureError(f"operating point carries {operating * 1e6:.4g} uA, expected {expected * 1e6:.4g} uA "
                           f"within {tolerance:.0%} at {temp_c:g} C, so the cell did not start")
    result = {}
    for name, (time, current) in records.items():
        final = current[-1]
        if not abs(final - operating) <= agreement * abs(operating):
            raise MeasureError(f"{name} ramp ends at {final * 1e6:.4g} uA, not within {agreement:.0%} "
                               f"of the operating point's {operating * 1e6:.4g} uA")
        start = starts.get(name, 0.0) if starts else 0.0
        result[f"settle_{name}_us"] = 1e6 * settle_after(time, current, start, label=f"{name} ramp")
    result["settle_us"] = max(result.values())
    result["iptat_op_ua"] = operating * 1e6
    return result


def figures(arguments):
    folder = run_folder(arguments.dir)
    records = {}
    for name in RAMPS:
        plot = read_plot(folder / f"startup_{name}.raw")
        if plot.scale_name != "time":
            raise MeasureError(f"{plot.path}: not a transient (its scale is {plot.scale_name})")
        records[name] = (plot.scale, plot.vector(arguments.vector))
    operating_plot = read_plot(folder / "startup_op.raw")
    if operating_plot.points != 1:
        raise MeasureError(f"{operating_plot.path}: {operating_plot.points} points, an operating point has one")
    operating = float(operating_plot.vector(arguments.vector)[0])
    starts = dict(zip(RAMPS, (value * 1e-6 for value in arguments.start_us)))
    return startup_figures(records, operating, arguments.expect_ua * 1e-6, arguments.tolerance,
                           temperature_c(arguments.temp_c), starts)


def main():
    command = parser("bias start-up from startup_fast.raw, startup_slow.raw and startup_op.raw")
    command.add_argument("--vector", default="i(vmon)", help="the PTAT current")
    command.add_argument("--expect-ua", type=float, required=True, help="PTAT current at 27 C, uA")
    command.add_argument("--tolerance", type=float, default=0.3, help="relative band around the expected current")
    command.add_argument("--start-us", nargs=2, type=float, default=[0.0, 0.0], metavar=("FAST", "SLOW"),
                         help="time from which each ramp's settling is counted")
    command.add_argument("--temp-c", type=float, help="temperature (default: $SIGNOFF_TEMP)")
    arguments = command.parse_args()
    main_guard("startup", lambda: figures(arguments))


if __name__ == "__main__":
    main()
