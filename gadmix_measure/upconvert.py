"""Conversion gain of one IF tone in both ranges, and the simulation's numerical floor."""

from .common import main_guard, parser, run_folder
from .raw import read_plot
from .spectrum import differential, tone_amplitudes, tone_powers
from .twotone import WINDOW_LENGTH, WINDOW_START

RANGES = ("linear", "lowpower")


def bin_label(frequency):
    """13.9e9 gives 13p90, for figure names."""
    return f"{frequency / 1e9:.2f}".replace(".", "p")


def upconvert_figures(plots, pin, lo, if_tone, floor_bins, positive="v(outp)", negative="v(outn)", bins=False):
    """Gain of each range and the highest power in bins where no real product falls.

    plots maps a range name to its transient plot. With bins, every floor bin of every range
    is given too.
    """
    result = {}
    floor = []
    output = lo + if_tone
    for name in RANGES:
        powers = tone_powers(plots[name], [output, *floor_bins], WINDOW_START, WINDOW_LENGTH, positive, negative)
        result[f"gain_{name}_db"] = powers[output] - pin
        floor.extend(powers[frequency] for frequency in floor_bins)
        if bins:
            for frequency in floor_bins:
                result[f"floor_{name}_{bin_label(frequency)}_dbm"] = powers[frequency]
    result["gain_min_db"] = min(result[f"gain_{name}_db"] for name in RANGES)
    result["floor_dbm"] = max(floor)
    return result


def lo_swing_figures(plots, lo, positive, negative):
    """Peak differential LO amplitude at the quad bases in each range, and the smaller of the two."""
    result = {}
    for name in RANGES:
        plot = plots[name]
        amplitude = tone_amplitudes(plot.scale, differential(plot, positive, negative), [lo],
                                    WINDOW_START, WINDOW_LENGTH, label=str(plot.path))[lo]
        result[f"lo_swing_{name}_v"] = amplitude
    result["lo_swing_min_v"] = min(result[f"lo_swing_{name}_v"] for name in RANGES)
    return result


def figures(arguments):
    folder = run_folder(arguments.dir)
    plots = {name: read_plot(folder / f"upconvert_{name}.raw") for name in RANGES}
    result = upconvert_figures(plots, arguments.pin, arguments.lo_ghz * 1e9, arguments.if_ghz * 1e9,
                               [value * 1e9 for value in arguments.floor_ghz], arguments.outp, arguments.outn)
    if arguments.lo_nodes:
        result.update(lo_swing_figures(plots, arguments.lo_ghz * 1e9, *arguments.lo_nodes))
    return result


def main():
    command = parser("conversion gain from upconvert_linear.raw and upconvert_lowpower.raw")
    command.add_argument("--pin", type=float, default=-35.0, help="available IF power, dBm")
    command.add_argument("--lo-ghz", type=float, default=13.0)
    command.add_argument("--if-ghz", type=float, default=1.00)
    command.add_argument("--floor-ghz", nargs="+", type=float, default=[13.90, 14.20],
                         help="output bins that hold no real product of one IF tone")
    command.add_argument("--outp", default="v(outp)")
    command.add_argument("--outn", default="v(outn)")
    command.add_argument("--lo-nodes", nargs=2, metavar=("POSITIVE", "NEGATIVE"),
                         help="quad-base vectors whose LO swing is also printed")
    arguments = command.parse_args()
    main_guard("upconvert", lambda: figures(arguments))


if __name__ == "__main__":
    main()
