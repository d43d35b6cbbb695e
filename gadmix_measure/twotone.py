"""Output third-order intercept from two-tone runs at two input levels."""

from dataclasses import dataclass

from .common import MeasureError, main_guard, parser, run_folder
from .raw import read_plot
from .spectrum import tone_powers
from .vce import run_devices, vce_extremes

WINDOW_START = 2e-9
WINDOW_LENGTH = 10e-9
SLOPE_LIMITS = (2.7, 3.3)


class SlopeRejected(MeasureError):
    """An IM3 slope outside the window, so the pair gives no intercept."""


@dataclass(frozen=True)
class Products:
    """Output powers in dBm of one two-tone run."""
    fundamental_lower: float
    fundamental_upper: float
    im3_lower: float
    im3_upper: float


def output_frequencies(lo, if_lower, if_upper):
    """Fundamentals and IM3 products of the upper sideband (f1, f2, 2f1 - f2, 2f2 - f1)."""
    if not if_lower < if_upper:
        raise MeasureError(f"IF tones {if_lower / 1e9:g} and {if_upper / 1e9:g} GHz are not in rising order")
    lower = lo + if_lower
    upper = lo + if_upper
    return lower, upper, 2 * lower - upper, 2 * upper - lower


def measure_products(plot, lo, if_lower, if_upper, positive="v(outp)", negative="v(outn)"):
    frequencies = output_frequencies(lo, if_lower, if_upper)
    powers = tone_powers(plot, frequencies, WINDOW_START, WINDOW_LENGTH, positive, negative)
    return Products(*(powers[frequency] for frequency in frequencies))


def intercept(low, high, pin_low, pin_high, slope_limits=SLOPE_LIMITS):
    """Worst OIP3 and gain of a level pair, or SlopeRejected when either IM3 slope is out of window."""
    if not pin_high > pin_low:
        raise MeasureError(f"input levels {pin_low} and {pin_high} dBm are not in rising order")
    step = pin_high - pin_low
    slopes = {
        "lower": (high.im3_lower - low.im3_lower) / step,
        "upper": (high.im3_upper - low.im3_upper) / step,
    }
    outside = {side: slope for side, slope in slopes.items()
               if not slope_limits[0] <= slope <= slope_limits[1]}
    if outside:
        text = ", ".join(f"{side} side {slope:.3f}" for side, slope in slopes.items())
        raise SlopeRejected(f"IM3 slope outside {slope_limits[0]} to {slope_limits[1]} dB/dB ({text}), "
                            "so the pair gives no OIP3")

    candidates = []
    for level in (low, high):
        for fundamental, im3 in ((level.fundamental_lower, level.im3_lower),
                                 (level.fundamental_upper, level.im3_upper)):
            candidates.append(fundamental + (fundamental - im3) / 2)
    return {
        "oip3_dbm": min(candidates),
        "gain_db": min(low.fundamental_lower, low.fundamental_upper) - pin_low,
        "im3_slope_low_side": slopes["lower"],
        "im3_slope_high_side": slopes["upper"],
    }


def figures(arguments):
    folder = run_folder(arguments.dir)
    pin_low, pin_high = arguments.pin
    lo = arguments.lo_ghz * 1e9
    if_lower, if_upper = (value * 1e9 for value in arguments.if_ghz)

    plots = [read_plot(folder / "twotone_lo.raw"), read_plot(folder / "twotone_hi.raw")]
    low, high = (measure_products(plot, lo, if_lower, if_upper, arguments.outp, arguments.outn)
                 for plot in plots)
    result = intercept(low, high, pin_low, pin_high)

    found = run_devices(folder, arguments.root)
    result["vce_min_v"], result["vce_max_v"], _ = vce_extremes(plots, found)
    return result


def main():
    command = parser("OIP3, gain and VCE from twotone_lo.raw and twotone_hi.raw")
    command.add_argument("--pin", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"),
                         help="available power of each tone at the two levels, dBm")
    command.add_argument("--lo-ghz", type=float, default=13.0)
    command.add_argument("--if-ghz", nargs=2, type=float, default=[1.00, 1.10])
    command.add_argument("--outp", default="v(outp)")
    command.add_argument("--outn", default="v(outn)")
    command.add_argument("--root", default=".", help="project root for the deck's includes")
    arguments = command.parse_args()
    main_guard("twotone", lambda: figures(arguments))


if __name__ == "__main__":
    main()
