"""Errors, run-folder access and figure printing for every post command."""

import argparse
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def run_folder(explicit=None):
    if explicit:
        folder = Path(explicit)
    else:
        name = os.environ.get("SIGNOFF_DIR")
        if not name:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
        folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def temperature_c(explicit=None):
    if explicit is not None:
        return float(explicit)
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set and no --temp-c was given")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP={text!r} is not a number") from None


def thermal_voltage(temp_c):
    boltzmann = 1.380649e-23
    charge = 1.602176634e-19
    return boltzmann * (temp_c + 273.15) / charge


def parser(description):
    result = argparse.ArgumentParser(description=description)
    result.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return result


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main_guard(program, function):
    """Run a post command, printing its figures only when every one of them was computed."""
    try:
        figures = function()
        text = format_figures(figures)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    print(text)
