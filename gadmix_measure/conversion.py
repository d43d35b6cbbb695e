"""Conversion current gain of the quad alone: the output current at LO + IF over the IF current."""

import math

from .common import MeasureError, main_guard, parser, run_folder
from .raw import read_plot
from .spectrum import tone_amplitudes

WINDOW_START = 1e-9
WINDOW_LENGTH = 2e-9


def conversion_db(plot, if_tone, lo, inputs, outputs, start=WINDOW_START, length=WINDOW_LENGTH):
    """20 log10 of the differential output current at lo + if_tone over the differential
    input current at if_tone. inputs and outputs name the positive and negative vectors."""
    if plot.scale_name != "time":
        raise MeasureError(f"{plot.path}: not a transient (its scale is {plot.scale_name})")
    time = plot.scale
    entering = plot.vector(inputs[0]) - plot.vector(inputs[1])
    leaving = plot.vector(outputs[0]) - plot.vector(outputs[1])
    tone_in = tone_amplitudes(time, entering, [if_tone], start, length, label=f"{plot.path} input")[if_tone]
    tone_out = tone_amplitudes(time, leaving, [lo + if_tone], start, length, label=f"{plot.path} output")[lo + if_tone]
    if not tone_in > 0 or not tone_out > 0:
        raise MeasureError(f"{plot.path}: no tone to compare (input {tone_in:g} A, output {tone_out:g} A)")
    return 20.0 * math.log10(tone_out / tone_in)


def figures(arguments):
    plot = read_plot(run_folder(arguments.dir) / arguments.raw)
    gain = conversion_db(plot, arguments.if_ghz * 1e9, arguments.lo_ghz * 1e9,
                         (arguments.inp, arguments.inn), (arguments.outp, arguments.outn))
    return {"conversion_db": gain}


def main():
    command = parser("conversion current gain of the quad from quad_conversion.raw")
    command.add_argument("--raw", default="quad_conversion.raw")
    command.add_argument("--lo-ghz", type=float, default=13.0)
    command.add_argument("--if-ghz", type=float, default=1.0)
    command.add_argument("--inp", default="i(vmcp)")
    command.add_argument("--inn", default="i(vmcn)")
    command.add_argument("--outp", default="i(vmoutp)")
    command.add_argument("--outn", default="i(vmoutn)")
    arguments = command.parse_args()
    main_guard("conversion", lambda: figures(arguments))


if __name__ == "__main__":
    main()
