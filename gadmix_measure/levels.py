"""Operating-point levels and VCE extremes of the whole mixer in both ranges."""

from .common import MeasureError, main_guard, parser, run_folder
from .raw import read_plot
from .vce import run_devices, vce_extremes

RANGES = ("linear", "lowpower")

# node names as the table prints them, and their vectors
NODES = {
    "ifb": "v(xdut.ifb)",
    "ec": "v(xdut.ec)",
    "ea": "v(xdut.ea)",
    "cp": "v(xdut.cp)",
    "qbp": "v(xdut.qbp)",
    "outp": "v(outp)",
    "ro": "v(xdut.ro)",
}


def level_figures(plots, found):
    """Key node voltages and the VCE extremes of every npn13G2; plots maps a range name to its plot."""
    result = {}
    for name in RANGES:
        plot = plots[name]
        if plot.points != 1:
            raise MeasureError(f"{plot.path}: {plot.points} points, not one operating point")
        for label, vector in NODES.items():
            result[f"{label}_{name}_v"] = float(plot.vector(vector)[0])
        lowest, highest, _ = vce_extremes([plot], found)
        result[f"vce_min_{name}_v"] = lowest
        result[f"vce_max_{name}_v"] = highest
    return result


def figures(arguments):
    folder = run_folder(arguments.dir)
    plots = {name: read_plot(folder / f"dc_{name}.raw") for name in RANGES}
    return level_figures(plots, run_devices(folder, arguments.root))


def main():
    command = parser("operating-point levels from dc_linear.raw and dc_lowpower.raw")
    command.add_argument("--root", default=".")
    arguments = command.parse_args()
    main_guard("levels", lambda: figures(arguments))


if __name__ == "__main__":
    main()
