#!/usr/bin/env python3
"""Floorplan sketch of the gadmix core and the wire loads of the nets between its blocks."""

import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# The per-unit figures are the nominal ones of the kit's Magic extraction rules (extract
# section, style ngspice, variant "()"): area and perimeter (fringe) capacitance to substrate
# and sheet resistance. The same rules extract the drawn cells for sign-off.
EXTRACTION_RULES = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"

# metal: GDS layer, plane in the extraction rules
METALS = {
    "Metal1": (8, "metal1"), "Metal2": (10, "metal2"), "Metal3": (30, "metal3"),
    "Metal4": (50, "metal4"), "Metal5": (67, "metal5"),
    "TopMetal1": (126, "metal6"), "TopMetal2": (134, "metal7"),
}
TEXT_DATATYPE = 25
SUPPLIES = {"VCC", "GND"}
DRAWN = ("quad", "triplet", "tails")
GAP, CHANNEL = 10.0, 20.0

# schematic device footprints, um
# The rppd margins are the kit PCell's outline beyond w and l, as placed in the drawn tails,
# and the cmim margin is its Metal5 plate. The MOS diffusion is the one the netlists give
# (as = w x 0.34 um). Every MOS also gets 1.5 um a side for its guard ring and well, which the
# drawn arrays do not need.
RPPD_SIDES, RPPD_HEADS = 0.4, 1.22
CMIM_ENCLOSURE = 0.6
MOS_DIFFUSION, MOS_GATE_END, MOS_MARGIN = 0.34, 0.3, 1.5

# schematic blocks: outline width over height, pins as (side, fraction along it from the
# left or bottom end)
SCHEMATIC = {
    "lo_buffer": (1.0, {"QBP": ("left", 0.48), "QBN": ("left", 0.52),
                        "IFB": ("bottom", 0.80), "LOB": ("bottom", 0.86), "VLS": ("bottom", 0.92)}),
    "loads": (0.7, {"OUTP": ("right", 0.65), "OUTN": ("right", 0.35)}),
    "if_term": (0.7, {"IFP": ("left", 0.7), "IFN": ("left", 0.3), "IFB": ("right", 0.5)}),
    "range_ctl": (1.0, {"RO": ("left", 0.55), "ROB": ("left", 0.45), "EA": ("left", 0.15),
                        "EB": ("left", 0.05), "VBN": ("bottom", 0.3), "IOA": ("bottom", 0.5),
                        "IOB": ("bottom", 0.7), "VLS": ("right", 0.8)}),
    "bias": (2.5, {"RC": ("top", 0.68), "RO": ("top", 0.71), "VBN": ("top", 0.77),
                   "IOA": ("top", 0.81), "IOB": ("top", 0.85), "IFB": ("right", 0.7),
                   "LOB": ("right", 0.5)}),
}

# runs: net, metal, width (um), from, to (a block, or an earlier run of the net), where along
# two facing pins the run sits, first leg horizontal between two drawn pins
RUNS = [
    ("CP", "TopMetal1", 4.0, "quad", "triplet", 0.3, False),
    ("CN", "TopMetal1", 4.0, "quad", "triplet", 0.7, False),
    ("OUTP", "Metal5", 4.0, "loads", "quad", 0.5, True),
    ("OUTN", "Metal5", 4.0, "loads", "quad", 0.5, True),
    ("QBP", "Metal4", 2.0, "lo_buffer", "quad", 0.5, True),
    ("QBN", "Metal4", 2.0, "lo_buffer", "quad", 0.5, True),
    ("IFP", "TopMetal2", 2.0, "if_term", "triplet", 0.5, True),
    ("IFN", "TopMetal2", 2.0, "if_term", "triplet", 0.5, True),
    ("EC", "TopMetal1", 4.0, "tails", "triplet", 0.5, True),
    ("EA", "TopMetal1", 4.0, "tails", "triplet", 0.5, True),
    ("EB", "TopMetal1", 4.0, "tails", "triplet", 0.5, True),
    ("EA", "Metal3", 1.0, "range_ctl", "tails", 0.5, True),
    ("EB", "Metal3", 1.0, "range_ctl", "tails", 0.5, True),
    ("RC", "Metal3", 1.0, "bias", "tails", 0.5, False),
    ("RO", "Metal3", 1.0, "bias", "tails", 0.5, False),
    ("RO", "Metal3", 1.0, "range_ctl", "tails", 0.5, True),
    ("ROB", "Metal3", 1.0, "range_ctl", "tails", 0.5, True),
    ("VBN", "Metal3", 1.0, "bias", "range_ctl", 0.5, False),
    ("IOA", "Metal3", 1.0, "bias", "range_ctl", 0.5, False),
    ("IOB", "Metal3", 1.0, "bias", "range_ctl", 0.5, False),
    ("IFB", "TopMetal1", 2.0, "bias", "lo_buffer", 0.5, True),
    ("IFB", "TopMetal1", 2.0, "if_term", "bias-lo_buffer", 0.5, True),
    ("LOB", "TopMetal1", 2.0, "bias", "lo_buffer", 0.5, True),
    ("VLS", "TopMetal2", 2.0, "range_ctl", "lo_buffer", 0.5, True),
]

# The LO buffer carries its own 20 fF on QBP and QBN, so only the excess goes in the netlist.
OWN_LOAD_FF = {"QBP": 20.0, "QBN": 20.0}


def kit_figures():
    """Area (aF/um^2) and perimeter (aF/um) capacitance to substrate and sheet resistance
    (ohm/square) of each metal."""
    planes = {plane: metal for metal, (_, plane) in METALS.items()}
    figures = {metal: {} for metal in METALS}
    nominal = False
    for line in EXTRACTION_RULES.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            nominal = "*" in listed or "()" in listed
        elif nominal and words[0] == "resist" and words[1].split("/")[-1] in planes:
            figures[planes[words[1].split("/")[-1]]].setdefault("sheet", float(words[2]) / 1000)
        elif nominal and words[0] in ("defaultareacap", "defaultperimeter") and words[2] in planes:
            figures[planes[words[2]]].setdefault(words[0][len("default"):], float(words[3]))
    for metal, entry in figures.items():
        if set(entry) != {"sheet", "areacap", "perimeter"}:
            sys.exit(f"floorplan: no nominal figures for {metal} in {EXTRACTION_RULES}")
    return figures


# netlists

def microns(text):
    return float(text[:-1]) if text.lower().endswith("u") else float(text) * 1e6


def subckt_ports(cell):
    for line in (ROOT / f"cells/{cell}.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    sys.exit(f"floorplan: no .subckt {cell} in cells/{cell}.sp")


def instances():
    """Each block of the top level with the nets on its ports, by port name."""
    blocks = {}
    for line in (ROOT / "cells/gadmix.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and (ROOT / f"cells/{words[-1]}.sp").exists():
            blocks[words[-1]] = dict(zip(subckt_ports(words[-1]), words[1:-1]))
    return blocks


def devices(cell, npn_area):
    """npn13G2 units, rppd, cmim and MOS footprint areas (um^2) and MOS width of a netlist."""
    totals = {"npn": 0, "rppd": 0.0, "cmim": 0.0, "mos": 0.0, "mos_width": 0.0}
    for line in (ROOT / f"cells/{cell}.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        model = [word for word in words if "=" not in word][-1]
        if model == "npn13G2":
            totals["npn"] += int(params.get("nx", 1))
        elif model == "rppd":
            totals["rppd"] += (microns(params["w"]) + RPPD_SIDES) * (microns(params["l"]) + RPPD_HEADS)
        elif model == "cap_cmim":
            totals["cmim"] += (microns(params["w"]) + 2 * CMIM_ENCLOSURE) * (microns(params["l"]) + 2 * CMIM_ENCLOSURE)
        elif model.startswith("sg13_hv_"):
            width, length, fingers = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
            across = fingers * length + (fingers + 1) * MOS_DIFFUSION + 2 * MOS_MARGIN
            along = width / fingers + 2 * MOS_GATE_END + 2 * MOS_MARGIN
            totals["mos"] += across * along
            totals["mos_width"] += width
    totals["footprint"] = totals["npn"] * npn_area + totals["rppd"] + totals["cmim"] + totals["mos"]
    return totals


# blocks

class Block:
    def __init__(self, name, width, height, pins, sides=None, turns=0):
        self.name, self.width, self.height, self.pins = name, width, height, pins
        self.sides = sides or {}
        self.turns = turns
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y

    @property
    def box(self):
        return db.DBox(self.x, self.y, self.x + self.width, self.y + self.height)

    def pin_boxes(self, net):
        if net not in self.pins:
            sys.exit(f"floorplan: {self.name} has no pin on {net}")
        return [pin.moved(db.DVector(self.x, self.y)) for pin in self.pins[net]]

    def pin_centre(self, nets):
        boxes = [pin for net in nets for pin in self.pin_boxes(net)]
        return db.DPoint(sum(pin.center().x for pin in boxes) / len(boxes),
                         sum(pin.center().y for pin in boxes) / len(boxes))


def drawn_block(cell, nets, face_down=()):
    """Outline and pins of a drawn cell. A pin is the metal shape under its port label, cut
    into boxes. With face_down, the cell is turned so that those pins' side is at the bottom."""
    layout = db.Layout()
    layout.read(str(ROOT / f"build/gds/{cell}.gds"))
    top = layout.top_cell()
    pins = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        metal_index = layout.find_layer(info.layer, 0)
        if info.datatype != TEXT_DATATYPE or metal_index is None:
            continue
        texts = [text for text in db.Texts(top.begin_shapes_rec(layer_index)).each()
                 if nets.get(text.string, "GND") not in SUPPLIES]
        if not texts:
            continue
        metal = db.Region(top.begin_shapes_rec(metal_index)).merged()
        for text in texts:
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            for polygon in metal.interacting(spot).each():
                for piece in polygon.decompose_trapezoids():
                    pins.setdefault(nets[text.string], []).append(piece.bbox().to_dtype(layout.dbu))

    outline = top.dbbox()
    turns = 0
    if face_down:
        boxes = [pin for net in face_down for pin in pins[net]]
        x = sum(pin.center().x for pin in boxes) / len(boxes)
        y = sum(pin.center().y for pin in boxes) / len(boxes)
        # sides in the order a quarter turn moves them: right, top, left, bottom
        distances = [outline.right - x, outline.top - y, x - outline.left, y - outline.bottom]
        turns = (3 - distances.index(min(distances))) % 4
    turned = db.DTrans(turns, False, 0, 0)
    shifted = turned * outline
    local = db.DTrans(db.DVector(-shifted.left, -shifted.bottom)) * turned
    pins = {net: [local * pin for pin in boxes] for net, boxes in pins.items()}
    return Block(cell, shifted.width(), shifted.height(), pins, turns=turns)


def schematic_block(cell, area):
    aspect, sides = SCHEMATIC[cell]
    width = math.sqrt(area * aspect)
    height = area / width
    points = {"left": lambda f: (0, f * height), "right": lambda f: (width, f * height),
              "bottom": lambda f: (f * width, 0), "top": lambda f: (f * width, height)}
    pins = {}
    for net, (side, fraction) in sides.items():
        x, y = points[side](fraction)
        pins[net] = [db.DBox(x, y, x, y)]
    return Block(cell, width, height, pins, sides={net: side for net, (side, _) in sides.items()})


def arrange(blocks):
    tails, triplet, quad = blocks["tails"], blocks["triplet"], blocks["quad"]
    lo_buffer, loads, if_term = blocks["lo_buffer"], blocks["loads"], blocks["if_term"]
    range_ctl, bias = blocks["range_ctl"], blocks["bias"]

    # tails under the triplet, centred on its emitter pins as far as its outline allows
    triplet.place(0, tails.height + GAP)
    emitters = triplet.pin_centre(["EA", "EB", "EC"])
    tails.place(max(0.0, min(emitters.x - tails.width / 2, triplet.width - tails.width)), 0)

    # quad on the triplet's top collector pins, LO buffer beside it, loads at its outputs
    top_pins = [max(triplet.pin_boxes(net), key=lambda pin: pin.top) for net in ("CP", "CN")]
    middle = sum(pin.center().x for pin in top_pins) / 2
    quad.place(middle - quad.width / 2, triplet.box.top + GAP)
    bases = quad.pin_centre(["QBP", "QBN"])
    lo_buffer.place(quad.box.right + GAP, max(quad.y, bases.y - 0.5 * lo_buffer.height))
    outputs = quad.pin_centre(["OUTP", "OUTN"])
    loads.place(quad.x - GAP - loads.width, outputs.y - loads.height / 2)

    # IF termination at the triplet's IF pins, range control and bias at the tails, with
    # room for the bias lines between them
    inputs = triplet.pin_centre(["IFP", "IFN"])
    if_term.place(triplet.box.right + GAP, inputs.y - if_term.height / 2)
    range_ctl.place(tails.box.right + CHANNEL, tails.y + (tails.height - range_ctl.height) / 2)
    bias.place(tails.x, tails.y - CHANNEL - bias.height)


# runs

def facing(low_a, high_a, low_b, high_b, fraction):
    """Where two ranges come closest: a coordinate on each."""
    low, high = max(low_a, low_b), min(high_a, high_b)
    if low <= high:
        at = low + fraction * (high - low)
        return at, at
    return (high_a, low_b) if high_a < low_b else (low_a, high_b)


def route(blocks, legs, net, start, end, fraction, horizontal):
    """The shortest L from a pin to a pin, or to an earlier run of the same net (end given as
    its two blocks, "bias-lo_buffer")."""
    best = None
    targets = legs[net, end] if "-" in end else blocks[end].pin_boxes(net)
    for a in blocks[start].pin_boxes(net):
        for b in targets:
            xa, xb = facing(a.left, a.right, b.left, b.right, fraction)
            ya, yb = facing(a.bottom, a.top, b.bottom, b.top, fraction)
            length = abs(xa - xb) + abs(ya - yb)
            if best is None or length < best[0]:
                best = (length, db.DPoint(xa, ya), db.DPoint(xb, yb))
    length, point_a, point_b = best
    side = blocks[start].sides.get(net)
    if side:
        horizontal = side in ("left", "right")
    corner = db.DPoint(point_b.x, point_a.y) if horizontal else db.DPoint(point_a.x, point_b.y)
    return length, [point_a, corner, point_b]


def wire_load(figures, metal, width, length):
    """Capacitance to substrate (fF) and series resistance (ohm) of a straight run."""
    entry = figures[metal]
    capacitance = (entry["areacap"] * width * length + entry["perimeter"] * 2 * (length + width)) / 1000
    return capacitance, entry["sheet"] * length / width


# picture

class Labels:
    """Text as polygons, so that the picture needs no font, each put at the first of its
    candidate places that is still free."""

    def __init__(self, shapes):
        self.shapes = shapes
        self.generator = db.TextGenerator.default_generator()
        self.taken = []

    def crowding(self, box):
        margins = [other.enlarged(2, 2) for other in self.taken]
        return sum((box & other).area() for other in margins if box.overlaps(other))

    def put(self, text, height, candidates):
        """candidates: (x, y, dx, dy) points, with the text's centre offset from each by dx and
        dy times its half width and half height plus a small gap."""
        region = self.generator.text(text, 0.001, height / 0.7)
        bounds = region.bbox().to_dtype(0.001)
        half_width, half_height = bounds.width() / 2, bounds.height() / 2
        places = []
        for x, y, dx, dy in candidates:
            centre = db.DPoint(x + dx * (half_width + 2), y + dy * (half_height + 2))
            places.append(db.DBox(centre.x - half_width, centre.y - half_height,
                                  centre.x + half_width, centre.y + half_height))
        place = min(places, key=self.crowding)
        self.taken.append(place)
        shift = place.center() - bounds.center()
        self.shapes.insert(region.moved(db.Vector(round(shift.x / 0.001), round(shift.y / 0.001))))


def picture(blocks, routes, path):
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("floorplan")
    styles = {"drawn": (0xdde8f4, 0x2f5f8f), "schematic": (0xf4ecd8, 0x8f6a2f), "pin": (0xe08020, 0xe08020),
              "run": (0x2060c0, 0x2060c0), "text": (0x000000, 0x000000)}
    layers = {name: layout.layer(number, 0) for number, name in enumerate(styles, start=1)}
    labels = Labels(top.shapes(layers["text"]))

    # outlines, drawn pins and block names
    for block in blocks.values():
        drawn = block.name in DRAWN
        top.shapes(layers["drawn" if drawn else "schematic"]).insert(block.box)
        for net in block.pins if drawn else ():
            for pin in block.pin_boxes(net):
                top.shapes(layers["pin"]).insert(pin)
    for block in sorted(blocks.values(), key=lambda block: -block.width * block.height):
        name = block.name + (f" turned {90 * block.turns}" if block.turns else "")
        box, height = block.box, 8.0 if block.width > 60 else 5.0
        candidates = [(box.center().x, box.center().y, 0, 0)] if block.width > 60 else []
        candidates += [(box.center().x, box.top, 0, 1), (box.center().x, box.bottom, 0, -1),
                       (box.left, box.center().y, -1, 0), (box.right, box.center().y, 1, 0)]
        labels.put(name, height, candidates)

    # runs, each named beside its longest leg
    for net, points in routes:
        top.shapes(layers["run"]).insert(db.DPath(points, 1.5))
        legs = sorted(zip(points, points[1:]), key=lambda leg: -leg[0].distance(leg[1]))
        candidates = []
        for start, end in legs:
            for fraction in (0.5, 0.25, 0.75):
                x, y = start.x + fraction * (end.x - start.x), start.y + fraction * (end.y - start.y)
                for away in (1, -1, 3, -3):
                    candidates.append((x, y, away, 0) if start.x == end.x else (x, y, 0, away))
        labels.put(net, 5.0, candidates)

    # scale bar
    extent = top.dbbox()
    bar = db.DBox(extent.left, extent.bottom - 20, extent.left + 50, extent.bottom - 18)
    top.shapes(layers["run"]).insert(bar)
    labels.put("50 um", 5.0, [(bar.right, bar.center().y, 1, 0)])

    with tempfile.TemporaryDirectory() as folder:
        sketch = Path(folder) / "floorplan.gds"
        layout.write(str(sketch))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(str(sketch), False)
        view.clear_layers()
        for number, (fill, frame) in enumerate(styles.values(), start=1):
            node = lay.LayerPropertiesNode()
            node.source = f"{number}/0@1"
            node.fill_color, node.frame_color, node.dither_pattern, node.width = fill, frame, 0, 1
            view.insert_layer(view.end_layers(), node)
        view.max_hier()
        frame = top.dbbox().enlarged(8, 8)
        width = 1000
        height = round(width * frame.height() / frame.width())
        view.save_image_with_options(str(path), width, height, 0, 2, 0, frame, False)


def main():
    parser = argparse.ArgumentParser(description="floorplan sketch and wire loads of the gadmix core")
    parser.add_argument("--picture", default="doc/floorplan.png", help="PNG path, from the project's root")
    arguments = parser.parse_args()

    for cell in DRAWN:
        if not (ROOT / f"build/gds/{cell}.gds").exists():
            sys.exit(f"floorplan: build/gds/{cell}.gds is missing (make layout)")
    figures = kit_figures()
    nets = instances()

    # drawn cells
    blocks = {cell: drawn_block(cell, nets[cell], face_down=("CP", "CN") if cell == "quad" else ())
              for cell in DRAWN}
    quad = db.Layout()
    quad.read(str(ROOT / "build/gds/quad.gds"))
    npn_area = quad.cell("npn13G2").dbbox().area()

    # schematic outlines: device footprints times the drawn cells' own outline-to-footprint ratio
    counts = {cell: devices(cell, npn_area) for cell in nets}
    ratio = (sum(blocks[cell].width * blocks[cell].height for cell in DRAWN)
             / sum(counts[cell]["footprint"] for cell in DRAWN))
    for cell in SCHEMATIC:
        blocks[cell] = schematic_block(cell, ratio * counts[cell]["footprint"])
    arrange(blocks)

    between = {net for ports in nets.values() for net in ports.values()
               if net not in SUPPLIES and sum(net in ports.values() for ports in nets.values()) > 1}
    missing = between - {run[0] for run in RUNS}
    if missing:
        sys.exit(f"floorplan: no run for {', '.join(sorted(missing))}")

    print(f"Outlines (npn13G2 cell {npn_area:.1f} um^2, outline over device footprint {ratio:.2f} on the drawn cells)")
    print()
    print("| block | npn13G2 units | rppd (um^2) | cmim (um^2) | MOS width (um) | footprint (um^2) | outline (um) |")
    print("|---|---|---|---|---|---|---|")
    for cell, block in blocks.items():
        count = counts[cell]
        print(f"| {cell} | {count['npn']} | {count['rppd']:.0f} | {count['cmim']:.0f} | {count['mos_width']:.0f} "
              f"| {count['footprint']:.0f} | {block.width:.1f} x {block.height:.1f} |")

    routes, legs, totals = [], {}, {}
    print()
    print("| net | between | metal | width (um) | length (um) | C (fF) | R (ohm) |")
    print("|---|---|---|---|---|---|---|")
    for net, metal, width, start, end, fraction, horizontal in RUNS:
        length, points = route(blocks, legs, net, start, end, fraction, horizontal)
        legs[net, f"{start}-{end}"] = [db.DBox(a, b) for a, b in zip(points, points[1:])]
        capacitance, resistance = wire_load(figures, metal, width, length)
        totals[net] = totals.get(net, 0.0) + capacitance
        routes.append((net, points))
        between = f"{start}, {end} run" if "-" in end else f"{start}, {end}"
        print(f"| {net} | {between} | {metal} | {width:g} | {length:.1f} | {capacitance:.1f} | {resistance:.2f} |")

    print()
    print("* wire loads from the floorplan sketch")
    for net, capacitance in totals.items():
        extra = capacitance - OWN_LOAD_FF.get(net, 0.0)
        if extra > 0:
            print(f"xcw_{net.lower()} {net} GND cparasitic c={extra:.1f}f")
        else:
            print(f"* {net}: {capacitance:.1f} fF, within its block's own {OWN_LOAD_FF.get(net, 0):g} fF")

    picture(blocks, routes, ROOT / arguments.picture)
    print()
    print(f"floorplan: {arguments.picture}")


if __name__ == "__main__":
    main()
