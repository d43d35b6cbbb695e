"""IM3 of the two-tone benches with the fundamentals' leakage taken out, from delay-rotated runs."""

import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .common import MeasureError, format_figures, run_folder
from .raw import read_plot
from .spectrum import output_bins, power_dbm
from .twotone import (SLOPE_LIMITS, WINDOW_LENGTH, WINDOW_START, Products, intercept,
                      output_frequencies)

LO = 13e9
IF_TONES = (1.00e9, 1.10e9)
LEVEL_FILES = {"low": "twotone_lo.raw", "high": "twotone_hi.raw"}

# range, its 0-degree bench and its two tone levels in dBm
RANGES = {
    "linear": ("twotone_linear", (-35.0, -25.0)),
    "lowpower": ("twotone_lowpower", (-40.0, -30.0)),
}

# bench suffix and the turn of the 1.10 GHz tone, degrees
ROTATIONS = (("", 0.0), ("_r120", 120.0), ("_r240", 240.0))

# The turns measured at tt were within 0.01 degree, so a larger error means the delay did not
# reach the source.
TURN_TOLERANCE_DEG = 1.0


@dataclass(frozen=True)
class Separated:
    """One level: plain and rotated products in dBm and the leakage left in each IM3 bin."""
    plain: Products
    rotated: Products
    leakage_lower_dbm: float
    leakage_upper_dbm: float


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def check_rotations(turns):
    steps = sorted(round(turn % 360.0, 6) for turn in turns)
    if steps != [0.0, 120.0, 240.0]:
        raise MeasureError(f"turns {list(turns)} degrees are not 0, 120 and 240")


def check_turn(label, measured, expected):
    if abs(wrapped(measured - expected)) > TURN_TOLERANCE_DEG:
        raise MeasureError(f"{label} turned by {wrapped(measured):.2f} degrees, not {wrapped(expected):.2f}; "
                           "the run does not hold the delay its bench names")


def separate(runs, frequencies):
    """Split each IM3 bin of three runs into the product and the fundamentals' leakage.

    runs holds (turn in degrees, {frequency: complex bin}) with the 0-degree run first.
    In a run turned by theta the 14.1 GHz fundamental turns by theta, the lower IM3 by
    -theta and the upper IM3 by +2 theta, while the 14.0 GHz fundamental stays. Over three
    turns 120 degrees apart only the IM3 survives each weighted sum.
    """
    fundamental_lower, fundamental_upper, im3_lower, im3_upper = frequencies
    turns = [turn for turn, _ in runs]
    if len(runs) != 3 or turns[0] != 0.0:
        raise MeasureError(f"three runs with the 0-degree one first are needed, got turns {turns}")
    check_rotations(turns)

    plain = runs[0][1]
    for turn, bins in runs[1:]:
        label = f"run turned by {turn:g} degrees"
        check_turn(f"{label}: the {fundamental_upper / 1e9:g} GHz tone",
                   math.degrees(cmath.phase(bins[fundamental_upper] / plain[fundamental_upper])), turn)
        check_turn(f"{label}: the {fundamental_lower / 1e9:g} GHz tone",
                   math.degrees(cmath.phase(bins[fundamental_lower] / plain[fundamental_lower])), 0.0)

    lower = sum(bins[im3_lower] * cmath.exp(1j * math.radians(turn)) for turn, bins in runs) / 3
    upper = sum(bins[im3_upper] * cmath.exp(-2j * math.radians(turn)) for turn, bins in runs) / 3

    fundamentals = (power_dbm(abs(plain[fundamental_lower])), power_dbm(abs(plain[fundamental_upper])))
    return Separated(
        plain=Products(*fundamentals, power_dbm(abs(plain[im3_lower])), power_dbm(abs(plain[im3_upper]))),
        rotated=Products(*fundamentals, power_dbm(abs(lower)), power_dbm(abs(upper))),
        leakage_lower_dbm=power_dbm(abs(plain[im3_lower] - lower)),
        leakage_upper_dbm=power_dbm(abs(plain[im3_upper] - upper)),
    )


def run_bins(path, frequencies):
    return output_bins(read_plot(path), frequencies, WINDOW_START, WINDOW_LENGTH)


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of bench {bench} at corner {corner}")
    return folder


def range_figures(folders, pins, frequencies):
    """Figures of one range from its three run folders, 0-degree first, as (turn, folder)."""
    levels = {}
    for level, name in LEVEL_FILES.items():
        runs = [(turn, run_bins(folder / name, frequencies)) for turn, folder in folders]
        levels[level] = separate(runs, frequencies)

    # every slope is accepted here and judged below, so an OIP3 is printed in any case
    unlimited = (-math.inf, math.inf)
    plain = intercept(levels["low"].plain, levels["high"].plain, *pins, slope_limits=unlimited)
    rotated = intercept(levels["low"].rotated, levels["high"].rotated, *pins, slope_limits=unlimited)

    figures = {}
    for level, result in levels.items():
        for side in ("lower", "upper"):
            fundamental = getattr(result.plain, f"fundamental_{side}")
            im3_plain = getattr(result.plain, f"im3_{side}")
            im3_rotated = getattr(result.rotated, f"im3_{side}")
            leakage = getattr(result, f"leakage_{side}_dbm")
            figures[f"{level}_fundamental_{side}_dbm"] = fundamental
            figures[f"{level}_im3_{side}_plain_dbm"] = im3_plain
            figures[f"{level}_im3_{side}_rotated_dbm"] = im3_rotated
            figures[f"{level}_im3_{side}_difference_db"] = im3_plain - im3_rotated
            figures[f"{level}_leakage_{side}_dbm"] = leakage
            figures[f"{level}_leakage_{side}_relative_db"] = leakage - im3_rotated
    for name, result in (("plain", plain), ("rotated", rotated)):
        figures[f"im3_lower_slope_{name}"] = result["im3_slope_low_side"]
        figures[f"im3_upper_slope_{name}"] = result["im3_slope_high_side"]
    figures["gain_db"] = rotated["gain_db"]
    figures["oip3_plain_dbm"] = plain["oip3_dbm"]
    figures["oip3_rotated_dbm"] = rotated["oip3_dbm"]
    return figures


def slope_notes(range_name, figures):
    notes = []
    for name in ("plain", "rotated"):
        outside = [f"{side} side {figures[f'im3_{side}_slope_{name}']:.3f}" for side in ("lower", "upper")
                   if not SLOPE_LIMITS[0] <= figures[f"im3_{side}_slope_{name}"] <= SLOPE_LIMITS[1]]
        if outside:
            notes.append(f"{range_name}: {name} IM3 slope outside {SLOPE_LIMITS[0]} to {SLOPE_LIMITS[1]} dB/dB "
                         f"({', '.join(outside)}), so twotone.intercept would refuse its OIP3")
    return notes


def corner_figures(run, corner):
    frequencies = output_frequencies(LO, *IF_TONES)
    results = {}
    for range_name, (bench, pins) in RANGES.items():
        folders = [(turn, bench_folder(run, bench + suffix, corner)) for suffix, turn in ROTATIONS]
        results[range_name] = range_figures(folders, pins, frequencies)
    return results


def table(results, corner, notes):
    lines = [
        f"# Delay-rotated two-tone at {corner}",
        "",
        "| range | tone (dBm) | side | fundamental (dBm) | IM3 plain (dBm) | IM3 rotated (dBm) "
        "| plain - rotated (dB) | leakage (dBm) | leakage - IM3 (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for range_name, figures in results.items():
        pins = RANGES[range_name][1]
        for level, pin in zip(LEVEL_FILES, pins):
            for side in ("lower", "upper"):
                values = [figures[f"{level}_{name}"] for name in (
                    f"fundamental_{side}_dbm", f"im3_{side}_plain_dbm", f"im3_{side}_rotated_dbm",
                    f"im3_{side}_difference_db", f"leakage_{side}_dbm", f"leakage_{side}_relative_db")]
                cells = " | ".join(f"{value:.2f}" for value in values)
                lines.append(f"| {range_name} | {pin:g} | {side} | {cells} |")
    lines += [
        "",
        "| range | slope lower plain | slope lower rotated | slope upper plain | slope upper rotated "
        "| gain (dB) | OIP3 plain (dBm) | OIP3 rotated (dBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for range_name, figures in results.items():
        slopes = " | ".join(f"{figures[f'im3_{side}_slope_{name}']:.3f}"
                            for side in ("lower", "upper") for name in ("plain", "rotated"))
        lines.append(f"| {range_name} | {slopes} | {figures['gain_db']:.2f} | {figures['oip3_plain_dbm']:.2f} "
                     f"| {figures['oip3_rotated_dbm']:.2f} |")
    if notes:
        lines += [""] + [f"Note: {note}." for note in notes]
    return "\n".join(lines) + "\n"


def report(run, corner, output):
    results = corner_figures(run, corner)
    text = format_figures({f"{range_name}_{name}": value
                           for range_name, figures in results.items() for name, value in figures.items()})
    notes = [note for range_name, figures in results.items() for note in slope_notes(range_name, figures)]
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "rotated.md").write_text(table(results, corner, notes))
    return text + "".join(f"\nnote: {note}" for note in notes)


def check_run(folder):
    """Fundamentals of a rotated run, once both levels are found whole."""
    frequencies = output_frequencies(LO, *IF_TONES)
    figures = {}
    for level, name in LEVEL_FILES.items():
        bins = run_bins(folder / name, frequencies)
        for side, frequency in zip(("lower", "upper"), frequencies[:2]):
            figures[f"{level}_fundamental_{side}_dbm"] = power_dbm(abs(bins[frequency]))
    return format_figures(figures)


def main():
    command = argparse.ArgumentParser(description="IM3 and leakage from the 0, 120 and 240 degree two-tone runs")
    command.add_argument("run", nargs="?", help="signoff sim --out folder of the six runs")
    command.add_argument("--corner", help="corner of the runs")
    command.add_argument("--output", help="folder for rotated.md (default: the run folder)")
    command.add_argument("--check-run", action="store_true",
                         help="post command of a rotated bench: check that its run folder holds both "
                              "levels, whole, and print their fundamentals")
    command.add_argument("--dir", help="with --check-run: run folder (default: $SIGNOFF_DIR)")
    arguments = command.parse_args()

    try:
        if arguments.check_run:
            print(check_run(run_folder(arguments.dir)))
            return
        if not arguments.run or not arguments.corner:
            command.error("a run folder and --corner are needed")
        print(report(arguments.run, arguments.corner, arguments.output or arguments.run))
    except MeasureError as error:
        print(f"rotated: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
