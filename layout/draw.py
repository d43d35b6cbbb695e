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

# layers (GDS layer, datatype)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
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

# straps and buses
STRAP_WIDTH, STRAP_GAP = 2000, 1000
BUS_WIDTH, BAND_GAP = 2000, 1000
VIA_SIZE, VIA_PITCH = 190, 480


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

    def add(self, layer, shape):
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def vias(self, level, x1, y1, x2, y2, margin=100):
        """As many vias as fit in the box, shrunk by margin, centred."""
        inner = box(x1, y1, x2, y2).enlarged(-margin, -margin)
        columns = max(1, (inner.width() - VIA_SIZE) // VIA_PITCH + 1)
        rows = max(1, (inner.height() - VIA_SIZE) // VIA_PITCH + 1)
        left = snap(inner.center().x - ((columns - 1) * VIA_PITCH + VIA_SIZE) // 2)
        bottom = snap(inner.center().y - ((rows - 1) * VIA_PITCH + VIA_SIZE) // 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * VIA_PITCH, bottom + j * VIA_PITCH
                self.add(VIA[level], db.Box(x, y, x + VIA_SIZE, y + VIA_SIZE))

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

    def write(self, path):
        for layer, region in self.regions.items():
            self.top.shapes(self.layout.layer(*layer)).insert(region.merged())
        for text, metal, x, y in self.labels:
            self.top.shapes(self.layout.layer(METAL[metal][0], TEXT)).insert(db.Text(text, db.Trans(x, y)))
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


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

def orbits(rows, columns):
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
    pairs.sort(key=lambda pair: ((pair[0][0] - centre_r) ** 2 + ((pair[0][1] - centre_c) * PITCH_X / 6500) ** 2,
                                 pair[0]))
    return pairs


def centroid_fill(rows, columns, groups):
    """Groups of units laid in orbits about the centre, the first group innermost. Neighbouring
    groups of equal size share orbits by a parity that the half turn keeps (a checkerboard
    where it can), which interleaves them."""
    grid = [[None] * columns for _ in range(rows)]
    free = orbits(rows, columns)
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


def draw_block(drawing, grid, x0, y_top):
    """Units, rings, unit wiring, row tracks and column lines of one block. Returns its Block."""
    block = Block(grid)
    block.column_x = [x0 + c * PITCH_X for c in range(block.columns)]
    block.left, block.right = block.column_x[0] - PITCH_X // 2, block.column_x[-1] + PITCH_X // 2
    block.top = y_top
    y = y_top - RING[3]
    line_nets = []
    for c in range(block.columns):
        nets = sorted({row[c].collector for row in grid if row[c] and not row[c].diode})
        if len(nets) > 2:
            sys.exit(f"draw: column {c} needs collector lines for {nets}")
        line_nets.append(nets)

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
        resistors = {unit.resistor[:2] for unit in row if unit and unit.resistor}
        if len(resistors) > 1:
            sys.exit(f"draw: row {r} mixes resistor sizes {sorted(resistors)}")
        resistor = resistors.pop() if resistors else None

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
            track, bottom = draw_resistor_row(drawing, row, block.column_x, y, resistor)
            block.bottom = bottom - RESISTOR_GAP
            next_y = block.bottom - RING[3]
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


def draw_resistor_row(drawing, row, column_x, y, size):
    """Each unit's rppd below it: the emitter reaches the near head on metal 3, the far head
    sits under the row track. Wide resistors lie across so that they fit the unit pitch."""
    width, length = (round(value * 1000) for value in size)
    name = kit_rppd(drawing, *size)
    section_top = y + RING[1] - RESISTOR_GAP
    across = width + 800 > PITCH_X - 600
    if across:
        origin_y = section_top - 200
        near = (0, origin_y - 470)
        far = (length + 560, origin_y - width + 470)
        bottom = origin_y - width - 200
    else:
        origin_y = section_top - (length + 610)
        near = (0, origin_y + length + 280)
        far = (0, origin_y - 280)
        bottom = origin_y - 610
    track = (far[1] - ROW_TRACK_HALF, far[1] + ROW_TRACK_HALF)

    for x, unit in zip(column_x, row):
        if unit is None:
            continue
        if unit.resistor:
            if across:
                drawing.place(name, x + 280, origin_y, rotation=3)
                drawing.stack(1, 3, x + near[0], near[1], upright=True)
                drawing.stack(1, 3, x + far[0], far[1], upright=True)
            else:
                drawing.place(name, x - width // 2, origin_y)
                drawing.stack(1, 3, x + near[0], near[1])
                drawing.stack(1, 3, x + far[0], far[1])
            drawing.add(METAL[3], box(x - 300, y, x + 300, near[1]))
            # the schematic's name for the node between emitter and resistor, for probes
            drawing.label(unit.emitter, 3, x, y + RING[1])
        else:
            # a dummy's emitter goes straight to the row track
            drawing.add(METAL[3], box(x - 300, y, x + 300, far[1]))
    return track, min(bottom, track[0])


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
    the blocks, and ground row tracks drop onto the left strap."""
    for block in blocks:
        for x in (block.column_x[0] + RING[0], block.column_x[-1] + RING[2] - RING_WIDTH):
            drawing.add(METAL[1], box(x, block.bottom, x + RING_WIDTH, block.top))
        for net, y1, y2 in block.row_tracks:
            if net in row_ground_nets:
                drawing.stack(1, 3, block.column_x[0] + RING[0] + RING_WIDTH // 2, (y1 + y2) // 2, upright=True)
    for upper, lower in zip(blocks, blocks[1:]):
        middle = (upper.bottom + lower.top) // 2
        for upper_x, lower_x in ((upper.column_x[0] + RING[0], lower.column_x[0] + RING[0]),
                                 (upper.column_x[-1] + RING[2] - RING_WIDTH, lower.column_x[-1] + RING[2] - RING_WIDTH)):
            drawing.add(METAL[1], box(upper_x, middle - RING_WIDTH // 2, upper_x + RING_WIDTH, upper.bottom))
            drawing.add(METAL[1], box(upper_x, middle - RING_WIDTH // 2, lower_x + RING_WIDTH, middle + RING_WIDTH // 2))
            drawing.add(METAL[1], box(lower_x, lower.top, lower_x + RING_WIDTH, middle + RING_WIDTH // 2))
    first = blocks[0]
    drawing.label("GND", 1, first.column_x[0] + RING[0] + RING_WIDTH // 2, first.row_y[0])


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


def triplet(drawing):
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
        columns = math.ceil(len(members) / rows)
        by_collector = {}
        for unit in members:
            by_collector.setdefault(unit.collector, []).append(unit)
        if emitter == "EC":
            grid = centroid_fill(rows, columns, [by_collector.get("CP", []), by_collector.get("CN", [])])
        else:
            # an odd count of small units needs a centre slot, so an odd number of columns
            small, large = sorted(by_collector.values(), key=len)
            if len(small) % 2 and rows % 2 and columns % 2 == 0:
                columns += 1
            grid = centroid_fill(rows, columns, [small, large])
        plans.append(with_dummies(grid, row_dummies))

    # outer pair A, its buses above; centre pair and outer pair B, theirs below
    nets = ["CP", "CN"]
    widest = max(len(grid[0]) for grid in plans)
    blocks, y = [], 0
    for index, grid in enumerate(plans):
        x0 = (widest - len(grid[0])) * PITCH_X // 2
        top = y if index else y - band_height(nets, BUS_WIDTH)
        blocks.append(draw_block(drawing, grid, x0, top))
        y = blocks[-1].bottom - 2 * BAND_GAP - (band_height(nets, BUS_WIDTH) if index else 0)

    left = min(block.left for block in blocks)
    right = max(block.right for block in blocks)
    far_left = left_straps(drawing, blocks, ["EA", "EC", "EB"], left - STRAP_GAP)
    far_right = right_straps(drawing, blocks, ["IFP", "IFN"], right + STRAP_GAP)
    x_range = {"CP": (far_left - STRAP_WIDTH, right), "CN": (left, far_right + STRAP_WIDTH)}
    bands = [bus_band(drawing, block, nets, index == 0, BUS_WIDTH, x_range) for index, block in enumerate(blocks)]
    for net, x in (("CP", far_left - STRAP_WIDTH), ("CN", far_right)):
        drawing.add(METAL[5], box(x, bands[-1][net][0], x + STRAP_WIDTH, bands[0][net][1]))
        drawing.label(net, 5, x + STRAP_WIDTH // 2, bands[0][net][0])
    ground(drawing, blocks)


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

    widest = max(len(grid[0]) for grid in plans)
    centre_nets, outer_nets = ["EC"], ["EA", "EB"]
    centre = draw_block(drawing, plans[0], (widest - len(plans[0][0])) * PITCH_X // 2,
                        -band_height(centre_nets, BUS_WIDTH))
    outer = draw_block(drawing, plans[1], (widest - len(plans[1][0])) * PITCH_X // 2, centre.bottom - 2 * BAND_GAP)
    blocks = [centre, outer]
    left = min(block.left for block in blocks)
    right = max(block.right for block in blocks)
    bases = sorted({net for block in blocks for net, *_ in block.b_tracks})
    right_straps(drawing, blocks, bases, right + STRAP_GAP)
    for block, nets, above in ((centre, centre_nets, True), (outer, outer_nets, False)):
        buses = bus_band(drawing, block, nets, above, BUS_WIDTH, {net: (left, right) for net in nets})
        for net, (y1, y2) in buses.items():
            drawing.label(net, 5, (left + right) // 2, (y1 + y2) // 2)
    ground(drawing, blocks, row_ground_nets={"GND"})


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
        if arguments.picture:
            picture(path, name, Path(arguments.picture) / f"{name}.png")


if __name__ == "__main__":
    main()
