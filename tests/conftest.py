import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gadmix_measure.raw import Plot

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _kind(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


def write_raw(path, names, columns, binary=True, plotname="Transient Analysis", points=None):
    """An ngspice-style raw file; points overrides the count written in the header."""
    data = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    header = [
        "Title: test record",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else data.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{_kind(name)}" for index, name in enumerate(names)]
    if binary:
        blob = ("\n".join(header) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    else:
        lines = header + ["Values:"]
        for row, values in enumerate(data):
            lines.append(f" {row}\t{values[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in values[1:]]
            lines.append("")
        blob = ("\n".join(lines) + "\n").encode()
    Path(path).write_bytes(blob)
    return Path(path)


def make_plot(names, columns, path="synthetic.raw"):
    return Plot(path=Path(path), title="synthetic", plotname="Transient Analysis", names=list(names),
                kinds=[_kind(name) for name in names], data=np.vstack(columns).astype(float))


def uneven_time(stop, low=0.3e-12, high=0.5e-12, seed=1):
    """Uneven time steps like a transient's, ending exactly at stop."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(low, high, int(stop / low) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def amplitude(dbm, load=100.0):
    """Peak differential amplitude of a tone of dbm into load."""
    return np.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def tones(time, components):
    """Sum of cosines; components maps frequency to (power in dBm, phase)."""
    total = np.zeros_like(time)
    for frequency, (power, phase) in components.items():
        total += amplitude(power) * np.cos(2 * np.pi * frequency * time + phase)
    return total


def run_module(module, arguments, folder, extra_environment=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    environment.update(extra_environment or {})
    return subprocess.run([sys.executable, "-m", f"gadmix_measure.{module}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            result[name.strip()] = float(value)
    return result


@pytest.fixture
def tools():
    return SimpleNamespace(write_raw=write_raw, make_plot=make_plot, uneven_time=uneven_time,
                           amplitude=amplitude, tones=tones, run_module=run_module, figures=figures,
                           root=ROOT, cases=CASES)
