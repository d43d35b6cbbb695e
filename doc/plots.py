#!/usr/bin/env python3
"""Datasheet curves as PNG files, from a sign-off folder and a folder of model sweeps."""
import argparse
import csv
import io
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadmix_measure.common import MeasureError
from gadmix_measure.raw import read_plot
from gadmix_measure.settle import sliding_amplitude, steady_amplitude
from gadmix_measure.spectrum import differential
from gadmix_measure.twotone import measure_products

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RANGES = ("linear", "lowpower")
RANGE_NAMES = {"linear": "linear", "lowpower": "low-power"}
RANGE_STYLES = {"linear": "-", "lowpower": "--"}
SAMPLES = 20
LIMITS_FILE = ROOT / "signoff" / "gadmix.limits.toml"

LO_HZ = 13e9
IF_LOWER_HZ = 1.00e9
IF_UPPER_HZ = 1.10e9
TWOTONE_LEVELS = {"linear": (-35.0, -25.0), "lowpower": (-40.0, -30.0)}

EDGE_S = 20e-9
WINDOW_S = 1e-9
WINDOW_STEP_S = 0.1e-9
STEADY_AFTER_S = 10e-9
SETTLE_BAND_DB = 0.5
RECORD_END_S = 60e-9

FIGURE_SIZE = (6.4, 4.2)
DPI = 100
STYLE = {
    "font.size": 9,
    "axes.labelsize": 9,
    "axes.titlesize": 9,
    "legend.fontsize": 8,
    "xtick.labelsize": 8,
    "ytick.labelsize": 8,
    "axes.grid": True,
    "grid.alpha": 0.35,
    "grid.linewidth": 0.6,
    "legend.framealpha": 0.9,
}


class PlotError(Exception):
    """Input that cannot give a complete plot."""


# Input files

def folder(path):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{path}: folder not found")
    return path


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    return path


def read_columns(path, names):
    """Named columns of a CSV file as float arrays, every value finite."""
    path = existing(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise PlotError(f"{path}: empty file")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    body = [row for row in rows[1:] if any(cell.strip() for cell in row)]
    if len(body) < 2:
        raise PlotError(f"{path}: fewer than two rows of data")
    columns = {}
    for name in names:
        position = header.index(name)
        try:
            values = np.array([float(row[position]) for row in body])
        except (IndexError, ValueError):
            raise PlotError(f"{path}: column {name} holds a missing or unreadable value") from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: column {name} holds NaN or infinite values")
        columns[name] = values
    return columns


def read_summary(path, names):
    path = existing(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0][:2]] != ["name", "value"]:
        raise PlotError(f"{path}: header is not 'name,value'")
    values = {}
    for row in rows[1:]:
        if len(row) >= 2:
            try:
                values[row[0].strip()] = float(row[1])
            except ValueError:
                raise PlotError(f"{path}: unreadable value for {row[0].strip()}") from None
    result = {}
    for name in names:
        if name not in values:
            raise PlotError(f"{path}: no row {name}")
        if not math.isfinite(values[name]):
            raise PlotError(f"{path}: row {name} is {values[name]}")
        result[name] = values[name]
    return result


def read_post_log(path, names):
    """Figures from the 'name = value' lines that a bench's post command printed."""
    path = existing(path)
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                continue
    result = {}
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise PlotError(f"{path}: no figure {name}")
        result[name] = values[name]
    return result


def spec_limit(name):
    """A row's limit from the locked limits file that the sign-off judges against."""
    with open(existing(LIMITS_FILE), "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name:
            for side in ("min", "max"):
                if side in row:
                    return float(row[side])
    raise PlotError(f"{LIMITS_FILE}: no limit for row {name}")


def sorted_by(columns, key):
    order = np.argsort(columns[key], kind="stable")
    return {name: values[order] for name, values in columns.items()}


# Gathering

GM_COLUMNS = ["vin", "gm_ideal", "gm_linear", "gm_lowpower", "gm_linear_isothermal", "gm_lowpower_isothermal"]


def gather_gm_curve(signoff, model):
    base = folder(signoff / "spec" / "gm_sweep")
    curves = {corner: sorted_by(read_columns(base / corner / "gm_curve.csv", GM_COLUMNS), "vin")
              for corner in CORNERS}
    return [base], curves


def gather_twotone(signoff, model):
    model = folder(model)
    sources = []
    points = {}
    for name in RANGES:
        base = folder(signoff / "spec" / f"twotone_{name}")
        sources.append(base)
        for corner in CORNERS:
            run = folder(base / corner)
            levels = []
            for pin, stem in zip(TWOTONE_LEVELS[name], ("twotone_lo", "twotone_hi")):
                plot = read_plot(existing(run / f"{stem}.raw"))
                products = measure_products(plot, LO_HZ, IF_LOWER_HZ, IF_UPPER_HZ)
                levels.append((pin,
                               min(products.fundamental_lower, products.fundamental_upper),
                               max(products.im3_lower, products.im3_upper)))
            points[name, corner] = np.array(levels)
    lines = {(name, corner): sorted_by(read_columns(folder(model / corner) / f"{name}_twotone.csv",
                                                    ["pin_dbm", "fundamental_dbm", "im3_dbm", "oip3_dbm"]),
                                       "pin_dbm")
             for name in RANGES for corner in CORNERS}
    limits = {name: spec_limit(f"oip3_{name}") for name in RANGES}
    return sources + [model], (lines, points, limits)


def gather_compression(signoff, model):
    model = folder(model)
    lines = {}
    marks = {}
    for corner in CORNERS:
        run = folder(model / corner)
        summary = read_summary(run / "summary.csv",
                               [f"p1db_{side}_{name}_dbm" for name in RANGES for side in ("in", "out")])
        for name in RANGES:
            lines[name, corner] = sorted_by(read_columns(run / f"{name}_compression.csv",
                                                         ["pin_dbm", "pout_dbm", "gain_db"]), "pin_dbm")
            marks[name, corner] = (summary[f"p1db_in_{name}_dbm"], summary[f"p1db_out_{name}_dbm"])
    return [model], (lines, marks)


def gather_lo_leakage(signoff, model):
    base = folder(signoff / "spec" / "lo_leakage")
    names = [f"lo_leak_{name}_dbm" for name in RANGES]
    leakage = {}
    for corner in CORNERS:
        figures = [read_post_log(folder(base / f"{corner}_sample_{sample}") / "post.log", names)
                   for sample in range(1, SAMPLES + 1)]
        for name in RANGES:
            leakage[name, corner] = np.array([figure[f"lo_leak_{name}_dbm"] for figure in figures])
    limit = spec_limit("lo_leakage_linear")
    if spec_limit("lo_leakage_lowpower") != limit:
        raise PlotError(f"{LIMITS_FILE}: the two LO leakage rows differ, and the plot draws one limit")
    return [base], (leakage, limit)


def tone_record(plot):
    return sliding_amplitude(plot.scale, differential(plot), IF_LOWER_HZ, WINDOW_S, WINDOW_STEP_S,
                             label=str(plot.path))


def gather_range_step(signoff, model):
    run = folder(folder(signoff / "spec" / "range_step") / "tt")
    records = {}
    for name in RANGES:
        ends, amplitudes = tone_record(read_plot(existing(run / f"steady_{name}.raw")))
        reference = steady_amplitude(ends, amplitudes, WINDOW_S, STEADY_AFTER_S)
        if not reference > 0:
            raise PlotError(f"{run}: no {IF_LOWER_HZ / 1e9:.2f} GHz tone in steady_{name}.raw")
        ends, amplitudes = tone_record(read_plot(existing(run / f"step_to_{name}.raw")))
        if ends[-1] < RECORD_END_S:
            raise PlotError(f"{run}: step_to_{name}.raw ends at {ends[-1] * 1e9:.1f} ns, "
                            f"before {RECORD_END_S * 1e9:.0f} ns")
        shown = ends <= RECORD_END_S + WINDOW_STEP_S / 2
        if not np.all(amplitudes[shown] > 0):
            raise PlotError(f"{run}: step_to_{name}.raw has windows with no {IF_LOWER_HZ / 1e9:.2f} GHz tone")
        records[name] = (ends[shown], 20 * np.log10(amplitudes[shown] / reference))
    return [run], records


# Drawing

def new_figure(columns=1):
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    axes = figure.subplots(1, columns, sharey=columns > 1)
    return figure, axes


def draw_gm_curve(curves):
    figure, panels = new_figure(columns=2)
    typical = curves["tt"]
    millivolts = 1e3 * typical["vin"]
    sweeps = (("", "specified DC sweep, self-heating on"),
              ("_isothermal", "isothermal DC sweep, self-heating off"))
    for (suffix, title), axes in zip(sweeps, panels):
        axes.plot(millivolts, 1e3 * typical["gm_ideal"], color="0.35", linestyle=":", linewidth=1.6,
                  label="ideal sum of sech² (tt)")
        axes.plot(millivolts, 1e3 * typical["gm_linear" + suffix], color=COLOURS["tt"], linewidth=2.0,
                  label="linear range, tt")
        axes.plot(millivolts, 1e3 * typical["gm_lowpower" + suffix], color=COLOURS["tt"], linestyle="--",
                  linewidth=2.0, label="low-power range, tt")
        for corner in ("slow_cold", "fast_hot"):
            curve = curves[corner]
            axes.plot(1e3 * curve["vin"], 1e3 * curve["gm_linear" + suffix], color=COLOURS[corner],
                      linewidth=0.9, label=f"linear range, {corner}")
        axes.set_title(title)
        axes.set_xlabel("differential input (mV)")
        axes.set_xlim(millivolts[0], millivolts[-1])
    panels[0].set_ylabel("transconductance (mS)")
    lowest = min(1e3 * curve[column].min() for curve in curves.values() for column in GM_COLUMNS[1:])
    panels[0].set_ylim(bottom=min(0.0, lowest))
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="outside lower center", ncols=3)
    return figure


def draw_twotone(data):
    lines, points, limits = data
    figure, panels = new_figure(columns=2)
    lowest = []
    for name, axes in zip(RANGES, panels):
        for corner in CORNERS:
            line = lines[name, corner]
            colour = COLOURS[corner]
            axes.plot(line["pin_dbm"], line["fundamental_dbm"], color=colour, linewidth=1.2)
            axes.plot(line["pin_dbm"], line["im3_dbm"], color=colour, linewidth=1.2, linestyle="--")
            level = points[name, corner]
            axes.plot(level[:, 0], level[:, 1], "o", color=colour, markersize=5, markeredgecolor="k",
                      markeredgewidth=0.5)
            axes.plot(level[:, 0], level[:, 2], "^", color=colour, markersize=5, markeredgecolor="k",
                      markeredgewidth=0.5)
            lowest.append(level[:, 2].min())
        axes.axhline(limits[name], color="k", linestyle="-.", linewidth=0.9)
        axes.text(0.03, limits[name], f"OIP3 limit {limits[name]:+g} dBm", va="bottom", fontsize=8,
                  transform=axes.get_yaxis_transform())
        axes.set_title(f"{RANGE_NAMES[name]} range")
        axes.set_xlabel("input power per tone (dBm)")
        pins = np.concatenate([lines[name, corner]["pin_dbm"] for corner in CORNERS])
        axes.set_xlim(pins.min(), pins.max())
    panels[0].set_ylabel("output power per tone (dBm)")

    # Stop the view 30 dB under the lowest transistor IM3. The model's IM3 at its lowest
    # levels can lie far under the simulator floor and would squeeze the points together.
    data_floor = min(min(line["im3_dbm"].min() for line in lines.values()), min(lowest))
    top = max(max(line["fundamental_dbm"].max() for line in lines.values()), max(limits.values()))
    panels[0].set_ylim(max(data_floor, min(lowest) - 30) - 3, top + 8)

    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [
        Line2D([], [], color="0.3", label="model, fundamental"),
        Line2D([], [], color="0.3", linestyle="--", label="model, IM3"),
        Line2D([], [], color="0.6", marker="o", linestyle="", markeredgecolor="k", markeredgewidth=0.5,
               label="transistors, fundamental"),
        Line2D([], [], color="0.6", marker="^", linestyle="", markeredgecolor="k", markeredgewidth=0.5,
               label="transistors, IM3"),
    ]
    panels[1].legend(handles=handles, loc="lower right", fontsize=7.5)
    return figure


def draw_compression(data):
    lines, marks = data
    figure, axes = new_figure()
    for name in RANGES:
        for corner in CORNERS:
            line = lines[name, corner]
            axes.plot(line["pin_dbm"], line["pout_dbm"], color=COLOURS[corner],
                      linestyle=RANGE_STYLES[name], linewidth=1.3)
            pin, pout = marks[name, corner]
            axes.plot([pin], [pout], "o", color=COLOURS[corner], markersize=6, markeredgecolor="k",
                      markeredgewidth=0.6)
    axes.set_xlabel(f"input power at {IF_LOWER_HZ / 1e9:.2f} GHz (dBm)")
    axes.set_ylabel(f"output power at {(LO_HZ + IF_LOWER_HZ) / 1e9:.2f} GHz (dBm)")
    pins = np.concatenate([line["pin_dbm"] for line in lines.values()])
    axes.set_xlim(pins.min(), pins.max())
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="0.3", linestyle=RANGE_STYLES[name], label=f"{RANGE_NAMES[name]} range")
                for name in RANGES]
    handles.append(Line2D([], [], color="0.6", marker="o", linestyle="", markeredgecolor="k",
                          markeredgewidth=0.6, label="P1dB"))
    axes.legend(handles=handles, loc="upper left")
    return figure


def draw_lo_leakage(data):
    leakage, limit = data
    figure, axes = new_figure()
    offsets = {"linear": -0.17, "lowpower": 0.17}
    markers = {"linear": "o", "lowpower": "s"}
    colours = {"linear": "tab:blue", "lowpower": "tab:orange"}

    # Fixed spread within each strip
    spread = 0.14 * (((np.arange(SAMPLES) * 0.618034) % 1.0) - 0.5)
    for position, corner in enumerate(CORNERS):
        for name in RANGES:
            axes.plot(position + offsets[name] + spread, leakage[name, corner], markers[name],
                      color=colours[name], markersize=4.5, alpha=0.85, markeredgewidth=0.5,
                      markeredgecolor="k", label=f"{RANGE_NAMES[name]} range" if position == 0 else None)
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.2, label=f"limit {limit:g} dBm")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.grid(axis="x", visible=False)
    axes.set_xlabel("corner")
    axes.set_ylabel(f"LO leakage at {LO_HZ / 1e9:g} GHz (dBm)")
    values = np.concatenate(list(leakage.values()))
    axes.set_ylim(min(values.min(), limit) - 4, max(values.max(), limit) + 6)
    axes.legend(loc="upper right", ncols=3)
    return figure


def draw_range_step(records):
    figure, axes = new_figure()
    axes.axhspan(-SETTLE_BAND_DB, SETTLE_BAND_DB, color="0.85", label=f"±{SETTLE_BAND_DB:g} dB")
    axes.axvline(EDGE_S * 1e9, color="0.3", linestyle=":", linewidth=1.0, label="range pin edge")
    colours = {"linear": "tab:blue", "lowpower": "tab:orange"}
    lowest = -1.5
    highest = 1.5
    for name in RANGES:
        ends, level = records[name]
        axes.plot(ends * 1e9, level, color=colours[name], linewidth=1.4,
                  label=f"to {RANGE_NAMES[name]} range")
        lowest = min(lowest, level.min())
        highest = max(highest, level.max())
    axes.set_xlim(0, RECORD_END_S * 1e9)
    axes.set_ylim(lowest - 0.3, highest + 0.3)
    axes.set_xlabel("time, end of the 1 ns window (ns)")
    axes.set_ylabel("IF tone relative to its steady value (dB)")
    handles, labels = axes.get_legend_handles_labels()
    axes.legend(handles[2:] + handles[:2], labels[2:] + labels[:2], loc="upper right")
    return figure


PLOTS = {
    "gm_curve": (gather_gm_curve, draw_gm_curve, ("signoff",)),
    "twotone": (gather_twotone, draw_twotone, ("signoff", "model")),
    "compression": (gather_compression, draw_compression, ("model",)),
    "lo_leakage": (gather_lo_leakage, draw_lo_leakage, ("signoff",)),
    "range_step": (gather_range_step, draw_range_step, ("signoff",)),
}


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)

    # Quantize to 256 colours, which keeps a plot near a third of its full-colour size
    image = Image.open(buffer).convert("RGB").quantize(colors=256)

    # Write beside the target and rename to leave no partial PNG after a failed save
    partial = path.with_name(f".{path.name}.partial")
    try:
        image.save(partial, format="PNG", optimize=True)
        os.replace(partial, path)
    finally:
        if partial.exists():
            partial.unlink()


def run(arguments):
    chosen = list(dict.fromkeys(arguments.only or PLOTS))
    for name in chosen:
        for option in PLOTS[name][2]:
            if getattr(arguments, option) is None:
                raise PlotError(f"{name}.png needs --{option}")
    signoff = folder(arguments.signoff) if arguments.signoff else None
    if signoff is not None:
        folder(signoff / "spec")

    # Read every input before drawing to leave the PNGs untouched when one is missing
    gathered = {}
    for name in chosen:
        gathered[name] = PLOTS[name][0](signoff, Path(arguments.model) if arguments.model else None)

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    matplotlib.rcParams.update(STYLE)
    for name in chosen:
        sources, data = gathered[name]
        path = output / f"{name}.png"
        save(PLOTS[name][1](data), path)
        print(f"{path} from {', '.join(str(source) for source in sources)}")


def main():
    command = argparse.ArgumentParser(description="datasheet plots from sign-off and model-sweep folders")
    command.add_argument("--signoff", help="sign-off output folder (holds spec/BENCH/CORNER)")
    command.add_argument("--model", help="model sweep folder (holds CORNER/*.csv)")
    command.add_argument("--output", default=str(ROOT / "doc"), help="folder for the PNG files")
    command.add_argument("--only", action="append", choices=list(PLOTS), metavar="NAME",
                         help=f"draw only this plot, repeatable ({', '.join(PLOTS)})")
    arguments = command.parse_args()
    try:
        run(arguments)
    except (PlotError, MeasureError, OSError) as error:
        print(f"plots: {' '.join(str(error).split())}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
