#!/usr/bin/env python3
"""Upconvert floor bins or linear two-tone products with npn13G2 self-heating switched off cell by cell (make self-heating)."""
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gadmix_measure.common import MeasureError  # noqa: E402
from gadmix_measure.netlist import devices, read_netlist, strip_comment  # noqa: E402
from gadmix_measure.raw import read_plot  # noqa: E402
from gadmix_measure.twotone import SlopeRejected, intercept, measure_products  # noqa: E402
from gadmix_measure.upconvert import RANGES, lo_swing_figures, upconvert_figures  # noqa: E402

# Each variant lists (cell, instance names); None takes every npn13G2 of the cell, "*" every cell
VARIANTS = {
    "none": [],
    "all": [("*", None)],
    "followers": [("lo_buffer", ["xqfp", "xqfn"])],
    "limiter": [("lo_buffer", [f"xql{side}{unit}" for side in "pn" for unit in range(1, 9)])],
    "quad": [("quad", None)],
    "triplet": [("triplet", None)],
    "tails": [("tails", None)],
    "level_diodes": [("lo_buffer", ["xqd1", "xqd2", "xqd3"])],
    "bias": [("bias", None)],
    "lo_buffer": [("lo_buffer", None)],
}
BENCHES = {
    "upconvert": ("upconvert_linear.raw", "upconvert_lowpower.raw"),
    "twotone_linear": ("twotone_lo.raw", "twotone_hi.raw"),
}
UPCONVERT_PIN = -35.0
FLOOR_HZ = (13.90e9, 14.20e9)
QUAD_BASES = ("v(xdut.qbp)", "v(xdut.qbn)")
TWOTONE_PINS = (-35.0, -25.0)
LO_HZ = 13e9
IF_HZ = (1.00e9, 1.10e9)
NPN = "npn13g2"


class RunError(Exception):
    """A run or a measurement that gives no figure."""


def npn_lines(lines):
    """(line index, cell, instance name) of every npn13G2 instance line."""
    cell = None
    for index, line in enumerate(lines):
        words = strip_comment(line).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x"):
            bare = [word.lower() for word in words[1:] if "=" not in word]
            if bare and bare[-1] == NPN:
                yield index, cell, keyword


def schematic_count(cell):
    """npn13G2 instances of a cell's schematic, dummies included; the extraction must have as many."""
    path = ROOT / "cells" / f"{cell}.sp"
    if not path.is_file():
        raise RunError(f"no schematic {path} to count the npn13G2 of cell {cell}")
    return sum(1 for _ in npn_lines(path.read_text().splitlines()))


def switch_off(cells_text, selections):
    """cells.spice with selft=0 on the selected instance lines, and the (cell, instance) pairs edited."""
    lines = cells_text.splitlines()
    found = list(npn_lines(lines))
    defined = [line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ")]
    edited = []
    for cell, names in selections:
        if cell == "*":
            matches = found
            expected = sum(schematic_count(name) for name in defined)
        elif names is None:
            matches = [item for item in found if item[1] == cell]
            expected = schematic_count(cell)
        else:
            matches = [item for item in found if item[1] == cell and item[2] in names]
            expected = len(names)
            missing = sorted(set(names) - {item[2] for item in matches})
            if missing:
                raise RunError(f"cell {cell} has no npn13G2 named {', '.join(missing)}")
        if len(matches) != expected:
            raise RunError(f"cell {cell}: {len(matches)} npn13G2 lines matched, the cell has {expected}")
        for index, line_cell, name in matches:
            if re.search(r"\bselft\s*=", lines[index], re.IGNORECASE):
                raise RunError(f"cell {line_cell}: {name} already sets selft")
            lines[index] = strip_comment(lines[index]) + " selft=0"
            edited.append((line_cell, name))
    return "\n".join(lines) + "\n", edited


def temperature_nodes(folder, edited, every):
    """Thermal nodes of the first and last device switched off in each cell."""
    netlist = read_netlist([(folder / "run.sp", True)], root=ROOT, run_folder=folder)
    paths = {device.path for device in devices(netlist)}
    if every and len(paths) != len(edited):
        raise RunError(f"{folder / 'run.sp'} has {len(paths)} npn13G2, but {len(edited)} lines were edited")
    mixer = netlist.subckts.get("gadmix")
    tops = [instance.name for instance in netlist.top if instance.subckt == "gadmix"]
    if mixer is None or len(tops) != 1:
        raise RunError(f"{folder / 'run.sp'}: expected one instance of subcircuit gadmix")
    nodes = []
    for cell in dict.fromkeys(cell for cell, _ in edited):
        owners = [instance.name for instance in mixer.instances if instance.subckt == cell]
        if len(owners) != 1:
            raise RunError(f"cell {cell} is placed {len(owners)} times in gadmix, so its device count is unclear")
        names = [name for line_cell, name in edited if line_cell == cell]
        for name in dict.fromkeys([names[0], names[-1]]):
            path = f"{tops[0]}.{owners[0]}.{name}"
            if path not in paths:
                raise RunError(f"{path} is not an npn13G2 of the expanded deck")
            nodes.append(f"v({path}.t)")
    return nodes


def signoff_base(bench, corner, folder, log):
    """The as-drawn run of one bench, and its run folder."""
    command = ["signoff", "sim", "signoff/gadmix.toml", bench, "--corner", corner, "--out", str(folder)]
    log(" ".join(command))
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    run = folder / "spec" / bench / corner
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    missing = [name for name in ("run.sp", "cells.spice", "run.log.cmd", "run.log", *BENCHES[bench])
               if not (run / name).is_file()]
    if missing:
        raise RunError(f"signoff sim {bench} at {corner} left no {', '.join(missing)} in {run} "
                       f"(exit {done.returncode})\n{done.stdout}\n{done.stderr}")
    check_log(run / "run.log")
    init = folder / "spice" / ".spiceinit"
    if not init.is_file() or "set num_threads=1" not in init.read_text():
        raise RunError(f"{init} is missing or does not set one thread")
    return run, minutes


def check_log(path):
    text = path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*error\b", line, re.IGNORECASE) or "aborted" in line.lower()]
    if bad:
        raise RunError(f"{path}: {bad[0].strip()}")


def ngspice_command(base):
    """The ngspice call of run.log.cmd, without its folder."""
    text = (base / "run.log.cmd").read_text().strip()
    match = re.fullmatch(r"cd (\S+) && (.*\bngspice -b) (\S+)", text)
    if not match or Path(match.group(1)) != base or Path(match.group(3)) != base / "run.sp":
        raise RunError(f"{base / 'run.log.cmd'}: unexpected command {text!r}")
    return shlex.split(match.group(2))


def prepare(base, folder, selections):
    """A copy of the base run folder with the selected devices switched off, and its thermal nodes."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(base, folder, ignore=shutil.ignore_patterns("*.raw", "*.log", "*.cmd"))
    cells, edited = switch_off((base / "cells.spice").read_text(), selections)
    (folder / "cells.spice").write_text(cells)

    nodes = temperature_nodes(folder, edited, any(cell == "*" for cell, _ in selections))
    deck = (folder / "run.sp").read_text()
    if "\n.control" not in deck.lower():
        raise RunError(f"{folder / 'run.sp'}: no .control block")
    start = deck.lower().index("\n.control") + 1
    (folder / "run.sp").write_text(deck[:start] + f".save {' '.join(nodes)}\n" + deck[start:])
    return len(edited), nodes


def run_ngspice(command, folder, spiceinit, raws, nodes):
    """One ngspice run in a prepared copy; the switched-off thermal nodes must stay at 0 K."""
    # signoff hands ngspice its .spiceinit (OSDI models, one thread) through SPICE_USERINIT_DIR
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit), OMP_NUM_THREADS="1")
    full = [*command, str(folder / "run.sp")]
    (folder / "run.log.cmd").write_text(f"cd {folder} && {shlex.join(full)}\n")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(full, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise RunError(f"ngspice exit {done.returncode} in {folder}, see run.log")
    check_log(folder / "run.log")
    for name in raws:
        if not (folder / name).is_file():
            raise RunError(f"{folder / name} was not written")
        plot = read_plot(folder / name)
        for node in nodes:
            rise = float(abs(plot.vector(node)).max())
            if rise > 1e-9:
                raise RunError(f"{folder / name}: {node} rises to {rise:.3g} K with self-heating off")
    return minutes


def measure_upconvert(folder):
    plots = {name: read_plot(folder / raw) for name, raw in zip(RANGES, BENCHES["upconvert"])}
    result = upconvert_figures(plots, UPCONVERT_PIN, LO_HZ, IF_HZ[0], FLOOR_HZ, bins=True)
    result.update(lo_swing_figures(plots, LO_HZ, *QUAD_BASES))
    return result


def measure_twotone(folder):
    """Each level's products, both IM3 slopes, and the OIP3 or the reason the pair gives none."""
    low, high = (measure_products(read_plot(folder / raw), LO_HZ, *IF_HZ) for raw in BENCHES["twotone_linear"])
    step = TWOTONE_PINS[1] - TWOTONE_PINS[0]
    result = {
        TWOTONE_PINS[0]: low,
        TWOTONE_PINS[1]: high,
        "im3_slope_low_side": (high.im3_lower - low.im3_lower) / step,
        "im3_slope_high_side": (high.im3_upper - low.im3_upper) / step,
        "oip3_dbm": None,
        "message": "",
    }
    try:
        result["oip3_dbm"] = intercept(low, high, *TWOTONE_PINS)["oip3_dbm"]
    except SlopeRejected as error:
        result["message"] = str(error)
    return result


def upconvert_table(rows):
    lines = [
        "| variant | devices off | linear 13.9 GHz | linear 14.2 GHz | low-power 13.9 GHz | low-power 14.2 GHz "
        "| linear gain | low-power gain | linear LO swing | low-power LO swing | run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, count, minutes, result in rows:
        cells = [f"{result[f'floor_{band}_{label}_dbm']:.1f} dBm"
                 for band in ("linear", "lowpower") for label in ("13p90", "14p20")]
        cells += [f"{result[f'gain_{band}_db']:.2f} dB" for band in ("linear", "lowpower")]
        cells += [f"{result[f'lo_swing_{band}_v']:.3f} V" for band in ("linear", "lowpower")]
        lines.append(f"| {name} | {count} | " + " | ".join(cells) + f" | {minutes:.1f} min |")
    return lines


def twotone_table(rows):
    low, high = TWOTONE_PINS
    lines = [
        f"| variant | devices off | IM3 slopes (lower, upper) | OIP3 | fundamentals at {low:g} dBm "
        f"| IM3 at {low:g} dBm (lower, upper) | IM3 at {high:g} dBm (lower, upper) | run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    for name, count, minutes, result in rows:
        oip3 = "rejected" if result["oip3_dbm"] is None else f"{result['oip3_dbm']:+.2f} dBm"
        first, second = result[low], result[high]
        lines.append(
            f"| {name} | {count} | {result['im3_slope_low_side']:.3f}, {result['im3_slope_high_side']:.3f} "
            f"| {oip3} | {first.fundamental_lower:.2f}, {first.fundamental_upper:.2f} dBm "
            f"| {first.im3_lower:.1f}, {first.im3_upper:.1f} dBm | {second.im3_lower:.1f}, {second.im3_upper:.1f} dBm "
            f"| {minutes:.1f} min |")
        if result["message"]:
            notes.append(f"- {name}: {result['message']}")
    return lines + ([""] + notes if notes else [])


def main():
    command = argparse.ArgumentParser(description=__doc__)
    command.add_argument("--corner", default="fast_hot")
    command.add_argument("--bench", choices=sorted(BENCHES), default="upconvert")
    command.add_argument("--variants", nargs="+", choices=list(VARIANTS), default=list(VARIANTS))
    command.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    arguments = command.parse_args()
    if arguments.jobs < 1:
        sys.exit("self_heating: --jobs must be at least 1")

    start = time.monotonic()
    output = ROOT / "build" / "self_heating" / arguments.corner
    if arguments.bench != "upconvert":
        output = output / arguments.bench
    output.mkdir(parents=True, exist_ok=True)

    def log(text):
        print(f"[{(time.monotonic() - start) / 60:5.1f} min] {text}", flush=True)

    measure = measure_upconvert if arguments.bench == "upconvert" else measure_twotone
    try:
        base, base_minutes = signoff_base(arguments.bench, arguments.corner, output / "base", log)
        log(f"base run done in {base_minutes:.1f} min")
        command_words = ngspice_command(base)
        spiceinit = output / "base" / "spice"

        # Every copy is edited before any run, so a selection that matches nothing costs no run time
        prepared = {}
        for name in arguments.variants:
            if name != "none":
                prepared[name] = prepare(base, output / name, VARIANTS[name])
                log(f"{name}: {prepared[name][0]} npn13G2 with selft=0 in {output / name}")

        def one(name):
            nodes = prepared[name][1]
            minutes = run_ngspice(command_words, output / name, spiceinit, BENCHES[arguments.bench], nodes)
            log(f"{name}: ngspice done in {minutes:.1f} min")
            return minutes

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {name: pool.submit(one, name) for name in prepared}
        failures = []
        minutes = {"none": base_minutes}
        for name, future in futures.items():
            try:
                minutes[name] = future.result()
            except (RunError, MeasureError, OSError) as error:
                failures.append(f"{name}: {error}")
        if failures:
            raise RunError("\n".join(failures))

        rows = []
        for name in arguments.variants:
            folder = base if name == "none" else output / name
            count = 0 if name == "none" else prepared[name][0]
            rows.append((name, count, minutes[name], measure(folder)))
    except (RunError, MeasureError) as error:
        sys.exit(f"self_heating: {error}")

    wall = (time.monotonic() - start) / 60
    lines = upconvert_table(rows) if arguments.bench == "upconvert" else twotone_table(rows)
    invocation = shlex.join(["python3", "doc/self_heating.py", *sys.argv[1:]])
    lines = [
        f"# Self-heating by cell, {arguments.bench} at {arguments.corner}",
        "",
        f"Made by `{invocation}` in {wall:.1f} min of wall time, at most {arguments.jobs} ngspice runs at a time.",
        "The none row is the as-drawn signoff run, and its run time is that of the whole signoff call.",
        "Every other row is a copy of that run folder with selft=0 on the variant's npn13G2 instance",
        "lines in cells.spice, and its run time is that of ngspice alone.",
        "",
        *lines,
        "",
    ]
    text = "\n".join(lines)
    (output / "table.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
