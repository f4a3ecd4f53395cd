#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

try:
    import klayout.db as kdb
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import splu
except ImportError as missing:
    sys.exit(f"supply.py: error: {missing}; the check needs the klayout module and scipy (make setup)")

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "supply.toml"
FIXTURE = ROOT / "benches" / "fixture.sp"
CELLS = ROOT / "cells"
STIMULUS_CELLS = ("cutring_bias.sp", "cutring_bb.sp", "cutring_lo_in.sp", "cutring_lo_chain.sp")
RAILS = "cutring_rails"
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|measure .* failed|failed!|undefined parameter|can't evaluate|"
                    r"unknown model|could not find")

# STIMULUS
# As the mixer bench: LO at +3 dBm, baseband at -15 dBm, 10 ns from the operating point. 39 LO periods span
# one baseband period to within 1 %, so the averages hold no baseband ripple.
LO_HZ = 5.8e9
SETTLE_S = 10e-9
PERIODS = 39

# BACK END
# Sheet resistances are the targets of the SG13G2 Process Specification (Rev. 1.2), section 2.13 (Resistances,
# Line Width Deltas, Temperature Coefficients), with that section's first-order temperature coefficients about
# 27 C (section 1.2). Cut resistances are the targets of section 2.14 (Contact & Via Resistances) and the limits
# those of section 2.15 (Maximum Current Densities), which are average currents. Section 2.15 lets the
# narrowest lines carry a fixed 0.36 mA (Metal1) or 0.6 mA (Metal2 to Metal5); we hold them to the per-um
# figure as well, which is stricter. GDS numbers are those of the kit's libs.tech/klayout/tech/sg13g2.lyp, and
# cut sides those of libs.tech/parasitics/itf/sg13g2_typ.itf (AREA).


@dataclasses.dataclass(frozen=True)
class Metal:
    name: str
    gds: tuple
    text: tuple
    sheet_ohm: float
    tc_per_k: float
    limit_ma_per_um: float


@dataclasses.dataclass(frozen=True)
class Cut:
    name: str
    gds: tuple
    below: str
    above: str
    ohm: float       # one cut
    side_um: float   # one cut
    limit_ma: float  # one cut


METALS = (
    Metal("Metal1", (8, 0), (8, 25), 0.110, 3400e-6, 1.0),
    Metal("Metal2", (10, 0), (10, 25), 0.088, 3500e-6, 2.0),
    Metal("Metal3", (30, 0), (30, 25), 0.088, 3500e-6, 2.0),
    Metal("Metal4", (50, 0), (50, 25), 0.088, 3500e-6, 2.0),
    Metal("Metal5", (67, 0), (67, 25), 0.088, 3500e-6, 2.0),
    Metal("TopMetal1", (126, 0), (126, 25), 0.018, 3700e-6, 15.0),
    Metal("TopMetal2", (134, 0), (134, 25), 0.011, 3800e-6, 16.0),
)
VIAS = (
    Cut("Via1", (19, 0), "Metal1", "Metal2", 9.0, 0.19, 0.4),
    Cut("Via2", (29, 0), "Metal2", "Metal3", 9.0, 0.19, 0.4),
    Cut("Via3", (49, 0), "Metal3", "Metal4", 9.0, 0.19, 0.4),
    Cut("Via4", (66, 0), "Metal4", "Metal5", 9.0, 0.19, 0.4),
    Cut("TopVia1", (125, 0), "Metal5", "TopMetal1", 2.2, 0.42, 1.4),
    Cut("TopVia2", (133, 0), "TopMetal1", "TopMetal2", 1.1, 0.9, 10.0),
)
CONTACTS = {
    "activ": Cut("Cont", (6, 0), "Activ", "Metal1", 17.0, 0.16, 0.3),
    "poly": Cut("Cont", (6, 0), "GatPoly", "Metal1", 15.0, 0.16, 0.3),
}
ACTIV = (1, 0)
GATPOLY = (5, 0)
NOMINAL_C = 27.0
WARM_C = 85.0
LATTICE_UM = 1.0     # extra grid lines, so every wire has cuts to read its current on
PIN_FLOOR_OHM = 1e-6


class SupplyError(Exception):
    pass


# TABLE

@dataclasses.dataclass(frozen=True)
class Pattern:
    model: str
    drain: str
    gate: str = None


@dataclasses.dataclass(frozen=True)
class Branch:
    name: str
    net: str
    contacts: str
    boxes: tuple
    devices: tuple


@dataclasses.dataclass(frozen=True)
class Table:
    cell: str
    nets: tuple
    branches: tuple

    def of_net(self, net):
        return [branch for branch in self.branches if branch.net == net]


NAME = re.compile(r"[a-z][a-z0-9_]*$")


def _keys(where, data, required, optional=()):
    if not isinstance(data, dict):
        raise SupplyError(f"{where} is not a table")
    if unknown := sorted(set(data) - set(required) - set(optional)):
        raise SupplyError(f"{where}: unknown key {', '.join(unknown)}")
    if missing := [key for key in required if key not in data]:
        raise SupplyError(f"{where}: no {', '.join(missing)}")


def _name(where, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise SupplyError(f"{where}: {value!r} is not a lower-case name")
    return value


def read_table(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SupplyError(f"{path}: {error}") from None
    _keys(str(path), data, ("cell", "nets", "branch"))
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise SupplyError(f"{path}: cell is not a name")
    if not isinstance(data["nets"], list) or not data["nets"]:
        raise SupplyError(f"{path}: nets is not a list of names")
    nets = tuple(_name(f"{path}: nets", net) for net in data["nets"])
    if not isinstance(data["branch"], list) or not data["branch"]:
        raise SupplyError(f"{path}: no [[branch]]")

    branches = []
    for number, entry in enumerate(data["branch"], 1):
        where = f"{path}: branch {number}"
        _keys(where, entry, ("name", "net", "contacts", "boxes", "devices"))
        name = _name(where, entry["name"])
        where = f"{path}: branch {name}"
        if entry["net"] not in nets:
            raise SupplyError(f"{where}: net {entry['net']!r} is not in nets")
        if entry["contacts"] not in CONTACTS:
            raise SupplyError(f"{where}: contacts must be {' or '.join(CONTACTS)}")
        boxes = entry["boxes"]
        if not isinstance(boxes, list) or not boxes:
            raise SupplyError(f"{where}: boxes is not a list of [x1, y1, x2, y2]")
        for box in boxes:
            if (not isinstance(box, list) or len(box) != 4
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)
                    or not (box[0] < box[2] and box[1] < box[3])):
                raise SupplyError(f"{where}: box {box!r} is not [x1, y1, x2, y2] with x1 < x2 and y1 < y2")
        devices = entry["devices"]
        if not isinstance(devices, list) or not devices:
            raise SupplyError(f"{where}: devices is not a list of patterns")
        patterns = []
        for device in devices:
            _keys(f"{where}: device {device!r}", device, ("model", "drain"), ("gate",))
            for key, value in device.items():
                if not isinstance(value, str) or not value:
                    raise SupplyError(f"{where}: device {key} {value!r} is not a name")
            patterns.append(Pattern(device["model"].lower(), device["drain"].lower(),
                                    device.get("gate", "").lower() or None))
        branches.append(Branch(name, entry["net"], entry["contacts"],
                               tuple(tuple(float(value) for value in box) for box in boxes), tuple(patterns)))

    names = [branch.name for branch in branches]
    if doubled := sorted({name for name in names if names.count(name) > 1}):
        raise SupplyError(f"{path}: branch {', '.join(doubled)} is given twice")
    if clash := sorted(set(names) & set(nets)):
        raise SupplyError(f"{path}: {', '.join(clash)} names both a net and a branch")
    return Table(data["cell"], nets, tuple(branches))


def read_currents(path, table):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SupplyError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SupplyError(f"{path}: not text") from None
    currents = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        match = re.fullmatch(r"([a-z][a-z0-9_]*)\s*=\s*(\S+)", body)
        if not match:
            raise SupplyError(f"{path}: line {number} is not 'branch = mA'")
        name, value = match.groups()
        try:
            current = float(value)
        except ValueError:
            raise SupplyError(f"{path}: line {number}: {value!r} is not a number") from None
        if not math.isfinite(current):
            raise SupplyError(f"{path}: line {number}: {value!r} is not finite")
        if name not in {branch.name for branch in table.branches}:
            raise SupplyError(f"{path}: line {number}: no branch {name} in the table")
        if name in currents:
            raise SupplyError(f"{path}: line {number}: {name} is given twice")
        currents[name] = abs(current)
    if missing := [branch.name for branch in table.branches if branch.name not in currents]:
        raise SupplyError(f"{path}: no current for {', '.join(missing)}")
    return currents


# LAYOUT

@dataclasses.dataclass
class NetShapes:
    name: str
    metals: dict    # metal name: merged Region
    vias: dict      # via name: merged Region
    contacts: object
    pins: list      # (metal name, x, y) in dbu


def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path}: no such file (make layout)")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, UnicodeDecodeError) as error:
        # KLayout's own message can hold the file's bytes, which need not decode.
        reason = str(error).split("\n")[0] if isinstance(error, RuntimeError) else "garbled records"
        raise SupplyError(f"{path}: unreadable GDS ({reason})") from None
    top = layout.cell(cell)
    if top is None:
        raise SupplyError(f"{path}: no cell {cell}")
    return layout, top


def net_shapes(layout, top, nets):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    metal = {item.name: l2n.make_polygon_layer(layout.layer(*item.gds), item.name) for item in METALS}
    text = {item.name: l2n.make_text_layer(layout.layer(*item.text), f"{item.name}_text") for item in METALS}
    via = {item.name: l2n.make_polygon_layer(layout.layer(*item.gds), item.name) for item in VIAS}
    contact = l2n.make_polygon_layer(layout.layer(*CONTACTS["activ"].gds), "Cont")
    for item in METALS:
        l2n.connect(metal[item.name])
        l2n.connect(metal[item.name], text[item.name])
    for item in VIAS:
        l2n.connect(via[item.name])
        l2n.connect(metal[item.below], via[item.name])
        l2n.connect(via[item.name], metal[item.above])
    l2n.connect(contact)
    l2n.connect(contact, metal["Metal1"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    found = {}
    for name in nets:
        pieces = [net for net in circuit.each_net() if net.name == name]
        if not pieces:
            raise SupplyError(f"net {name} has no pin: no label {name} on Metal1 to TopMetal2 of {top.name}")
        shapes = NetShapes(name, {}, {}, kdb.Region(), [])
        for piece in pieces:
            for item in METALS:
                shapes.metals.setdefault(item.name, kdb.Region()).insert(
                    l2n.shapes_of_net(piece, metal[item.name], True))
            for item in VIAS:
                shapes.vias.setdefault(item.name, kdb.Region()).insert(l2n.shapes_of_net(piece, via[item.name], True))
            shapes.contacts.insert(l2n.shapes_of_net(piece, contact, True))
        for region in (*shapes.metals.values(), *shapes.vias.values(), shapes.contacts):
            region.merge()

        # Pins are the top cell's own labels.
        for item in METALS:
            for label in top.shapes(layout.layer(*item.text)).each(kdb.Shapes.STexts):
                if label.text_string == name:
                    point = label.text_pos
                    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    if not probe.interacting(shapes.metals[item.name]).is_empty():
                        shapes.pins.append((item.name, point.x, point.y))
        if not shapes.pins:
            raise SupplyError(f"net {name} has no pin: its label lies on no shape of the net")
        found[name] = shapes
    return found


def flat_region(layout, top, gds):
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*gds)))
    region.merge()
    return region


# CONTACTS
# A branch's current is shared among its contacts. On Activ, each source island (Activ outside the gates)
# carries one share for every gate it touches, split evenly over its contacts, so an end stripe carries half
# of an inner one and a tap carries nothing. Resistor heads share evenly.

@dataclasses.dataclass
class Contact:
    branch: str
    x: int           # dbu
    y: int
    count: float     # cuts in the piece
    kind: str
    weight: float
    current_ma: float = 0.0
    node: int = -1


def pieces(region, side_um, dbu):
    """Each cut as (box, cuts). A bar, as the kit's resistor heads draw, is split into pieces about two cuts
    long, so its current spreads along it, and it is rated by its area in cuts."""
    found = []
    unit = side_um * side_um / (dbu * dbu)
    for polygon in region.each():
        box = polygon.bbox()
        long_side = max(box.width(), box.height())
        count = max(1, round(long_side * dbu / (2 * side_um)))
        if count == 1:
            found.append((box, max(polygon.area() / unit, 1.0)))
            continue
        for k in range(count):
            if box.width() >= box.height():
                part = kdb.Box(box.left + box.width() * k // count, box.bottom,
                               box.left + box.width() * (k + 1) // count, box.top)
            else:
                part = kdb.Box(box.left, box.bottom + box.height() * k // count,
                               box.right, box.bottom + box.height() * (k + 1) // count)
            found.append((part, part.area() / unit))
    return found


def branch_contacts(shapes, branches, activ, poly, dbu):
    on_poly = shapes.contacts.inside(poly)
    on_activ = shapes.contacts.inside(activ).not_interacting(poly)
    gates = activ & poly
    islands = activ - poly

    contacts = []
    owner = {}
    for branch in branches:
        boxes = kdb.Region()
        for x1, y1, x2, y2 in branch.boxes:
            boxes.insert(kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        candidates = (on_activ if branch.contacts == "activ" else on_poly).inside(boxes)
        layer = "Activ" if branch.contacts == "activ" else "GatPoly"
        if candidates.is_empty():
            raise SupplyError(f"branch {branch.name}: no contact of {shapes.name} on {layer} inside its boxes "
                              f"{list(branch.boxes)}; a device has moved or the table is stale")

        side = CONTACTS[branch.contacts].side_um
        found = []
        if branch.contacts == "poly":
            for box, count in pieces(candidates, side, dbu):
                found.append(Contact(branch.name, box.center().x, box.center().y, count, "poly", count))
        else:
            for island in islands.interacting(candidates).each():
                island_region = kdb.Region(island)
                touching = gates.interacting(island_region).count()
                inside = pieces(candidates.inside(island_region), side, dbu)
                total = sum(count for _, count in inside)
                for box, count in inside:
                    found.append(Contact(branch.name, box.center().x, box.center().y, count, "activ",
                                         touching * count / total))
        if not sum(contact.weight for contact in found) > 0:
            raise SupplyError(f"branch {branch.name}: no contact of {shapes.name} beside a gate inside its boxes "
                              f"{list(branch.boxes)}; a device has moved or the table is stale")
        for contact in found:
            if (contact.x, contact.y) in owner:
                raise SupplyError(f"the contact at {contact.x * dbu:.3f}, {contact.y * dbu:.3f} um lies in branches "
                                  f"{owner[contact.x, contact.y]} and {branch.name}")
            owner[contact.x, contact.y] = branch.name
        contacts.extend(found)
    return contacts


def share_currents(contacts, currents):
    totals = {}
    for contact in contacts:
        totals[contact.branch] = totals.get(contact.branch, 0.0) + contact.weight
    for contact in contacts:
        contact.current_ma = currents[contact.branch] * contact.weight / totals[contact.branch]


# NETWORK
# Each metal of a net is cut on its own grid, whose lines are the shapes' edges, the edges of the cuts that land
# on it and a 1 um lattice. Cells are nodes, neighbouring cells are joined through their common face,
# and each via or contact joins the cells that hold its centre.

@dataclasses.dataclass
class Grid:
    metal: Metal
    sheet_ohm: float
    xs: np.ndarray      # dbu
    ys: np.ndarray
    node: np.ndarray    # (rows, columns) node number, -1 outside
    dbu: float

    def cell(self, x, y):
        columns = [int(np.searchsorted(self.xs, x, "right")) - 1]
        rows = [int(np.searchsorted(self.ys, y, "right")) - 1]
        if x == self.xs[columns[0]]:
            columns.append(columns[0] - 1)
        if y == self.ys[rows[0]]:
            rows.append(rows[0] - 1)
        for row in rows:
            for column in columns:
                if 0 <= row < self.node.shape[0] and 0 <= column < self.node.shape[1] and self.node[row, column] >= 0:
                    return row, column
        return None

    def _run(self, line, at):
        inside = line >= 0
        first = at
        while first > 0 and inside[first - 1]:
            first -= 1
        last = at
        while last + 1 < len(line) and inside[last + 1]:
            last += 1
        return first, last

    def cross_section(self, row, column, x, y):
        """Cells across the wire at a pin, each with its resistance from the pin's line. The wire runs the
        longer way through the pin's cell, so a pin at a strap's end feeds the strap's full width."""
        left, right = self._run(self.node[row], column)
        low, high = self._run(self.node[:, column], row)
        if (self.xs[right + 1] - self.xs[left]) < (self.ys[high + 1] - self.ys[low]):
            offset = abs(y - (self.ys[row] + self.ys[row + 1]) / 2) * self.dbu
            return [(row, k, self.sheet_ohm * offset / ((self.xs[k + 1] - self.xs[k]) * self.dbu))
                    for k in range(left, right + 1)]
        offset = abs(x - (self.xs[column] + self.xs[column + 1]) / 2) * self.dbu
        return [(k, column, self.sheet_ohm * offset / ((self.ys[k + 1] - self.ys[k]) * self.dbu))
                for k in range(low, high + 1)]


def _lattice(low, high, step, spans):
    lines = np.arange(math.ceil(low / step) * step, high, step, dtype=np.int64)
    if len(lines) and len(spans):
        starts, ends = np.array(spans, dtype=np.int64).T
        inside = ((lines[:, None] > starts[None, :]) & (lines[:, None] < ends[None, :])).any(axis=1)
        lines = lines[~inside]
    return lines


def _mark(mask, xs, ys, region):
    for trapezoid in region.decompose_trapezoids_to_region(kdb.Polygon.TD_simple).each():
        box = trapezoid.bbox()
        c0, c1 = np.searchsorted(xs, [box.left, box.right])
        r0, r1 = np.searchsorted(ys, [box.bottom, box.top])
        if trapezoid.is_box():
            mask[r0:r1, c0:c1] = True
            continue
        # Slanted sides: a cell is kept when its centre is inside.
        edges = [edge for edge in trapezoid.each_edge() if edge.dy() != 0]
        for row in range(r0, r1):
            middle = (ys[row] + ys[row + 1]) / 2
            sides = [edge.x1 + (middle - edge.y1) * edge.dx() / edge.dy() for edge in edges]
            centers = (xs[c0:c1] + xs[c0 + 1:c1 + 1]) / 2
            mask[row, c0:c1] |= (centers > min(sides)) & (centers < max(sides))


def build_grid(metal, region, cuts, dbu, temp_c):
    xs, ys = set(), set()
    for polygon in region.each():
        for edge in polygon.each_edge():
            xs.update((edge.x1, edge.x2))
            ys.update((edge.y1, edge.y2))
    spans_x, spans_y = [], []
    for box in cuts:
        xs.update((box.left, box.right))
        ys.update((box.bottom, box.top))
        spans_x.append((box.left, box.right))
        spans_y.append((box.bottom, box.top))
    bbox = region.bbox()
    step = round(LATTICE_UM / dbu)
    xs.update(_lattice(bbox.left, bbox.right, step, spans_x).tolist())
    ys.update(_lattice(bbox.bottom, bbox.top, step, spans_y).tolist())
    xs = np.array(sorted(xs), dtype=np.int64)
    ys = np.array(sorted(ys), dtype=np.int64)

    mask = np.zeros((len(ys) - 1, len(xs) - 1), dtype=bool)
    _mark(mask, xs, ys, region)
    node = np.full(mask.shape, -1, dtype=np.int64)
    node[mask] = np.arange(int(mask.sum()))
    sheet = metal.sheet_ohm * (1 + metal.tc_per_k * (temp_c - 27.0))
    return Grid(metal, sheet, xs, ys, node, dbu)


@dataclasses.dataclass
class Network:
    net: str
    grids: dict         # metal name: Grid
    offsets: dict       # metal name: first node
    size: int
    port: int           # the pins, joined
    a: np.ndarray       # element ends
    b: np.ndarray
    g: np.ndarray       # siemens
    faces: dict         # metal name: (horizontal, vertical), each (rows, columns, element numbers)
    vias: list          # (cut, count, x, y, element number)
    dbu: float


def build_network(shapes, contacts, dbu, temp_c):
    below = {item.name: [] for item in METALS}
    above = {item.name: [] for item in METALS}
    via_pieces = {cut.name: pieces(shapes.vias[cut.name], cut.side_um, dbu) for cut in VIAS}
    for cut in VIAS:
        boxes = [box for box, _ in via_pieces[cut.name]]
        above[cut.below].extend(boxes)
        below[cut.above].extend(boxes)
    below["Metal1"].extend(box for box, _ in pieces(shapes.contacts, CONTACTS["activ"].side_um, dbu))

    grids, offsets, size = {}, {}, 0
    for metal in METALS:
        region = shapes.metals[metal.name]
        if region.is_empty():
            continue
        grid = build_grid(metal, region, below[metal.name] + above[metal.name], dbu, temp_c)
        grids[metal.name] = grid
        offsets[metal.name] = size
        size += int((grid.node >= 0).sum())

    ends_a, ends_b, conductances, faces = [], [], [], {}
    count = 0

    def add(a, b, g):
        nonlocal count
        a, b, g = np.atleast_1d(a), np.atleast_1d(b), np.atleast_1d(g)
        ends_a.append(a)
        ends_b.append(b)
        conductances.append(g)
        numbers = np.arange(count, count + len(a))
        count += len(a)
        return numbers

    for name, grid in grids.items():
        width = np.diff(grid.xs) * dbu
        height = np.diff(grid.ys) * dbu
        offset = offsets[name]
        node = grid.node
        rows, columns = np.nonzero((node[:, :-1] >= 0) & (node[:, 1:] >= 0))
        horizontal = add(offset + node[rows, columns], offset + node[rows, columns + 1],
                         height[rows] / (grid.sheet_ohm * (width[columns] + width[columns + 1]) / 2))
        faces_h = (rows, columns, horizontal)
        rows, columns = np.nonzero((node[:-1, :] >= 0) & (node[1:, :] >= 0))
        vertical = add(offset + node[rows, columns], offset + node[rows + 1, columns],
                       width[columns] / (grid.sheet_ohm * (height[rows] + height[rows + 1]) / 2))
        faces[name] = (faces_h, (rows, columns, vertical))

    def node_at(metal, x, y, what):
        grid = grids.get(metal)
        place = grid.cell(x, y) if grid else None
        if place is None:
            raise SupplyError(f"{what} of {shapes.name} at {x * dbu:.3f}, {y * dbu:.3f} um has no {metal} of its net")
        return offsets[metal] + int(grid.node[place])

    vias = []
    for cut in VIAS:
        for box, cuts in via_pieces[cut.name]:
            x, y = box.center().x, box.center().y
            bottom = node_at(cut.below, x, y, cut.name)
            top = node_at(cut.above, x, y, cut.name)
            vias.append((cut, cuts, x, y, int(add(bottom, top, cuts / cut.ohm)[0])))

    port = size
    size += 1
    for name, x, y in shapes.pins:
        grid = grids[name]
        place = grid.cell(x, y)
        if place is None:
            raise SupplyError(f"the pin {shapes.name} at {x * dbu:.3f}, {y * dbu:.3f} um lies on no {name} of its net")
        for row, column, ohm in grid.cross_section(*place, x, y):
            add(port, offsets[name] + int(grid.node[row, column]), 1 / max(ohm, PIN_FLOOR_OHM))

    for contact in contacts:
        contact.node = node_at("Metal1", contact.x, contact.y, "the contact")

    return Network(shapes.name, grids, offsets, size, port, np.concatenate(ends_a), np.concatenate(ends_b),
                   np.concatenate(conductances), faces, vias, dbu)


def laplacian(size, a, b, g):
    rows = np.concatenate([a, b, a, b])
    columns = np.concatenate([a, b, b, a])
    values = np.concatenate([g, g, -g, -g])
    return coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()


def _reachable(size, a, b, anchors):
    adjacency = coo_matrix((np.ones(len(a)), (a, b)), shape=(size, size))
    _, labels = connected_components(adjacency, directed=False)
    return np.isin(labels, labels[list(anchors)])


# SOLUTION

@dataclasses.dataclass(frozen=True)
class Item:
    ratio: float
    net: str
    what: str       # wire, via or contact
    layer: str
    x_um: float
    y_um: float
    value: float    # mA/um for a wire, mA for a cut
    limit: float
    width_um: float = 0.0

    def describe(self):
        place = f"at {self.x_um:.2f}, {self.y_um:.2f} um"
        if self.what == "wire":
            return (f"{self.net} {self.layer} wire {self.width_um:.2f} um wide {place}: {self.value:.3g} mA/um "
                    f"against {self.limit:g} mA/um, ratio {self.ratio:.3g}")
        return (f"{self.net} {self.layer} {self.what} {place}: {self.value:.3g} mA against {self.limit:g} mA, "
                f"ratio {self.ratio:.3g}")


@dataclasses.dataclass
class Solution:
    items: list           # worst first
    drops_mv: dict        # branch: largest drop to any of its contacts
    worst_contact: dict   # branch: (x, y) um of that contact


def solve(network, contacts):
    dbu = network.dbu
    reached = _reachable(network.size, network.a, network.b, [network.port])
    for contact in contacts:
        if not reached[contact.node]:
            raise SupplyError(f"the contact of branch {contact.branch} at {contact.x * dbu:.3f}, "
                              f"{contact.y * dbu:.3f} um is not joined to a pin of {network.net}")
    unknown = np.nonzero(reached)[0]
    unknown = unknown[unknown != network.port]
    matrix = laplacian(network.size, network.a, network.b, network.g)
    load = np.zeros(network.size)
    for contact in contacts:
        load[contact.node] += contact.current_ma
    drop = np.zeros(network.size)
    if len(unknown):
        drop[unknown] = splu(matrix[unknown][:, unknown].tocsc()).solve(load[unknown])
    current = network.g * (drop[network.a] - drop[network.b])

    items = []
    for name, grid in network.grids.items():
        items.extend(_wire_items(network, grid, current, *network.faces[name]))
    for cut, count, x, y, element in network.vias:
        limit = count * cut.limit_ma
        items.append(Item(abs(current[element]) / limit, network.net, "via", cut.name, x * dbu, y * dbu,
                          abs(current[element]), limit))

    drops, places = {}, {}
    for contact in contacts:
        cut = CONTACTS[contact.kind]
        limit = contact.count * cut.limit_ma
        items.append(Item(contact.current_ma / limit, network.net, "contact", f"Cont on {cut.below}",
                          contact.x * dbu, contact.y * dbu, contact.current_ma, limit))
        level = drop[contact.node] + contact.current_ma * cut.ohm / contact.count
        if contact.branch not in drops or level > drops[contact.branch]:
            drops[contact.branch] = level
            places[contact.branch] = (contact.x * dbu, contact.y * dbu)
    items.sort(key=lambda item: -item.ratio)
    return Solution(items, drops, places)


def _runs(flow, exists, extent, line_at, along):
    """Current, length and place of every unbroken run of faces along each grid line (one line a row)."""
    lines, length = exists.shape
    padded = np.zeros((lines, length + 1), dtype=bool)
    padded[:, :length] = exists
    starts = padded & ~np.roll(padded, 1, axis=1)
    run = (np.cumsum(starts.ravel()).reshape(padded.shape) * padded)[:, :length][exists]
    size = int(run.max()) + 1 if run.size else 1
    extent = np.broadcast_to(extent, exists.shape)[exists]
    along = np.broadcast_to(along, exists.shape)[exists]
    line_at = np.broadcast_to(line_at[:, None], exists.shape)[exists]
    faces = np.maximum(np.bincount(run, minlength=size)[1:], 1)
    current = np.bincount(run, weights=flow[exists], minlength=size)[1:]
    total = np.bincount(run, weights=extent, minlength=size)[1:]
    middle = np.bincount(run, weights=extent * along, minlength=size)[1:] / np.maximum(total, 1e-30)
    return current, total, np.bincount(run, weights=line_at, minlength=size)[1:] / faces, middle


def _wire_items(network, grid, current, faces_h, faces_v, keep=20):
    """Average current per um of width across every wire: the current through each unbroken run of faces along
    a grid line, over the run's length. Only the worst few of a metal are kept."""
    dbu = network.dbu
    metal = grid.metal
    rows, columns = grid.node.shape
    width = np.diff(grid.xs) * dbu
    height = np.diff(grid.ys) * dbu
    middle_x = (grid.xs[:-1] + grid.xs[1:]) / 2 * dbu
    middle_y = (grid.ys[:-1] + grid.ys[1:]) / 2 * dbu

    # Flow along x, on the lines between columns (transposed, so a line is a row)
    found = []
    flow = np.zeros((max(columns - 1, 0), rows))
    exists = np.zeros(flow.shape, dtype=bool)
    flow[faces_h[1], faces_h[0]] = np.abs(current[faces_h[2]])
    exists[faces_h[1], faces_h[0]] = True
    amps, across, x, y = _runs(flow, exists, height[None, :], grid.xs[1:-1] * dbu, middle_y[None, :])
    found.append((amps, across, x, y))
    # Flow along y, on the lines between rows
    flow = np.zeros((max(rows - 1, 0), columns))
    exists = np.zeros(flow.shape, dtype=bool)
    flow[faces_v[0], faces_v[1]] = np.abs(current[faces_v[2]])
    exists[faces_v[0], faces_v[1]] = True
    amps, across, y, x = _runs(flow, exists, width[None, :], grid.ys[1:-1] * dbu, middle_x[None, :])
    found.append((amps, across, x, y))

    amps, across, x, y = (np.concatenate(parts) for parts in zip(*found))
    if not len(amps):
        return []
    density = amps / across
    order = np.argsort(-density)[:keep]
    return [Item(density[k] / metal.limit_ma_per_um, network.net, "wire", metal.name, x[k], y[k], density[k],
                 metal.limit_ma_per_um, across[k]) for k in order]


# REDUCTION
# The network is reduced to a mesh among the pin and one node a branch, with each branch's contacts joined at
# its node (Kron reduction: the Schur complement of the inner nodes).

def reduce(network, contacts, branches):
    names = [branch.name for branch in branches]
    keep = [network.port] + list(range(network.size, network.size + len(names)))
    size = network.size + len(names)
    a, b, g = [network.a], [network.b], [network.g]
    for contact in contacts:
        cut = CONTACTS[contact.kind]
        a.append(np.array([contact.node]))
        b.append(np.array([network.size + names.index(contact.branch)]))
        g.append(np.array([contact.count / cut.ohm]))
    a, b, g = np.concatenate(a), np.concatenate(b), np.concatenate(g)

    for name in names:
        if not _reachable(size, a, b, [keep[0]])[network.size + names.index(name)]:
            raise SupplyError(f"the contacts of branch {name} are not joined to a pin of {network.net}")
    reached = _reachable(size, a, b, keep)
    inner = np.array([node for node in np.nonzero(reached)[0] if node not in keep], dtype=np.int64)
    matrix = laplacian(size, a, b, g)
    kept = matrix[keep][:, keep].toarray()
    if len(inner):
        coupling = matrix[inner][:, keep].toarray()
        kept = kept - coupling.T @ splu(matrix[inner][:, inner].tocsc()).solve(coupling)

    return [network.net] + [f"{network.net}_{name}" for name in names], kept


def mesh(nodes, nominal, warm):
    """Resistors of a reduced net at 27 C, each with the first-order coefficient that meets it at 85 C, so
    ngspice follows the corner's temperature."""
    found = []
    scale = np.abs(nominal).max()
    for i in range(len(nodes)):
        for j in range(i + 1, len(nodes)):
            if -nominal[i, j] > 1e-12 * scale:
                ohm, ohm_warm = -1 / nominal[i, j], -1 / warm[i, j]
                found.append((nodes[i], nodes[j], ohm, (ohm_warm / ohm - 1) / (WARM_C - NOMINAL_C)))
    return found


# NETLIST

def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, cell):
    start = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if start is None:
            if len(words) > 1 and words[0] == ".subckt" and words[1] == cell.lower():
                start = index
        elif words and words[0] == ".ends":
            return start, index
    if start is None:
        raise SupplyError(f"the netlist has no subcircuit {cell}")
    raise SupplyError(f"subcircuit {cell} has no .ends, so the netlist is cut short")


def _device(line):
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words if "=" not in word]
    if len(plain) < 4:
        return None
    return words, plain[-1].lower(), [word.lower() for word in plain[1:-1]]


def assign(lines, start, end, table):
    """Line number and supply positions of every device of a branch."""
    found = {}
    for branch in table.branches:
        for pattern in branch.devices:
            hits = 0
            for index in range(start + 1, end):
                device = _device(lines[index])
                if device is None:
                    continue
                words, model, nodes = device
                if model != pattern.model:
                    continue
                if len(nodes) == 4:
                    channel, gate = (1, 3), nodes[1]
                elif len(nodes) == 3:
                    channel, gate = (1, 2), None
                else:
                    continue
                terminals = [nodes[position - 1] for position in channel]
                if branch.net not in terminals or pattern.drain not in terminals:
                    continue
                if pattern.gate and pattern.gate != gate:
                    continue
                if index in found and found[index][0] != branch.name:
                    raise SupplyError(f"device {words[0]} matches branches {found[index][0]} and {branch.name}")
                found[index] = (branch.name, [position for position in channel if nodes[position - 1] == branch.net])
                hits += 1
            if not hits:
                gate = f" gate {pattern.gate}" if pattern.gate else ""
                raise SupplyError(f"branch {branch.name}: no {pattern.model} with{gate} drain {pattern.drain} on "
                                  f"{branch.net} in subcircuit {table.cell}")
    return found


def split_supplies(text, table, extra):
    """The netlist with each branch's supply terminals on a node of its own and the lines of extra(nodes)."""
    lines = cards(text)
    start, end = subckt_span(lines, table.cell)
    ports = [word.lower() for word in lines[start].split()[2:]]
    if missing := [net for net in table.nets if net not in ports]:
        raise SupplyError(f"subcircuit {table.cell} has no port {', '.join(missing)}")
    used = {word.lower() for line in lines[start + 1:end] for word in line.split()}
    nodes = {branch.name: f"{branch.net}_{branch.name}" for branch in table.branches}
    if taken := sorted(node for node in nodes.values() if node in used):
        raise SupplyError(f"subcircuit {table.cell} already uses {', '.join(taken)}")

    for index, (name, positions) in assign(lines, start, end, table).items():
        words = lines[index].split()
        for position in positions:
            words[position] = nodes[name]
        lines[index] = " ".join(words)
    lines[end:end] = extra(nodes)
    return "\n".join(lines) + "\n", ports


def sense_lines(table):
    # Each branch is read on a 0 V source of its own between the pin and its devices, so no rule shares a
    # pin's current among devices. Devices on a pin that are in no branch (bodies, the gp clamp) stay on the
    # pin, and what they draw is printed as a note.
    return lambda nodes: ["* SUPPLY BRANCH SENSES"] + [
        f"vbr_{branch.name} {branch.net} {nodes[branch.name]} 0" for branch in table.branches]


def mesh_lines(meshes):
    def lines(nodes):
        out = ["* SUPPLY MESH, reduced from the drawn routing by benches/supply.py"]
        number = 0
        for net, mesh in meshes.items():
            for first, second, ohm, tc1 in mesh:
                out.append(f"rsupply{number} {first} {second} {ohm:.6g} tc1={tc1:.4g}")
                number += 1
        return out
    return lines


# SIMULATION

def rails(text, ports, nets):
    """cells/cutring.sp with the core's supply pins joined to the rails through senses of their own."""
    lines = cards(text)
    start, end = subckt_span(lines, RAILS)
    cores = [index for index in range(start + 1, end) if lines[index].split()[-1:] == ["cutring_core"]]
    if len(cores) != 1:
        raise SupplyError(f"{RAILS} holds {len(cores)} instances of cutring_core, not one")
    words = lines[cores[0]].split()
    if len(words) != len(ports) + 2:
        raise SupplyError(f"the cutring_core instance in {RAILS} does not match the extracted ports")
    senses = []
    for net in nets:
        position = ports.index(net) + 1
        outer = words[position]
        words[position] = f"{net}_core"
        senses.append(f"vpin_{net} {outer} {net}_core 0")
    lines[cores[0]] = " ".join(words)
    lines[end:end] = senses
    return "\n".join(lines) + "\n"


def deck(header, files, table):
    stop = SETTLE_S + PERIODS / LO_HZ
    measures, echoes = [], []
    names = [(f"i_{branch.name}", f"v.xdut.xcore.vbr_{branch.name}") for branch in table.branches]
    names += [(f"i_{net}_pin", f"v.xdut.vpin_{net}") for net in table.nets]
    for figure, source in names:
        measures.append(f"meas tran {figure} avg i({source}) from={SETTLE_S:.6g} to={stop:.6g}")
        echoes.append(f'echo "{figure}_a = $&{figure}"')
    includes = "".join(f'.include "{path}"\n' for path in (header, *files))
    saves = " ".join(f"i({source})" for _, source in names)
    return f"""cutring supply branch currents, steady state from the operating point
{includes}.param fbb=150e6 flo={LO_HZ:.6g} pin_dbm=-15 lo_dbm=3 tsettle={SETTLE_S:.6g}
.param en_in0=0 en_in1=0 ten=1n sequenced=0
.include "{FIXTURE}"

* BASEBAND FROM A FLOATING 100 OHM SOURCE
vbb bb_s1 bb_s2 sin(0 {{sqrt(8*100*1e-3*10**(pin_dbm/10))}} {{fbb}})
rbb1 bb_s1 bbp 50
rbb2 bb_s2 bbn 50

.tran 1p {stop:.6g} {SETTLE_S:.6g} 2p
.control
set num_threads=1
save {saves}
run
{chr(10).join(measures)}
{chr(10).join(echoes)}
.endc
.end
"""


def simulate(folder, text):
    path = folder / "supply.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SupplyError("ngspice is not on PATH") from None
    (folder / "supply.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SupplyError(f"ngspice stopped with status {done.returncode}, see supply.log")
    if error := ERRORS.search(done.stdout):
        line = done.stdout[done.stdout.rfind("\n", 0, error.start()) + 1:done.stdout.find("\n", error.end())]
        raise SupplyError(f"ngspice: {line.strip()}")
    return done.stdout


def simulated_currents(text, table):
    values = {}
    for name, number in re.findall(r"(?m)^\s*(i_[a-z0-9_]+)_a = (\S+)\s*$", text):
        try:
            values[name] = float(number)
        except ValueError:
            continue
    wanted = [f"i_{branch.name}" for branch in table.branches] + [f"i_{net}_pin" for net in table.nets]
    if absent := [name for name in wanted if name not in values or not math.isfinite(values[name])]:
        raise SupplyError(f"ngspice printed no finite {' '.join(absent)}")
    currents = {branch.name: abs(values[f"i_{branch.name}"]) * 1e3 for branch in table.branches}
    pins = {net: abs(values[f"i_{net}_pin"]) * 1e3 for net in table.nets}
    return currents, pins


def run_simulation(table, netlist_text):
    folder = environment_path("SIGNOFF_DIR")
    header = environment_path("SIGNOFF_HEADER")
    core, ports = split_supplies(netlist_text, table, sense_lines(table))
    (folder / "core_senses.spice").write_text(core)
    (folder / "rails.spice").write_text(rails((CELLS / "cutring.sp").read_text(), ports, table.nets))
    files = [CELLS / name for name in STIMULUS_CELLS] + [folder / "core_senses.spice", folder / "rails.spice"]
    return simulated_currents(simulate(folder, deck(header, files, table)), table)


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise SupplyError(f"{name} is not set; without --currents this command runs under signoff")
    path = Path(text)
    if not path.exists():
        raise SupplyError(f"{name}={text} does not exist")
    return path


# CHECK

def prepare(table, gds, temp_c):
    """Each net's contacts and network, before any current is known."""
    layout, top = read_layout(gds, table.cell)
    dbu = layout.dbu
    shapes = net_shapes(layout, top, table.nets)
    activ = flat_region(layout, top, ACTIV)
    poly = flat_region(layout, top, GATPOLY)
    prepared = {}
    for net in table.nets:
        contacts = branch_contacts(shapes[net], table.of_net(net), activ, poly, dbu)
        prepared[net] = (contacts, build_network(shapes[net], contacts, dbu, temp_c))
    return prepared


def check(table, gds, currents, temp_c, prepared=None):
    solutions = {}
    for net, (contacts, network) in (prepared or prepare(table, gds, temp_c)).items():
        share_currents(contacts, currents)
        solutions[net] = solve(network, contacts)
    return solutions


def meshes(table, gds):
    layout, top = read_layout(gds, table.cell)
    dbu = layout.dbu
    shapes = net_shapes(layout, top, table.nets)
    activ = flat_region(layout, top, ACTIV)
    poly = flat_region(layout, top, GATPOLY)
    found = {}
    for net in table.nets:
        branches = table.of_net(net)
        contacts = branch_contacts(shapes[net], branches, activ, poly, dbu)
        nodes, nominal = reduce(build_network(shapes[net], contacts, dbu, NOMINAL_C), contacts, branches)
        _, warm = reduce(build_network(shapes[net], contacts, dbu, WARM_C), contacts, branches)
        found[net] = mesh(nodes, nominal, warm)
    return found


def figures(table, currents, solutions):
    values = {f"i_{branch.name}_ma": currents[branch.name] for branch in table.branches}
    items = sorted((item for solution in solutions.values() for item in solution.items), key=lambda item: -item.ratio)
    if not items:
        raise SupplyError("the supply nets hold no wire, via or contact to judge")
    drops = {name: level for solution in solutions.values() for name, level in solution.drops_mv.items()}
    values["supply_ratio"] = items[0].ratio
    values["supply_ir_mv"] = max(drops.values())
    for net in table.nets:
        values[f"ratio_{net}"] = solutions[net].items[0].ratio if solutions[net].items else 0.0
    for branch in table.branches:
        values[f"ir_{branch.name}_mv"] = drops[branch.name]
    return values, items


def write_atomically(path, text):
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)


def main():
    parser = argparse.ArgumentParser(
        description="Supply network check of the drawn core: branch currents from a simulation at the corner, "
                    "current density and drop of every supply wire, via and contact.")
    parser.add_argument("--table", default=str(TABLE), help="branch table (TOML)")
    parser.add_argument("--gds", help="layout (default build/gds/CELL.gds)")
    parser.add_argument("--netlist", help="folded extraction (default $SIGNOFF_NETLIST, "
                                          "else build/extracted/CELL_folded.spice)")
    parser.add_argument("--currents", help="branch currents in mA, 'branch = mA' lines, in place of a simulation")
    parser.add_argument("--temp", type=float, help="temperature in C for the metals (default $SIGNOFF_TEMP, else 27)")
    parser.add_argument("--mesh", help="write the folded netlist with the supply mesh to this file and stop")
    args = parser.parse_args()

    table = read_table(args.table)
    gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{table.cell}.gds"
    temp_c = args.temp
    if temp_c is None:
        text = os.environ.get("SIGNOFF_TEMP", "27")
        try:
            temp_c = float(text)
        except ValueError:
            raise SupplyError(f"SIGNOFF_TEMP={text!r} is not a number") from None

    def netlist_text():
        path = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST")
                    or ROOT / "build" / "extracted" / f"{table.cell}_folded.spice")
        try:
            return path.read_text()
        except OSError as error:
            raise SupplyError(f"{path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise SupplyError(f"{path}: not text") from None

    if args.mesh:
        found = meshes(table, gds)
        text, _ = split_supplies(netlist_text(), table, mesh_lines(found))
        write_atomically(args.mesh, text)
        for net, resistors in found.items():
            print(f"note: {net}: {len(resistors)} resistors among its pin and {len(table.of_net(net))} branches")
        return

    prepared = prepare(table, gds, temp_c)
    if args.currents:
        currents, pins = read_currents(args.currents, table), {}
    else:
        currents, pins = run_simulation(table, netlist_text())
    solutions = check(table, gds, currents, temp_c, prepared)
    values, items = figures(table, currents, solutions)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for net in table.nets:
        branches = table.of_net(net)
        if net in pins and branches:
            rest = pins[net] - sum(currents[branch.name] for branch in branches)
            print(f"note: {net} pin {pins[net]:.4g} mA, of which {rest:.3g} mA is in no branch")
    print(f"note: worst {items[0].describe()}")
    for net in table.nets:
        if solutions[net].items:
            print(f"note: worst of {net}: {solutions[net].items[0].describe()}")
    for branch in table.branches:
        x, y = solutions[branch.net].worst_contact[branch.name]
        print(f"note: {branch.name} drops {solutions[branch.net].drops_mv[branch.name]:.3g} mV to its contact at "
              f"{x:.2f}, {y:.2f} um")


if __name__ == "__main__":
    try:
        main()
    except SupplyError as error:
        print(f"{Path(sys.argv[0]).name}: error: {error}", file=sys.stderr)
        sys.exit(1)
