#!/usr/bin/env python3
"""Draws the quad, triplet and tails unit arrays from the kit's npn13G2 and rppd cells."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
KIT_KLAYOUT = "ihp-sg13g2/libs.tech/klayout"

# layers (GDS layer, datatype); metal 6 is TopMetal1 and via 5 TopVia1
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25

# kit npn13G2 cell, in its own nm
RING = (-3150, -3130, 3150, 3580)
RING_WIDTH = 500
C_BAR = (-915, 1010, 925, 1250)
B_BAR = (-965, -1260, 975, -1020)
E_PAD = (-925, -785, 925, 770)
E_STRIP = (-350, -785, 350, 770)

# unit grid: neighbouring units share one substrate ring
PITCH_X = 5800
# Two triplet units share one 12 um rppd, which must fit under them. Their rings then stand
# 0.4 um apart, and Metal1 bridges join them.
TRIPLET_PITCH_X = 6700
PLAIN_PITCH_Y = 6210

# unit wiring, in the unit's nm
C_VIA_Y = 2050
B_TRACKS = ((-1500, -1100, -1300), (-2500, -2100, -2300))   # bottom, top, via y
E_TRACK = (-3500, 1450)
DIODE_PATH_X = (1150, 1450)
LINE_WIDTH = {1: 1600, 2: 1500}
LINE_OFFSET = {1: (0,), 2: (-1450, 1450)}
RESISTOR_GAP = 600
ROW_TRACK_HALF = 400
TRACK_GAP = 300

# straps and buses
STRAP_WIDTH, STRAP_GAP = 2000, 1000
BUS_WIDTH, BAND_GAP = 2000, 1000
VIA_SIZE = {1: 190, 2: 190, 3: 190, 4: 190, 5: 420}
VIA_PITCH = {1: 480, 2: 480, 3: 480, 4: 480, 5: 840}
RETURN_STRAP_WIDTH = 5000
GROUND_STRAP_WIDTH = 4000
RETURN_BUS_WIDTH = 3000
PORT_WIDTH = 3000
RISER_WIDTH, RISER_GAP = 4000, 4000
RISER_END = 500      # TopMetal1 beyond the end buses, for TV1.d
FEED_HALF = 5000

# Return tracks are sized at the fast_hot tail currents. The drop along a row, tied at both
# ends, must stay under a tenth of a unit's own degeneration drop: its current times its rppd
# and its own emitter resistance (28.5 ohm for an Nx = 1 npn13G2 at 27 C, the kit's card).
UNIT_EMITTER_OHMS = 28.5
TRIPLET_TAIL_AMPS = {"EC": 8.3e-3, "EA": 9.3e-3, "EB": 9.3e-3}
TAIL_CELL_AMPS = {"EC": 0.40e-3 * 1.33, "RC": 0.40e-3 * 1.33,
                  "EA": 0.51e-3 * 1.33, "EB": 0.51e-3 * 1.33, "RO": 0.51e-3 * 1.33}
DROP_SHARE = 0.1
# typical Metal2 to Metal5 sheet, ohm/sq: RSH_RES_METAL3 in the kit's
# libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs (Magic's extraction tech agrees)
METAL_SHEET = 0.088


def snap(value):
    return 5 * round(value / 5)


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    """Shapes collected per layer and merged once, so that shared rings and vias draw once."""

    def __init__(self, name, kit):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.kit = kit
        self.regions = {}
        self.cells = {}
        self.labels = []
        self.notes = []
        self.pitch = PITCH_X

    def add(self, layer, shape):
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def vias(self, level, x1, y1, x2, y2, margin=100):
        """As many vias as fit in the box, shrunk by margin (one value, or x and y), centred."""
        margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
        size, pitch = VIA_SIZE[level], VIA_PITCH[level]
        inner = box(x1, y1, x2, y2).enlarged(-margin_x, -margin_y)
        columns = max(1, (inner.width() - size) // pitch + 1)
        rows = max(1, (inner.height() - size) // pitch + 1)
        left = snap(inner.center().x - ((columns - 1) * pitch + size) // 2)
        bottom = snap(inner.center().y - ((rows - 1) * pitch + size) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.add(VIA[level], db.Box(x, y, x + size, y + size))

    def stack(self, low, high, x, y, upright=False):
        """Landing pads and two vias a level from metal low up to metal high at (x, y), side by
        side, or one above the other where the stack lands on a narrow upright bar."""
        half_width, half_height = (150, 400) if upright else (400, 300)
        for level in range(low, high + 1):
            self.add(METAL[level], box(x - half_width, y - half_height, x + half_width, y + half_height))
        for level in range(low, high):
            for offset in (-205, 205):
                dx, dy = (0, offset) if upright else (offset, 0)
                self.add(VIA[level], box(x + dx - 95, y + dy - 95, x + dx + 95, y + dy + 95))

    def place(self, name, x, y, rotation=0):
        self.top.insert(db.CellInstArray(self.cells[name].cell_index(), db.Trans(rotation, False, x, y)))

    def label(self, text, metal, x, y):
        self.labels.append((text, metal, x, y))

    def note(self, text):
        self.notes.append(text)

    def write(self, path):
        for layer, region in self.regions.items():
            self.top.shapes(self.layout.layer(*layer)).insert(region.merged())
        for text, metal, x, y in self.labels:
            self.top.shapes(self.layout.layer(METAL[metal][0], TEXT)).insert(db.Text(text, db.Trans(x, y)))
        path.parent.mkdir(parents=True, exist_ok=True)
        # Large arrays merge into polygons of many thousand points. Split them so that no GDS
        # record passes 32 kB, which some readers take as a negative length.
        options = db.SaveLayoutOptions()
        options.gds2_max_vertex_count = 4000
        self.layout.write(str(path), options)


def kit_npn(drawing):
    cell = drawing.layout.create_cell("npn13G2")
    cell.copy_tree(drawing.kit.cell("npn13G2"))
    drawing.cells["npn13G2"] = cell


def kit_rppd(drawing, width_um, length_um):
    """One rppd PCell variant, made static so that the GDS needs no PCell library."""
    name = f"rppd_w{width_um:g}_l{length_um:g}".replace(".", "p")
    if name not in drawing.cells:
        variant = drawing.layout.create_cell("rppd", "SG13_dev", {"w": f"{width_um:g}u", "l": f"{length_um:g}u"})
        if variant is None:
            sys.exit("draw: the kit's rppd PCell is not loaded")
        static = drawing.layout.cell(drawing.layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        drawing.layout.delete_cell(variant.cell_index())
        drawing.cells[name] = static
    return name


# netlist

class Unit:
    def __init__(self, collector, base, emitter, resistor=None):
        self.collector, self.base, self.emitter, self.resistor = collector, base, emitter, resistor

    @property
    def dummy(self):
        return self.base == self.emitter

    @property
    def diode(self):
        return self.collector == self.base

    @property
    def row_net(self):
        return self.resistor[2] if self.resistor else self.emitter


def read_units(name):
    """The npn13G2 of a generated cell, each with its own emitter rppd where it has one."""
    path = ROOT / "cells" / f"{name}.sp"
    npns, rppds = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        if "npn13G2" in words:
            npns.append(words[1:4])
        elif "rppd" in words:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            rppds.append((words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    if not npns:
        sys.exit(f"draw: {path} holds no npn13G2")
    by_node = {}
    for first, second, width, length in rppds:
        by_node.setdefault(first, []).append((width, length, second))
        by_node.setdefault(second, []).append((width, length, first))
    units = []
    for collector, base, emitter in npns:
        own = by_node.get(emitter, [])
        units.append(Unit(collector, base, emitter, own[0] if len(own) == 1 else None))
    return units


def take(pool, test, count, what):
    chosen = [unit for unit in pool if test(unit)][:count]
    if len(chosen) < count:
        sys.exit(f"draw: {what}: {len(chosen)} units where the plan needs {count}")
    for unit in chosen:
        pool.remove(unit)
    return chosen


# placement

def orbits(rows, columns, slot_pitch=PITCH_X):
    """Slots in pairs that a half turn about the centre swaps, nearest the centre first."""
    seen, pairs = set(), []
    centre_r, centre_c = (rows - 1) / 2, (columns - 1) / 2
    for r in range(rows):
        for c in range(columns):
            if (r, c) in seen:
                continue
            mirror = (rows - 1 - r, columns - 1 - c)
            seen.update({(r, c), mirror})
            pairs.append(sorted({(r, c), mirror}))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre_r) ** 2 + ((pair[0][1] - centre_c) * slot_pitch / 6500) ** 2,
                                 pair[0]))
    return pairs


def centroid_fill(rows, columns, groups, slot_pitch=PITCH_X):
    """Groups of units laid in orbits about the centre, the first group innermost. Neighbouring
    groups of equal size share orbits by a parity that the half turn keeps (a checkerboard
    where it can), which interleaves them."""
    grid = [[None] * columns for _ in range(rows)]
    free = orbits(rows, columns, slot_pitch)
    if (rows + columns) % 2 == 0:
        parity = lambda r, c: (r + c) % 2
    elif columns % 2:
        parity = lambda r, c: c % 2
    else:
        parity = lambda r, c: r % 2
    stages = []
    for group in groups:
        if stages and len(stages[-1][0]) == len(group):
            stages[-1].append(list(group))
        else:
            stages.append([list(group)])
    for stage in stages:
        while any(stage):
            if not free:
                sys.exit("draw: the array is too small for its units")
            slots = free.pop(0)
            group = stage[parity(*slots[0]) % len(stage)]
            if not group:
                group = next(group for group in stage if group)
            if len(group) < len(slots):
                free.insert(0, slots[len(group):])
                slots = slots[:len(group)]
            for r, c in slots:
                grid[r][c] = group.pop()
    return grid


def with_dummies(grid, dummies):
    """Dummies at both ends of every row, in the order the netlist lists them."""
    if len(dummies) != 2 * len(grid):
        sys.exit(f"draw: {len(dummies)} dummies for {len(grid)} rows; the netlist must give two a row")
    return [[dummies[2 * r], *row, dummies[2 * r + 1]] for r, row in enumerate(grid)]


# return track sizing

def rppd_ohms(width_um, length_um):
    """Nominal rppd after the kit's model: 260 ohm/sq over l / (w + 6 nm) and 35 ohm um at each head
    (rsh_rppd in cornerRES.lib, rzspec in resistors_mod.lib)."""
    return 260 * length_um / (width_um + 0.006) + 2 * 35 / width_um


def row_drop(feet, amps, ends, width_um):
    """Largest drop in V along a track tied at both ends, with amps entering at each foot (um)."""
    left, right = ends
    span = right - left
    per_um = METAL_SHEET / width_um
    return max(sum(amps * per_um * (min(x, a) - left) * (right - max(x, a)) / span for a in feet) for x in feet)


class TrackFigure:
    """A row's hand figure: its current, its length between the straps, the track width, the
    drop along it and the unit's own degeneration drop."""

    def __init__(self, net, feet, amps, ends, size, sharing=1):
        self.net, self.units, self.amps = net, len(feet), amps
        self.length = ends[1] - ends[0]
        self.degeneration = amps * (sharing * rppd_ohms(*size) + UNIT_EMITTER_OHMS)
        at_one_um = row_drop(feet, amps, ends, 1.0)
        steps = math.floor(at_one_um / (DROP_SHARE * self.degeneration) * 10) + 1
        self.width = max(2 * ROW_TRACK_HALF / 1000, steps / 10)
        self.drop = at_one_um / self.width

    def __str__(self):
        return (f"{self.net} row of {self.units} units, {self.units * self.amps * 1e3:.3g} mA over "
                f"{self.length:.0f} um, {self.width:.1f} um at {METAL_SHEET * 1e3:.0f} mohm/sq: "
                f"{self.drop * 1e3:.3g} mV against {self.degeneration * 1e3:.3g} mV")


def strap_drop(rows, width_um, feed):
    """Drop in V along the end straps (width_um of metal each) from the feed point to the farthest
    row. rows: (y in um, the row's current), split between both straps."""
    worst = 0.0
    for side in (1, -1):
        away = sorted((side * (y - feed), amps / 2) for y, amps in rows if side * (y - feed) > 0)
        carried, reached, drop = sum(amps for _, amps in away), 0.0, 0.0
        for distance, amps in away:
            drop += carried * METAL_SHEET * (distance - reached) / width_um
            carried, reached = carried - amps, distance
        worst = max(worst, drop)
    return worst


# one block of rows

class Block:
    def __init__(self, grid):
        self.grid = grid
        self.columns = len(grid[0])
        self.row_y = []
        self.top = self.bottom = 0
        self.left = self.right = 0
        self.column_x = []
        self.lines = {}          # column -> [(net, x1, x2)]
        self.b_tracks = []       # (net, y1, y2, row)
        self.row_tracks = []     # (net, y1, y2)
        self.figure = None       # the worst row's TrackFigure


def row_resistor(row):
    resistors = {unit.resistor[:2] for unit in row if unit and unit.resistor}
    if len(resistors) > 1:
        sys.exit(f"draw: a row mixes resistor sizes {sorted(resistors)}")
    return resistors.pop() if resistors else None


def draw_block(drawing, grid, x0, y_top, sizing=None):
    """Units, rings, unit wiring, row tracks and column lines of one block. sizing(row, feet) gives
    the TrackFigure of a row of resistors from the x of its rppd feet (um); every row of the block
    then takes the widest track. Returns its Block."""
    block = Block(grid)
    pitch = drawing.pitch
    block.column_x = [x0 + c * pitch for c in range(block.columns)]
    block.left, block.right = block.column_x[0] - pitch // 2, block.column_x[-1] + pitch // 2
    block.top = y_top
    y = y_top - RING[3]
    line_nets = []
    for c in range(block.columns):
        nets = sorted({row[c].collector for row in grid if row[c] and not row[c].diode})
        if len(nets) > 2:
            sys.exit(f"draw: column {c} needs collector lines for {nets}")
        line_nets.append(nets)

    # track width
    track_width = 2 * ROW_TRACK_HALF
    for row in grid:
        resistor = row_resistor(row)
        if sizing and resistor:
            far_x = resistor_shape(resistor, row_sharing(row) * pitch)["far"][0]
            feet = [(x + far_x) / 1000 for x, unit in zip(block.column_x, row) if unit and unit.resistor]
            figure = sizing(row, feet)
            if not block.figure or figure.width > block.figure.width:
                block.figure = figure
    if block.figure:
        track_width = max(track_width, round(block.figure.width * 1000))

    for r, row in enumerate(grid):
        block.row_y.append(y)
        # the two base nets swap tracks from row to row, so each sees the same wiring
        bases = sorted({unit.base for unit in row if unit and not unit.dummy}, reverse=r % 2 == 1)
        if len(bases) > 2:
            sys.exit(f"draw: row {r} needs base tracks for {bases}")
        row_nets = {unit.row_net for unit in row if unit}
        if len(row_nets) != 1:
            sys.exit(f"draw: row {r} mixes emitter nets {sorted(row_nets)}")
        row_net = row_nets.pop()
        resistor = row_resistor(row)

        for c, unit in enumerate(row):
            if unit:
                draw_unit(drawing, unit, block.column_x[c], y, line_nets[c], bases)

        # base tracks
        for index, net in enumerate(bases):
            low, high, _ = B_TRACKS[index]
            block.b_tracks.append((net, y + low, y + high, r))
            drawing.add(METAL[2], box(block.left, y + low, block.right, y + high))

        # row track, and the next row's place
        if resistor is None:
            track = (y + E_TRACK[0], y + E_TRACK[1])
            block.bottom = track[0]
            next_y = y - PLAIN_PITCH_Y
        else:
            track, floor = draw_resistor_row(drawing, row, block.column_x, y, resistor, track_width, pitch)
            block.bottom = min(floor - RESISTOR_GAP, track[0])
            # the next row's collector pads must clear the track on metal 3
            next_y = min(floor - RESISTOR_GAP - RING[3], track[0] - TRACK_GAP - C_VIA_Y - 300)
        block.row_tracks.append((row_net, *track))
        drawing.add(METAL[3], box(block.left, track[0], block.right, track[1]))
        y = next_y

    # column lines
    for c, nets in enumerate(line_nets):
        width = LINE_WIDTH.get(len(nets))
        for net, offset in zip(nets, LINE_OFFSET.get(len(nets), ())):
            x = block.column_x[c] + offset
            block.lines.setdefault(c, []).append((net, x - width // 2, x + width // 2))
            drawing.add(METAL[4], box(x - width // 2, block.bottom, x + width // 2, block.top))
    return block


def draw_unit(drawing, unit, x, y, line_nets, bases):
    drawing.place("npn13G2", x, y)

    # substrate ring, contacted on its long sides
    outer = box(x + RING[0], y + RING[1], x + RING[2], y + RING[3])
    inner = outer.enlarged(-RING_WIDTH, -RING_WIDTH)
    drawing.add(METAL[1], db.Region(outer) - db.Region(inner))
    if drawing.pitch > outer.width():
        for ring_y in (outer.bottom, outer.top - RING_WIDTH):
            drawing.add(METAL[1], box(x - drawing.pitch // 2, ring_y, x + drawing.pitch // 2, ring_y + RING_WIDTH))
    for ring_y in (outer.bottom + RING_WIDTH // 2, outer.top - RING_WIDTH // 2):
        count = (inner.width() - 400) // 360
        start = x - (count * 360 - 200) // 2
        for k in range(count):
            drawing.add(CONT, db.Box(start + k * 360, ring_y - 80, start + k * 360 + 160, ring_y + 80))

    # collector
    if unit.diode:
        # collector to base around the emitter, on the right
        drawing.add(METAL[1], box(x + C_BAR[2], y + C_BAR[1], x + DIODE_PATH_X[1], y + C_BAR[3]))
        drawing.add(METAL[1], box(x + B_BAR[2], y + B_BAR[1], x + DIODE_PATH_X[1], y + B_BAR[3]))
        drawing.add(METAL[1], box(x + DIODE_PATH_X[0], y + B_BAR[1], x + DIODE_PATH_X[1], y + C_BAR[3]))
    else:
        cx = x + LINE_OFFSET[len(line_nets)][line_nets.index(unit.collector)]
        drawing.add(METAL[1], box(x, y + C_BAR[1], cx + (400 if cx >= x else -400), y + C_BAR[3]))
        drawing.add(METAL[1], box(cx - 400, y + C_BAR[1], cx + 400, y + C_VIA_Y + 350))
        drawing.stack(1, 4, cx, y + C_VIA_Y)

    # base
    if unit.dummy:
        drawing.add(METAL[1], box(x + E_STRIP[0], y + B_BAR[3], x + E_STRIP[2], y + E_STRIP[1]))
    else:
        via_y = y + B_TRACKS[bases.index(unit.base)][2]
        drawing.add(METAL[1], box(x - 400, via_y - 145, x + 400, y + B_BAR[3]))
        for dx in (-205, 205):
            drawing.add(VIA[1], box(x + dx - 95, via_y - 95, x + dx + 95, via_y + 95))

    # emitter pad up to metal 3
    drawing.add(METAL[3], box(x + E_PAD[0], y + E_PAD[1], x + E_PAD[2], y + E_PAD[3]))
    drawing.vias(2, x + E_PAD[0], y + E_PAD[1], x + E_PAD[2], y + E_PAD[3], margin=200)


def resistor_shape(size, span):
    """Where a unit's rppd sits, in nm from the unit's x and from the top of its resistor section:
    the near head (to the emitter), the far head (to the row track), the section's bottom and the
    half height of the head stacks. Resistors wider than the span of the units that share them
    lie across."""
    width, length = (round(value * 1000) for value in size)
    if width + 800 > span - 600:
        origin = -200
        return {"across": True, "origin": origin, "near": (0, origin - 470), "far": (length + 560, origin - width + 470),
                "bottom": origin - width - 200, "stack_half": 400}
    origin = -(length + 610)
    return {"across": False, "origin": origin, "near": (0, origin + length + 280), "far": (0, origin - 280),
            "bottom": origin - 610, "stack_half": 300}


def row_sharing(row):
    """Units on each rppd of a row: 2 where neighbours share an emitter node, else 1."""
    counts = {}
    for unit in row:
        if unit and unit.resistor:
            counts[unit.emitter] = counts.get(unit.emitter, 0) + 1
    sharing = set(counts.values())
    if len(sharing) > 1:
        sys.exit(f"draw: a row mixes shared and own resistors {sorted(sharing)}")
    return sharing.pop() if sharing else 1


def draw_resistor_row(drawing, row, column_x, y, size, track_width, pitch):
    """Each rppd below its unit, or centred below the two neighbours that share it: every emitter
    reaches the near head on metal 3, and the far head sits under the row track. A wide track
    grows up over the resistor bodies as far as the near heads allow, then down. Returns the
    track's y range and the lowest point of the section under a narrow track."""
    width = round(size[0] * 1000)
    name = kit_rppd(drawing, *size)
    sharing = row_sharing(row)
    shape = resistor_shape(size, sharing * pitch)
    section_top = y + RING[1] - RESISTOR_GAP
    origin_y = section_top + shape["origin"]
    near = (shape["near"][0], section_top + shape["near"][1])
    far = (shape["far"][0], section_top + shape["far"][1])
    half = shape["stack_half"]
    low = far[1] - ROW_TRACK_HALF
    top = max(far[1] + ROW_TRACK_HALF, min(near[1] - half - TRACK_GAP, low + track_width))
    track = (top - track_width, top)

    placed = {}
    for x, unit in zip(column_x, row):
        if unit is None:
            continue
        if unit.resistor:
            placed.setdefault(unit.emitter, []).append(x)
            drawing.stack(1, 3, x + near[0], near[1], upright=shape["across"])
            drawing.stack(1, 3, x + far[0], far[1], upright=shape["across"])
            drawing.add(METAL[3], box(x - 300, y, x + 300, near[1]))
            # the schematic's name for the node between emitter and resistor, for probes
            drawing.label(unit.emitter, 3, x, y + RING[1])
        else:
            # a dummy's emitter goes straight to the row track
            drawing.add(METAL[3], box(x - 300, y, x + 300, far[1]))
    for xs in placed.values():
        if len(xs) != sharing or max(xs) - min(xs) != (sharing - 1) * pitch:
            sys.exit(f"draw: units sharing an rppd must sit side by side, found x {xs}")
        x = (min(xs) + max(xs)) // 2
        if shape["across"]:
            drawing.place(name, x + 280, origin_y, rotation=3)
        else:
            drawing.place(name, x - width // 2, origin_y)
        if sharing > 1:
            # both emitters on one bar over the near head
            drawing.add(METAL[3], box(min(xs) - 300, near[1] - 300, max(xs) + 300, near[1] + 300))
    return track, min(section_top + shape["bottom"], low)


# straps, buses and ports

def left_straps(drawing, blocks, nets, first_x):
    """Metal 4 straps left of the blocks, one a row-track net, joining its rows."""
    x = first_x
    for net in nets:
        rows = [(block, y1, y2) for block in blocks for name, y1, y2 in block.row_tracks if name == net]
        top, bottom = max(y2 for *_, y2 in rows), min(y1 for _, y1, _ in rows)
        drawing.add(METAL[4], box(x - STRAP_WIDTH, bottom, x, top))
        for block, y1, y2 in rows:
            drawing.add(METAL[3], box(x - STRAP_WIDTH, y1, block.left, y2))
            drawing.vias(3, x - STRAP_WIDTH, y1, x, y2)
        drawing.label(net, 4, x - STRAP_WIDTH // 2, (top + bottom) // 2)
        x -= STRAP_WIDTH + STRAP_GAP
    return x


def right_straps(drawing, blocks, nets, first_x):
    """Metal 3 straps right of the blocks, one a base net, joining its tracks."""
    x = first_x
    for net in nets:
        tracks = [(block, y1, y2) for block in blocks for name, y1, y2, _ in block.b_tracks if name == net]
        top, bottom = max(y2 for *_, y2 in tracks), min(y1 for _, y1, _ in tracks)
        drawing.add(METAL[3], box(x, bottom, x + STRAP_WIDTH, top))
        for block, y1, y2 in tracks:
            drawing.add(METAL[2], box(block.right, y1, x + STRAP_WIDTH, y2))
            drawing.vias(2, x, y1, x + STRAP_WIDTH, y2, margin=60)
        drawing.label(net, 3, x + STRAP_WIDTH // 2, (top + bottom) // 2)
        x += STRAP_WIDTH + STRAP_GAP
    return x


def bus_band(drawing, block, nets, above, width, x_range):
    """Metal 5 buses, one a collector net, above or below a block, which its column lines reach
    on metal 4. Returns each bus's y range."""
    buses, edge = {}, block.top if above else block.bottom
    for k, net in enumerate(nets):
        near = BAND_GAP + k * (width + STRAP_GAP)
        buses[net] = (edge + near, edge + near + width) if above else (edge - near - width, edge - near)
        drawing.add(METAL[5], box(x_range[net][0], buses[net][0], x_range[net][1], buses[net][1]))
    for lines in block.lines.values():
        for net, x1, x2 in lines:
            y1, y2 = buses[net]
            drawing.add(METAL[4], box(x1, edge, x2, y2 if above else y1))
            drawing.vias(4, x1, y1, x2, y2)
    return buses


def band_height(nets, width):
    return BAND_GAP + len(nets) * (width + STRAP_GAP)


def ground(drawing, blocks, row_ground_nets=()):
    """Metal 1 straps over the outer ring sides join each block's rings, L-shaped pieces join
    the blocks, and ground row tracks drop onto both straps."""
    for block in blocks:
        for x in (block.column_x[0] + RING[0], block.column_x[-1] + RING[2] - RING_WIDTH):
            drawing.add(METAL[1], box(x, block.bottom, x + RING_WIDTH, block.top))
        for net, y1, y2 in block.row_tracks:
            if net in row_ground_nets:
                for x in (block.column_x[0] + RING[0], block.column_x[-1] + RING[2] - RING_WIDTH):
                    drawing.stack(1, 3, x + RING_WIDTH // 2, (y1 + y2) // 2, upright=True)
    for upper, lower in zip(blocks, blocks[1:]):
        middle = (upper.bottom + lower.top) // 2
        for upper_x, lower_x in ((upper.column_x[0] + RING[0], lower.column_x[0] + RING[0]),
                                 (upper.column_x[-1] + RING[2] - RING_WIDTH, lower.column_x[-1] + RING[2] - RING_WIDTH)):
            drawing.add(METAL[1], box(upper_x, middle - RING_WIDTH // 2, upper_x + RING_WIDTH, upper.bottom))
            drawing.add(METAL[1], box(upper_x, middle - RING_WIDTH // 2, lower_x + RING_WIDTH, middle + RING_WIDTH // 2))
            drawing.add(METAL[1], box(lower_x, lower.top, lower_x + RING_WIDTH, middle + RING_WIDTH // 2))


def ground_label(drawing, block):
    drawing.label("GND", 1, block.column_x[0] + RING[0] + RING_WIDTH // 2, block.row_y[0])


def return_straps(drawing, blocks, nets, columns, top):
    """Both ends of every return row track land on a metal 4 strap as wide as all the columns
    beside its block. Each net's metal 5 feeder, in its own column at both sides (columns and
    nets inner first), joins the straps at the middle of the net's rows and takes the current
    down to the net's bus below the blocks. The buses nest, innermost on top, so that no feeder
    crosses another net's bus. Returns the buses' y and each net's feed point."""
    sides = ((columns[-1][0][0], columns[0][0][1]), (columns[0][1][0], columns[-1][1][1]))
    buses, feeds, y = {}, {}, top
    for net, feeders in zip(nets, columns):
        buses[net] = (y - RETURN_BUS_WIDTH, y)
        y -= RETURN_BUS_WIDTH + STRAP_GAP
        rows = [(y1, y2) for block in blocks for name, y1, y2 in block.row_tracks if name == net]
        low, high = min(y1 for y1, _ in rows), max(y2 for _, y2 in rows)
        feeds[net] = snap((low + high) // 2)
        for (x1, x2), (feeder_x1, feeder_x2) in zip(sides, feeders):
            drawing.add(METAL[4], box(x1, low, x2, high))
            drawing.add(METAL[5], box(feeder_x1, buses[net][0], feeder_x2, feeds[net] + FEED_HALF))
            drawing.vias(4, feeder_x1, feeds[net] - FEED_HALF, feeder_x2, feeds[net] + FEED_HALF)
            for y1, y2 in rows:
                drawing.vias(3, x1, y1, x2, y2)
        for y1, y2 in rows:
            drawing.add(METAL[3], box(sides[0][0], y1, sides[1][1], y2))
        drawing.add(METAL[5], box(feeders[0][0], buses[net][0], feeders[1][1], buses[net][1]))
    return buses, feeds


def strap_columns(left, right, count, width):
    """Columns for return feeders beside the blocks, inner first: [((left x1, x2), (right x1, x2))]."""
    columns = []
    for k in range(count):
        inner = STRAP_GAP + k * (width + STRAP_GAP)
        columns.append(((left - inner - width, left - inner), (right + inner, right + inner + width)))
    return columns


def base_strap(drawing, blocks, net, x1, x2, label_y):
    """A metal 3 strap joining the net's base tracks, which run out to it on metal 2."""
    tracks = [(block, y1, y2) for block in blocks for name, y1, y2, _ in block.b_tracks if name == net]
    top, bottom = max(y2 for *_, y2 in tracks), min(y1 for _, y1, _ in tracks)
    drawing.add(METAL[3], box(x1, bottom, x2, top))
    for block, y1, y2 in tracks:
        drawing.add(METAL[2], box(min(x1, block.left), y1, max(x2, block.right), y2))
        drawing.vias(2, x1, y1, x2, y2, margin=60)
    drawing.label(net, 3, (x1 + x2) // 2, label_y)


def risers(drawing, bands, nets, centre):
    """TopMetal1 risers, one a collector net, side by side about the centre line from the lowest
    band up to the top edge, each with TopVia1 onto its own bus in every band."""
    bottom = min(y1 for band in bands for y1, _ in band.values()) - RISER_END
    top = max(y2 for band in bands for _, y2 in band.values()) + RISER_END
    for side, net in zip((-1, 1), nets):
        near = centre + side * RISER_GAP // 2
        x1, x2 = sorted((near, near + side * RISER_WIDTH))
        drawing.add(METAL[6], box(x1, bottom, x2, top))
        for band in bands:
            drawing.vias(5, x1, band[net][0], x2, band[net][1], margin=(420, 100))
        drawing.label(net, 6, (x1 + x2) // 2, top - 1000)


# cells

def quad(drawing):
    units = read_units("quad")
    dummies = [unit for unit in units if unit.dummy]
    pool = [unit for unit in units if not unit.dummy]
    emitters = ("CP", "CN", "CN", "CP")
    collectors = ("OUTP", "OUTN", "OUTN", "OUTP", "OUTP", "OUTN", "OUTN", "OUTP")
    # rows by emitter node and columns by collector node: every device then has rows
    # {0, 3} or {1, 2} and columns {0, 3, 4, 7} or {1, 2, 5, 6}, all centred
    grid = [[take(pool, lambda u, e=e, c=c: u.emitter == e and u.collector == c, 1, "quad")[0]
             for c in collectors] for e in emitters]
    if pool:
        sys.exit(f"draw: quad: {len(pool)} units left over")
    row_dummies = []
    for emitter in emitters:
        row_dummies += take(dummies, lambda u, e=emitter: u.emitter == e, 2, "quad dummies")
    block = draw_block(drawing, with_dummies(grid, row_dummies), 0, 0)

    left_straps(drawing, [block], ["CP", "CN"], block.left - STRAP_GAP)
    right_straps(drawing, [block], ["QBP", "QBN"], block.right + STRAP_GAP)
    outputs = ["OUTN", "OUTP"]
    buses = bus_band(drawing, block, outputs, True, 3000, {net: (block.left, block.right) for net in outputs})
    for net, (y1, y2) in buses.items():
        drawing.label(net, 5, (block.left + block.right) // 2, (y1 + y2) // 2)
    ground(drawing, [block])
    ground_label(drawing, block)


def triplet(drawing):
    drawing.pitch = TRIPLET_PITCH_X
    units = read_units("triplet")
    dummies = [unit for unit in units if unit.dummy]
    pool = [unit for unit in units if not unit.dummy]
    plans = []
    for emitter in ("EA", "EC", "EB"):
        row_dummies = [unit for unit in dummies if unit.emitter == emitter]
        members = [unit for unit in pool if unit.row_net == emitter]
        rows = len(row_dummies) // 2
        if not rows or not members:
            sys.exit(f"draw: triplet: no rows or no units on {emitter}")
        # the two units over one rppd are placed together, so the array is filled by pairs
        by_node = {}
        for unit in members:
            by_node.setdefault(unit.emitter, []).append(unit)
        if any(len(pair) != 2 for pair in by_node.values()):
            sys.exit(f"draw: triplet: the units on {emitter} do not share their rppd in twos")
        columns = math.ceil(len(by_node) / rows)
        by_collector = {}
        for pair in by_node.values():
            by_collector.setdefault(pair[0].collector, []).append(pair)
        if emitter == "EC":
            # a checkerboard needs rows and columns of the same parity
            columns += (rows + columns) % 2
            grid = centroid_fill(rows, columns, [by_collector.get("CP", []), by_collector.get("CN", [])],
                                 2 * drawing.pitch)
        else:
            # an odd count of small pairs needs a centre slot, so an odd number of columns
            small, large = sorted(by_collector.values(), key=len)
            if len(small) % 2 and rows % 2 and columns % 2 == 0:
                columns += 1
            grid = centroid_fill(rows, columns, [small, large], 2 * drawing.pitch)
        grid = [[unit for pair in row for unit in (pair or (None, None))] for row in grid]
        plans.append(with_dummies(grid, row_dummies))

    # Each block has its collector band above it, and the TopMetal1 risers take both collectors
    # from the lowest band to the top edge. Every row track is strapped at both ends, and each
    # return net's feeders meet on a bus below the blocks, fed from the middle by its port.
    collectors = ["CP", "CN"]
    returns = ["EB", "EC", "EA"]
    widest = max(len(grid[0]) for grid in plans)
    pitch = drawing.pitch
    left, right = -pitch // 2, (widest - 1) * pitch + pitch // 2
    centre = (left + right) // 2
    columns = strap_columns(left, right, len(returns), RETURN_STRAP_WIDTH)
    ends = ((columns[0][0][0] + columns[0][0][1]) / 2000, (columns[0][1][0] + columns[0][1][1]) / 2000)
    outer_left, outer_right = columns[-1][0][0] - STRAP_GAP, columns[-1][1][1] + STRAP_GAP
    input_straps = {"IFP": (outer_left - STRAP_WIDTH, outer_left), "IFN": (outer_right, outer_right + STRAP_WIDTH)}

    # Return tracks at the netlist's counts today (24 units a row, fast_hot tails):
    #   EC: 2.08 mA a row, 181 um between straps, 2.9 um at 88 mohm/sq: 1.59 mV against 16.3 mV
    #   EA, EB: 2.32 mA a row, 181 um, 8.7 um: 0.593 mV against 5.99 mV
    counts = {net: sum(unit.row_net == net for unit in pool) for net in returns}

    def sizing(row, feet):
        net = next(unit.row_net for unit in row if unit)
        return TrackFigure(net, feet, TRIPLET_TAIL_AMPS[net] / counts[net], ends, row_resistor(row), row_sharing(row))

    blocks, y = [], 0
    for grid in plans:
        x0 = (widest - len(grid[0])) * pitch // 2
        blocks.append(draw_block(drawing, grid, x0, y - band_height(collectors, BUS_WIDTH), sizing))
        y = blocks[-1].bottom - BAND_GAP
    bands = [bus_band(drawing, block, collectors, True, BUS_WIDTH, {net: (block.left, block.right) for net in collectors})
             for block in blocks]
    risers(drawing, bands, collectors, centre)

    # return buses and their ports on the bottom edge
    buses, feeds = return_straps(drawing, blocks, returns, columns, y)
    bottom = min(y1 for y1, _ in buses.values())
    for offset, net in zip((-1, 0, 1), ("EA", "EC", "EB")):
        x = centre + offset * (PORT_WIDTH + 2 * STRAP_GAP)
        drawing.add(METAL[4], box(x - PORT_WIDTH // 2, bottom, x + PORT_WIDTH // 2, buses[net][1]))
        drawing.vias(4, x - PORT_WIDTH // 2, buses[net][0], x + PORT_WIDTH // 2, buses[net][1])
        drawing.label(net, 4, x, bottom + PORT_WIDTH // 2)

    # inputs and ground at the same height on both side edges
    middle = blocks[len(blocks) // 2]
    for net, (x1, x2) in input_straps.items():
        base_strap(drawing, blocks, net, x1, x2, middle.row_y[0])
    ground(drawing, blocks)
    for ring_x, edge in ((middle.column_x[0] + RING[0], input_straps["IFP"][0]),
                         (middle.column_x[-1] + RING[2], input_straps["IFN"][1])):
        drawing.add(METAL[1], box(edge, middle.row_y[0] - 250, ring_x, middle.row_y[0] + 250))
    drawing.label("GND", 1, input_straps["IFP"][0] + 500, middle.row_y[0])

    strap_width = (columns[0][0][1] - columns[-1][0][0]) / 1000
    for block in blocks:
        net = block.figure.net
        rows = [((y1 + y2) / 2000, TRIPLET_TAIL_AMPS[net] / len(block.row_tracks)) for _, y1, y2 in block.row_tracks]
        drop = strap_drop(rows, strap_width, feeds[net] / 1000)
        drawing.note(f"{block.figure}; straps {drop * 1e3:.3g} mV from the feed to the farthest row")


def tails(drawing):
    units = read_units("tails")
    dummies = [unit for unit in units if unit.dummy]
    pool = [unit for unit in units if not unit.dummy]
    centre_base = {unit.base for unit in pool if unit.collector == "EC"}
    plans = []
    for nets in (["EC"], ["EA", "EB"]):
        # the reference of a tail is the diode on its base line; the outer tails' own
        # base line may be switched apart from their reference, which then is every other diode
        refs = [unit for unit in pool if unit.diode and (unit.base in centre_base) == (nets == ["EC"])]
        groups = [refs] + [[unit for unit in pool if unit.collector == net] for net in nets]
        row_dummies = [unit for unit in dummies if unit.collector in nets]
        rows = len(row_dummies) // 2
        count = sum(len(group) for group in groups)
        if not rows or not refs:
            sys.exit(f"draw: tails: no rows or no reference for {nets}")
        columns = math.ceil(count / rows)
        if len(refs) % 2 and rows % 2 and columns % 2 == 0:
            columns += 1
        plans.append(with_dummies(centroid_fill(rows, columns, groups), row_dummies))

    # The ground rows are strapped at both ends, and the straps meet on a bus at the bottom edge.
    widest = max(len(grid[0]) for grid in plans)
    pitch = drawing.pitch
    left, right = -pitch // 2, (widest - 1) * pitch + pitch // 2
    columns = strap_columns(left, right, 1, GROUND_STRAP_WIDTH)
    ends = ((columns[0][0][0] + columns[0][0][1]) / 2000, (columns[0][1][0] + columns[0][1][1]) / 2000)

    # Ground tracks at the netlist's counts today (0.8 um, the narrowest, is enough):
    #   centre row: 17 cells, 9.04 mA, 116 um, 0.8 um at 88 mohm/sq: 16.7 mV against 350 mV
    #   outer rows: 15 cells, 10.2 mA, 116 um, 0.8 um: 20.4 mV against 352 mV
    def sizing(row, feet):
        amps = TAIL_CELL_AMPS[next(unit.collector for unit in row if unit and not unit.dummy)]
        return TrackFigure("GND", feet, amps, ends, row_resistor(row))

    centre_nets, outer_nets = ["EC"], ["EA", "EB"]
    centre = draw_block(drawing, plans[0], (widest - len(plans[0][0])) * pitch // 2,
                        -band_height(centre_nets, BUS_WIDTH), sizing)
    outer = draw_block(drawing, plans[1], (widest - len(plans[1][0])) * pitch // 2, centre.bottom - 2 * BAND_GAP,
                       sizing)
    blocks = [centre, outer]
    bases = sorted({net for block in blocks for net, *_ in block.b_tracks})
    right_straps(drawing, blocks, bases, columns[-1][1][1] + STRAP_GAP)
    for block, nets, above in ((centre, centre_nets, True), (outer, outer_nets, False)):
        buses = bus_band(drawing, block, nets, above, BUS_WIDTH, {net: (left, right) for net in nets})
        for net, (y1, y2) in buses.items():
            drawing.label(net, 5, (left + right) // 2, (y1 + y2) // 2)

    # ground bus under the outer tails' band
    buses, feeds = return_straps(drawing, blocks, ["GND"], columns, outer.bottom - band_height(outer_nets, BUS_WIDTH))
    drawing.label("GND", 5, (left + right) // 2, sum(buses["GND"]) // 2)
    ground(drawing, blocks, row_ground_nets={"GND"})

    rows = [((y1 + y2) / 2000, block.figure.units * block.figure.amps) for block in blocks for _, y1, y2 in block.row_tracks]
    drop = strap_drop(rows, GROUND_STRAP_WIDTH / 1000, feeds["GND"] / 1000)
    for block in blocks:
        drawing.note(f"{block.figure}; straps {drop * 1e3:.3g} mV from the feed to the farthest row")


CELLS = {"quad": quad, "triplet": triplet, "tails": tails}


def load_kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / KIT_GDS).exists():
        sys.exit(f"draw: the kit's {KIT_GDS} is not under PDK_ROOT")
    klayout = Path(pdk) / KIT_KLAYOUT
    sys.path[:0] = [str(klayout / "python"), str(klayout / "python/pycell4klayout-api/source/python")]
    db.Technology.create_technology("sg13g2")
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells
    kit = db.Layout()
    kit.read(str(Path(pdk) / KIT_GDS))
    return kit


def picture(gds, name, path):
    """A PNG of the drawn cell in the kit's colours, without text."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], KIT_KLAYOUT, "tech/sg13g2.lyp"))
    view.active_cellview().cell_name = name
    for layer in view.each_layer():
        if layer.source_layer == 63 or layer.source_datatype == TEXT:
            layer.visible = False
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 800, 600)


def main():
    parser = argparse.ArgumentParser(description="draw the unit arrays")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--output", default=str(ROOT / "build/gds"))
    parser.add_argument("--picture", metavar="FOLDER", help="also write FOLDER/CELL.png")
    arguments = parser.parse_args()
    kit = load_kit()
    for name in arguments.cells:
        drawing = Drawing(name, kit)
        kit_npn(drawing)
        CELLS[name](drawing)
        path = Path(arguments.output) / f"{name}.gds"
        drawing.write(path)
        print(f"draw: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        for note in drawing.notes:
            print(f"draw: {name}: {note}")
        if arguments.picture:
            picture(path, name, Path(arguments.picture) / f"{name}.png")


if __name__ == "__main__":
    main()
