"""LO leakage at the output with no IF, in both ranges."""

from .common import main_guard, parser, run_folder
from .raw import read_plot
from .spectrum import tone_powers

RANGES = ("linear", "lowpower")


def leakage_figures(plots, lo, start, length, positive="v(outp)", negative="v(outn)"):
    """Output power at the LO frequency for each range; plots maps a range name to its plot."""
    return {f"lo_leak_{name}_dbm": tone_powers(plots[name], [lo], start, length, positive, negative)[lo]
            for name in RANGES}


def figures(arguments):
    folder = run_folder(arguments.dir)
    plots = {name: read_plot(folder / f"leak_{name}.raw") for name in RANGES}
    return leakage_figures(plots, arguments.lo_ghz * 1e9, arguments.start_ns * 1e-9,
                           arguments.window_ns * 1e-9, arguments.outp, arguments.outn)


def main():
    command = parser("LO leakage from leak_linear.raw and leak_lowpower.raw")
    command.add_argument("--lo-ghz", type=float, default=13.0)
    command.add_argument("--start-ns", type=float, default=2.0, help="window start after settling")
    command.add_argument("--window-ns", type=float, default=1.0, help="coherent window length")
    command.add_argument("--outp", default="v(outp)")
    command.add_argument("--outn", default="v(outn)")
    arguments = command.parse_args()
    main_guard("leakage", lambda: figures(arguments))


if __name__ == "__main__":
    main()
