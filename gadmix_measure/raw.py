"""Reader for ngspice raw files, binary or ascii, real data only."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .common import MeasureError


def canonical_name(name):
    """Spell a vector name the way ngspice writes it (v(node), i(source))."""
    name = name.strip().lower()
    if name.endswith("#branch") and "(" not in name:
        return f"i({name[:-len('#branch')]})"
    if "(" not in name and name not in ("time", "frequency"):
        return f"v({name})"
    return name


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    names: list
    kinds: list
    data: np.ndarray
    index: dict = field(init=False)

    def __post_init__(self):
        self.index = {}
        for position, name in enumerate(self.names):
            self.index.setdefault(name, position)
            self.index.setdefault(canonical_name(name), position)

    @property
    def points(self):
        return self.data.shape[1]

    def has(self, name):
        return self.lookup(name) is not None

    def lookup(self, name):
        key = name.strip().lower()
        if key in self.index:
            return self.index[key]
        return self.index.get(canonical_name(key))

    def vector(self, name):
        position = self.lookup(name)
        if position is None:
            raise MeasureError(f"{self.path}: no vector {name!r} among {len(self.names)} saved")
        values = self.data[position]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.path}: vector {name!r} holds NaN or infinite values")
        return values

    @property
    def scale(self):
        return self.vector(self.names[0])

    @property
    def scale_name(self):
        return self.names[0]


def _split_line(blob, offset):
    end = blob.find(b"\n", offset)
    if end < 0:
        return blob[offset:], len(blob)
    return blob[offset:end], end + 1


def _parse_header(blob, offset, path):
    header = {}
    names = []
    kinds = []
    expected_variables = None
    while offset < len(blob):
        raw_line, offset = _split_line(blob, offset)
        line = raw_line.decode("latin-1").rstrip("\r")
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key == "variables":
            try:
                expected_variables = int(header["no. variables"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: 'Variables:' comes before a valid 'No. Variables:'") from None
            for position in range(expected_variables):
                raw_line, offset = _split_line(blob, offset)
                fields = raw_line.decode("latin-1").split()
                if len(fields) < 3 or fields[0] != str(position):
                    raise MeasureError(f"{path}: bad variable line {raw_line[:80]!r}")
                names.append(fields[1].lower())
                kinds.append(fields[2].lower())
            continue
        if key in ("binary", "values"):
            return header, names, kinds, key, offset
        if key not in ("title", "date", "plotname", "flags", "no. variables", "no. points",
                       "command", "option", "dimensions"):
            raise MeasureError(f"{path}: unexpected header line {line[:80]!r}")
        header[key] = value
    raise MeasureError(f"{path}: header ends without 'Binary:' or 'Values:' (file truncated)")


def _read_plot(blob, offset, path):
    header, names, kinds, mode, offset = _parse_header(blob, offset, path)
    if not names:
        raise MeasureError(f"{path}: no variables listed")
    flags = header.get("flags", "real").lower().split()
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data is not supported")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: missing or bad 'No. Points:'") from None
    if points < 1:
        raise MeasureError(f"{path}: the plot holds no points")
    count = len(names)

    if mode == "binary":
        size = points * count * 8
        available = len(blob) - offset
        if available < size:
            whole = available // (count * 8)
            raise MeasureError(f"{path}: truncated binary data, {whole} of {points} points present")
        data = np.frombuffer(blob, dtype="<f8", count=points * count, offset=offset)
        offset += size
    else:
        values = []
        needed = points * (count + 1)
        while len(values) < needed and offset < len(blob):
            if blob.startswith(b"Title:", offset):
                break
            raw_line, offset = _split_line(blob, offset)
            values.extend(raw_line.split())
        if len(values) < needed:
            raise MeasureError(f"{path}: truncated ascii data, {len(values) // (count + 1)} of {points} points present")
        if len(values) > needed:
            raise MeasureError(f"{path}: more ascii values than {points} points of {count} vectors")
        width = count + 1
        if any(values[row * width] != str(row).encode() for row in range(points)):
            raise MeasureError(f"{path}: ascii point numbers out of sequence")
        try:
            numbers = [float(values[row * width + column])
                       for row in range(points) for column in range(1, width)]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed ascii value ({error})") from None
        data = np.array(numbers)

    data = np.array(data, dtype=float).reshape(points, count).T
    plot = Plot(path=Path(path), title=header.get("title", ""), plotname=header.get("plotname", ""),
                names=names, kinds=kinds, data=data)
    return plot, offset


def read_raw(path):
    """Every plot in a raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    blob = path.read_bytes()
    if not blob.startswith(b"Title:"):
        raise MeasureError(f"{path}: not an ngspice raw file (no 'Title:' line)")
    plots = []
    offset = 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        if not blob.startswith(b"Title:", offset):
            raise MeasureError(f"{path}: unexpected data after plot {len(plots)}")
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    return plots


def read_plot(path):
    """The one plot of a raw file written by a single 'write' of one analysis."""
    plots = read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: holds {len(plots)} plots, expected one")
    return plots[0]
