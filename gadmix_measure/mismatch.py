"""Mean, sigma and worst sample of a two-tone bench's mismatch samples from one signoff sim run."""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .common import MeasureError

# figure printed by the post command, its label and unit; the lowest value is the worst
FIGURES = {
    "oip3_dbm": ("OIP3", "dBm"),
    "gain_db": ("gain at the lower tone level", "dB"),
}

REJECTION = "IM3 slope outside"
VALUE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


@dataclass
class Sample:
    name: str
    seed: int | None
    values: dict = field(default_factory=dict)
    rejection: str | None = None


def sample_folders(run, bench, corner, count):
    """The folders of samples 1 to count; a missing one is an error, never a smaller sample."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run of bench {bench}")
    folders = [folder / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    missing = [path.name for path in folders if not path.is_dir()]
    if missing:
        raise MeasureError(f"{folder}: {len(missing)} of {count} samples have no run folder "
                           f"({', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''})")
    extra = sorted(path.name for path in folder.glob(f"{corner}_sample_*") if path not in folders)
    if extra:
        raise MeasureError(f"{folder}: more samples than the {count} asked for ({', '.join(extra[:4])})")
    return folders


def run_seed(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        return None
    found = re.search(r"(?im)^\.option.*\bseed=(\d+)", deck.read_text())
    return int(found[1]) if found else None


def read_sample(folder):
    """One run's figures, or its rejection; a run with neither is an error."""
    sample = Sample(folder.name, run_seed(folder))
    log = folder / "post.log"
    text = log.read_text() if log.is_file() else ""
    values = {name: float(value) for name, value in VALUE_LINE.findall(text) if name in FIGURES}
    rejected = [line.strip() for line in text.splitlines() if REJECTION in line]
    if rejected:
        sample.rejection = rejected[0]
    elif set(values) == set(FIGURES) and all(math.isfinite(value) for value in values.values()):
        sample.values = values
    else:
        reason = "no post.log" if not log.is_file() else f"post.log has {sorted(values) or 'no figures'}"
        raise MeasureError(f"{folder}: neither figures nor an IM3 slope rejection ({reason}); "
                           f"see {folder / 'run.log'}")
    return sample


def statistics_of(samples, name):
    measured = [sample for sample in samples if sample.rejection is None]
    if len(measured) < 2:
        raise MeasureError(f"{len(measured)} measured samples, too few for a sigma")
    values = [sample.values[name] for sample in measured]
    worst = min(measured, key=lambda sample: sample.values[name])
    return statistics.mean(values), statistics.stdev(values), worst


def read_time(path):
    """Wall and CPU seconds from /usr/bin/time -v."""
    text = Path(path).read_text()
    fields = {}
    for key, pattern in (("user", r"User time \(seconds\): (\S+)"),
                         ("system", r"System time \(seconds\): (\S+)"),
                         ("wall", r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)")):
        found = re.search(pattern, text)
        if not found:
            raise MeasureError(f"{path}: no line for {key} time")
        fields[key] = found[1]
    seconds = 0.0
    for part in fields["wall"].split(":"):
        seconds = seconds * 60 + float(part)
    return seconds, float(fields["user"]) + float(fields["system"])


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def figure_label(name, pin):
    text, unit = FIGURES[name]
    if name == "gain_db" and pin is not None:
        text = f"gain at {pin:g} dBm"
    return f"{text} ({unit})"


def summary(arguments):
    folders = sample_folders(arguments.run, arguments.bench, arguments.corner, arguments.samples)
    samples = [read_sample(folder) for folder in folders]
    rejected = [sample for sample in samples if sample.rejection is not None]
    nominal = read_sample(folders[0].parent / arguments.corner)

    def label(sample):
        return sample.name + (f" (seed {sample.seed})" if sample.seed is not None else "")

    lines = [f"{arguments.bench} at {arguments.corner}, {len(samples)} mismatch samples: "
             f"{len(samples) - len(rejected)} measured, {len(rejected)} rejected for an IM3 slope "
             "outside the window", ""]
    lines += ["| Figure | Without mismatch | Mean | Sigma | Worst | Worst sample |", "|---|---|---|---|---|---|"]
    for name in FIGURES:
        mean, sigma, worst = statistics_of(samples, name)
        plain = "rejected" if nominal.rejection is not None else f"{nominal.values[name]:.2f}"
        lines.append(f"| {figure_label(name, arguments.pin)} | {plain} | {mean:.2f} | {sigma:.2f} | "
                     f"{worst.values[name]:.2f} | {label(worst)} |")
    if rejected:
        lines += ["", "Rejected samples:"]
        lines += [f"- {label(sample)}: {sample.rejection}" for sample in rejected]
    if arguments.time:
        wall, cpu = read_time(arguments.time)
        lines += ["", f"Run time: {minutes(wall)} wall, {minutes(cpu)} CPU"]
    return "\n".join(lines) + "\n"


def main():
    command = argparse.ArgumentParser(description="mismatch summary of one signoff sim run with samples")
    command.add_argument("run", help="the run's --out folder")
    command.add_argument("--bench", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    command.add_argument("--pin", type=float, help="lower tone level in dBm, for the gain's label")
    command.add_argument("--time", help="output of /usr/bin/time -v for the run")
    command.add_argument("--output", help="also write the summary here")
    arguments = command.parse_args()
    try:
        text = summary(arguments)
    except (MeasureError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.output:
        Path(arguments.output).write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
