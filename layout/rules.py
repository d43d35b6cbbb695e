#!/usr/bin/env python3
"""Measures LU.b and the wide-line spacing rules on drawn GDS files, in the project's own code."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TIE_REACH_UM = 20.0

# (layers, wider than um, space um, parallel run above um)
WIDE_LINE_RULES = [
    (["Metal1"], 0.3, 0.22, 1.0),
    (["Metal1"], 10.0, 0.6, 10.0),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 0.24, 1.0),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 0.6, 10.0),
    (["TopMetal2"], 5.0, 5.0, 50.0),
]
FRONT_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "Cont"]


class RuleError(Exception):
    """A file or layer that a check needs is missing."""


def kit_layers(path):
    """Layer names of the kit's layer properties, 'Activ' for 'Activ.drawing': {name: (layer, datatype)}."""
    if not path.is_file():
        raise RuleError(f"the kit's layer file {path} is missing")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        key = name[:-len(".drawing")] if name.endswith(".drawing") else name
        layers.setdefault(key, (int(number), int(datatype)))
    needed = FRONT_LAYERS + sorted({name for names, *_ in WIDE_LINE_RULES for name in names})
    if missing := [name for name in needed if name not in layers]:
        raise RuleError(f"{path} defines no layer {', '.join(missing)}")
    return layers


def read_top(path):
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat(layout, top, layers, name):
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius_dbu, sides=64):
    """A polygon inside the circle, so that a sum with it never reaches farther than radius."""
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / sides) * math.cos(math.pi / sides)),
                       round(radius_dbu * math.sin(2 * math.pi * k / sides) * math.cos(math.pi / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(segment_distance(point, edge) for edge in polygon.each_edge())


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - (ax + t * dx), point.y - (ay + t * dy))


def latch_up(layout, top, layers):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a contacted p+ tie."""
    dbu = layout.dbu
    regions = {name: flat(layout, top, layers, name) for name in FRONT_LAYERS}
    for name in ("Activ", "Cont"):
        if regions[name].is_empty():
            raise RuleError(f"no {name} shapes, so LU.b has nothing to measure")
    outside = regions["Activ"] - regions["NWell"]
    n_plus = outside - regions["pSD"] - regions["nSD.block"]
    ties = (outside & regions["pSD"]).interacting(regions["Cont"])
    lines = [f"LU.b: {n_plus.count()} N+ areas outside a well, {ties.count()} contacted substrate tie areas"]
    if n_plus.is_empty():
        return lines, []
    if ties.is_empty():
        return lines, ["LU.b: no contacted substrate tie at all"]

    reach = ties.minkowski_sum(disc(TIE_REACH_UM / dbu)).merged()
    uncovered = n_plus - reach
    farthest = 0.0
    near_ties = ties.merged()
    for polygon in n_plus.each():
        window = polygon.bbox().enlarged(round(2 * TIE_REACH_UM / dbu), round(2 * TIE_REACH_UM / dbu))
        candidates = list(near_ties.interacting(db.Region(window)).each()) or list(near_ties.each())
        for point in polygon.each_point_hull():
            farthest = max(farthest, min(point_distance(point, tie) for tie in candidates) * dbu)
    lines.append(f"LU.b: farthest N+ corner lies {farthest:.2f} um from a tie (at most {TIE_REACH_UM:g} um)")
    misses = []
    for polygon in uncovered.each():
        box = polygon.bbox()
        misses.append(f"LU.b: N+ at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to "
                      f"({box.right * dbu:.2f}, {box.top * dbu:.2f}) um is over {TIE_REACH_UM:g} um from every tie")
    return lines, misses


def wide_lines(layout, top, layers):
    """Space beside lines wider than a width, over parallel runs above a length."""
    dbu = layout.dbu
    lines, misses = [], []
    for names, width, space, run in WIDE_LINE_RULES:
        for name in names:
            metal = flat(layout, top, layers, name)
            label = f"{name} beside lines wider than {width:g} um, run above {run:g} um"
            if metal.is_empty():
                lines.append(f"{label}: not drawn")
                continue
            half = round(width / dbu / 2)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                lines.append(f"{label}: no such line")
                continue
            # Unshielded, because each wide part also lies in metal and would shield its own edges.
            pairs = metal.separation_check(wide, round(2 * space / dbu), metrics=db.Region.Projection,
                                           min_projection=round(run / dbu) + 1, shielded=False)
            distances = [pair.distance() * dbu for pair in pairs.each()]
            closest = min(distances, default=None)
            found = "none within twice the limit" if closest is None else f"closest {closest:.3f} um"
            lines.append(f"{label}: {found} (at least {space:g} um)")
            for pair in pairs.each():
                if pair.distance() * dbu < space - 1e-9:
                    box = pair.bbox()
                    misses.append(f"{name}: {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um "
                                  f"at ({box.left * dbu:.2f}, {box.bottom * dbu:.2f}), needs {space:g} um")
    return lines, misses


def check(path, layers):
    layout, top = read_top(path)
    lines, misses = [f"{path}: top cell {top.name}"], []
    for measure in (latch_up, wide_lines):
        found, missed = measure(layout, top, layers)
        lines += found
        misses += missed
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on drawn GDS")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--layers", type=Path, help=f"the kit's layer properties (default: $PDK_ROOT/{LAYER_FILE})")
    arguments = parser.parse_args()
    failed = False
    try:
        layer_file = arguments.layers or Path(os.environ.get("PDK_ROOT", "/nonexistent")) / LAYER_FILE
        layers = kit_layers(layer_file)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
    for path in arguments.gds:
        try:
            lines, misses = check(path, layers)
        except RuleError as error:
            print(f"rules: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        for miss in misses[:20]:
            print(f"MISS {miss}")
        if len(misses) > 20:
            print(f"MISS and {len(misses) - 20} more")
        failed |= bool(misses)
    print("rules: FAIL" if failed else "rules: PASS")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
