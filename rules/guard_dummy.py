# ---------------------------------------------------------------------------
# guard_dummy.py : guard rings and dummies of a built layout
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent


class LayoutError(Exception):
    """A layout or input the script cannot judge."""


# ---------------------------------------------------------------- rule values

RULES_USED = ("ring_gap_max", "unit_group_gap", "res_row_gap")

# Largest spread of a group's row or column pitch, in um
GRID_SLACK = 0.01


def read_rules(path):
    """The rule values the script needs from lib/rules.tcl, in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("drova::rule_define"):
            continue
        match = re.match(r"drova::rule_define\s+(\w+)\s+([-+0-9.eE]+)\s+\S", line)
        if not match:
            raise LayoutError(f"{path}:{number}: unparsed rule line: {line.strip()}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise LayoutError(f"{path}:{number}: '{match[2]}' is not a number")
    for name in RULES_USED:
        if name not in values:
            raise LayoutError(f"{path}: no rule named {name}")
        if not values[name] > 0:
            raise LayoutError(f"{path}: {name} must be above 0, got {values[name]}")
    return values


# ---------------------------------------------------------------- layers

GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "pnpid": (82, 44), "npnid": (82, 20), "urpm": (79, 20), "rpm": (86, 20),
    "hvi": (75, 20), "dnwell": (64, 18), "capm2": (97, 44),
    "pwell_res": (64, 13), "diff_res": (65, 13), "li_res": (67, 13), "met1_res": (68, 13),
    "met2_res": (69, 13), "met3_res": (70, 13), "met4_res": (71, 13), "met5_res": (72, 13),
    "tunm": (80, 20), "hvntm": (125, 20), "vhvi": (74, 21), "uhvi": (74, 22), "diode": (81, 23),
    "hvtr": (18, 20), "ldntm": (11, 44), "natfet": (124, 21), "esd": (81, 19),
}

# Layers of devices outside the library: their presence is an error.
FOREIGN = {
    "hvi": "thick-oxide (5 V) area", "dnwell": "deep n-well", "npnid": "npn marker",
    "rpm": "res_high_po marker", "capm2": "second MiM (capm2)",
    "pwell_res": "p-well resistor marker", "diff_res": "diffusion resistor marker",
    "li_res": "li1 resistor marker", "met1_res": "met1 resistor marker", "met2_res": "met2 resistor marker",
    "met3_res": "met3 resistor marker", "met4_res": "met4 resistor marker", "met5_res": "met5 resistor marker",
    "tunm": "SONOS tunnel implant", "hvntm": "high-voltage n implant", "vhvi": "very high voltage marker",
    "uhvi": "ultra high voltage marker", "diode": "diode marker", "hvtr": "high-voltage threshold implant",
    "ldntm": "lightly doped drain implant", "natfet": "native device marker", "esd": "ESD device marker",
}

# First record of every GDS stream: length 6, HEADER
GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path):
    """The flattened top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(-1, True)
    if all(top.shapes(index).is_empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: the top cell {top.name} holds no shapes")
    return layout, top


# ---------------------------------------------------------------- geometry

def inner_point(polygon):
    """A point inside a polygon, in database units."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        if box.width() > 0 and box.height() > 0:
            return box.center()
    raise LayoutError(f"polygon at {polygon.bbox()} has no inner point")


def place(layout, box):
    """Centre of a box in um, for the listing."""
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def touching(polygon, region):
    """Pieces of a region that touch or overlap a polygon."""
    return region.interacting(db.Region(polygon))


def hole_region(polygon):
    """The holes of a polygon as a region."""
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def link_path(a, b):
    """A thin polygon from one point to another."""
    return db.Path([a, b], 2).polygon()


# ---------------------------------------------------------------- the layout

def derived(layer):
    """Regions derived from the drawn layers, for deep and flat regions alike."""
    return {
        "res_body": layer["poly"] & layer["poly_res"],
        "poly_conn": layer["poly"] - layer["poly_res"],
        "sd": layer["diff"] - layer["poly"],
        "gate": layer["poly"] & layer["diff"],
        "ptap": (layer["tap"] & layer["psdm"]) - layer["nwell"],
        "ntap": layer["tap"] & layer["nsdm"] & layer["nwell"],
        "via3_cap": layer["via3"] & layer["capm"],
        "via3_plain": layer["via3"] - layer["capm"],
    }


class Layout:
    """Layers, derived regions and connectivity of one flattened cell."""

    def __init__(self, path, rules):
        self.path = path
        self.rules = rules
        self.layout, self.top = read_layout(path)
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name, (number, datatype) in GDS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                index = self.layout.layer(number, datatype)
            self.layers[name] = self.l2n.make_layer(index, name)
        self.derive()
        self.connect()

    def um(self, value):
        return round(value / self.dbu)

    def flat(self, name):
        """A layer or derived region as a flat, merged region."""
        return self.plain[name]

    def derive(self):
        for name, what in FOREIGN.items():
            if not self.layers[name].is_empty():
                box = self.layers[name].bbox()
                raise LayoutError(f"{self.path}: {what} at {place(self.layout, box)} holds no device of the library")
        self.regions = derived(self.layers)
        for name, region in self.regions.items():
            self.l2n.register(region, name)

        # Flat copies for the geometry, apart from the netlist extraction
        plain = {}
        for name, (number, datatype) in GDS.items():
            index = self.layout.find_layer(number, datatype)
            plain[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        plain.update(derived(plain))
        self.plain = {name: region.merged() for name, region in plain.items()}

    def connect(self):
        layer, region = self.layers, self.regions
        stack = [region["sd"], region["ptap"], region["ntap"], region["poly_conn"]]
        for piece in stack:
            self.l2n.connect(piece)
            self.l2n.connect(piece, layer["licon"])
        self.l2n.connect(region["ntap"], layer["nwell"])
        self.l2n.connect(layer["nwell"])
        self.l2n.connect_global(region["ptap"], "substrate")
        chain = [layer["licon"], layer["li"], layer["mcon"], layer["met1"], layer["via1"],
                 layer["met2"], layer["via2"], layer["met3"]]
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower)
            self.l2n.connect(lower, upper)
        self.l2n.connect(layer["met3"])
        self.l2n.connect(layer["met3"], region["via3_plain"])
        self.l2n.connect(region["via3_plain"], layer["met4"])
        self.l2n.connect(layer["capm"])
        self.l2n.connect(layer["capm"], region["via3_cap"])
        self.l2n.connect(region["via3_cap"], layer["met4"])
        self.l2n.connect(layer["met4"])
        self.l2n.connect(layer["met4"], layer["via4"])
        self.l2n.connect(layer["via4"], layer["met5"])
        self.l2n.connect(layer["met5"])
        self.l2n.extract_netlist()

    def net(self, name, point):
        """Identity of the net of a layer at a point; never None."""
        source = self.regions[name] if name in self.regions else self.layers[name]
        net = self.l2n.probe_net(source, point)
        if net is None:
            raise LayoutError(f"{self.path}: no {name} net at {point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}")
        return net.cluster_id


# ---------------------------------------------------------------- devices

class Device:
    def __init__(self, kind, body, box, region):
        self.kind = kind          # nfet, pfet, res_xhigh_po, pnp_05v5
        self.body = body          # ring type that guards it: p or n
        self.box = box
        self.region = region      # the shape a ring must enclose


def find_devices(cell):
    """Every MOS gate, resistor body and PNP unit, each with its ring type."""
    layer = {name: cell.flat(name) for name in
             ("diff", "tap", "poly", "nwell", "nsdm", "psdm", "pnpid", "urpm", "gate", "res_body")}
    devices = []

    # MOS gates
    for tap_poly in (layer["poly"] & layer["tap"]).each():
        raise LayoutError(f"{cell.path}: poly over tap at {place(cell.layout, tap_poly.bbox())}")
    for gate in layer["gate"].each():
        piece = db.Region(gate)
        n_implant = not (piece & layer["nsdm"]).is_empty()
        p_implant = not (piece & layer["psdm"]).is_empty()
        in_well = (piece - layer["nwell"]).is_empty()
        out_well = (piece & layer["nwell"]).is_empty()
        where = place(cell.layout, gate.bbox())
        if n_implant == p_implant:
            raise LayoutError(f"{cell.path}: gate at {where} has {'both' if n_implant else 'neither'} n+ and p+ implant")
        if n_implant and out_well:
            devices.append(Device("nfet", "p", gate.bbox(), piece))
        elif p_implant and in_well:
            devices.append(Device("pfet", "n", gate.bbox(), piece))
        else:
            raise LayoutError(f"{cell.path}: {'n' if n_implant else 'p'}-type gate at {where} "
                              f"{'reaches into' if n_implant else 'lies partly outside'} an n-well")

    # Poly resistors
    for body in layer["res_body"].each():
        piece = db.Region(body)
        where = place(cell.layout, body.bbox())
        if (piece - layer["urpm"]).is_empty() and (piece - layer["psdm"]).is_empty() \
                and (piece & layer["diff"]).is_empty() and (piece & layer["nwell"]).is_empty():
            devices.append(Device("res_xhigh_po", "p", body.bbox(), piece))
        else:
            raise LayoutError(f"{cell.path}: poly resistor at {where} is not a res_xhigh_po in the substrate")

    # PNP units: a marked n-well holding one p+ emitter
    marked = layer["nwell"].interacting(layer["pnpid"])
    for well in marked.each():
        piece = db.Region(well)
        emitters = (layer["diff"] & layer["psdm"]).inside(piece)
        where = place(cell.layout, well.bbox())
        if emitters.count() != 1 or not (emitters & layer["poly"]).is_empty():
            raise LayoutError(f"{cell.path}: marked n-well at {where} holds {emitters.count()} p+ emitters, expected one")
        devices.append(Device("pnp_05v5", "p", well.bbox(), piece))

    # Diffusion that belongs to no device
    gated = layer["diff"].interacting(layer["gate"])
    emitters = (layer["diff"] & layer["psdm"]).inside(marked)
    for loose in (layer["diff"] - gated - emitters).each():
        raise LayoutError(f"{cell.path}: diffusion at {place(cell.layout, loose.bbox())} has no gate and is no PNP emitter")
    return devices


# ---------------------------------------------------------------- guard rings

def contact_chain(cell, shape, contacts):
    """Holes that a chain of contacts closes inside one tap polygon.

    Neighbouring contacts are linked where their centres lie within
    ring_gap_max; a link that leaves the tap does not count.
    """
    gap = cell.um(cell.rules["ring_gap_max"])
    own = contacts.inside(shape)
    centres = sorted({(c.bbox().center().x, c.bbox().center().y) for c in own.each()})
    buckets = {}
    for x, y in centres:
        buckets.setdefault((x // gap, y // gap), []).append((x, y))
    links = db.Region()
    for x, y in centres:
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                for u, v in buckets.get((x // gap + dx, y // gap + dy), []):
                    if (u, v) > (x, y) and math.hypot(u - x, v - y) <= gap:
                        links.insert(link_path(db.Point(x, y), db.Point(u, v)))
    holes = db.Region()
    for part in ((links + own).merged() & shape).merged().each():
        holes += hole_region(part)
    return holes


def closed_loops(cell, tap, licon, li):
    """Per closed tap polygon: itself, its holes, the holes its contacts
    under li1 close, and those its bare contacts close."""
    loops = []
    for ring in tap.each():
        if ring.holes() == 0:
            continue
        shape = db.Region(ring)
        loops.append((shape, hole_region(ring), contact_chain(cell, shape, (licon & tap) & li),
                      contact_chain(cell, shape, licon & tap)))
    return loops


def guard_findings(cell, devices):
    """Devices that no closed, contacted ring of their type encloses."""
    layer = {name: cell.flat(name) for name in ("licon", "li", "nwell", "ptap", "ntap")}
    rings = {kind: closed_loops(cell, layer[f"{kind}tap"], layer["licon"], layer["li"]) for kind in ("p", "n")}
    findings = []
    for device in devices:
        wells = layer["nwell"].interacting(device.region)
        closed = contacted = False
        elsewhere = False
        bare = False
        for shape, inner, chained, chained_bare in rings[device.body]:
            if device.region.inside(inner).is_empty():
                continue
            if device.body == "n" and wells.interacting(shape).is_empty():
                elsewhere = True
                continue
            closed = True
            if not device.region.inside(chained).is_empty():
                contacted = True
                break
            bare = bare or not device.region.inside(chained_bare).is_empty()
        if contacted:
            continue

        other = "n" if device.body == "p" else "p"
        if closed and bare:
            why = f"its {device.body}-tap ring's contacts close round it only where li1 is left out"
        elif closed:
            why = f"its {device.body}-tap ring has neighbouring contacts over {cell.rules['ring_gap_max']:.3f} um apart"
        elif elsewhere:
            why = "the only n-tap ring round it stands in another n-well"
        elif any(not device.region.inside(inner).is_empty() for _, inner, _, _ in rings[other]):
            why = f"it lies only in {other}-tap rings, where a {device.body}-tap ring is needed"
        else:
            why = f"no closed {device.body}-tap ring encloses it"
        findings.append(f"unguarded {device.kind} at {place(cell.layout, device.box)}: {why}")
    return findings


# ---------------------------------------------------------------- MOS and resistor rows

def clusters(count, joined):
    """Index lists of the items that joined(a, b) links, transitively."""
    group = list(range(count))

    def root(node):
        while group[node] != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for a in range(count):
        for b in range(a + 1, count):
            if joined(a, b):
                group[root(a)] = root(b)
    members = {}
    for number in range(count):
        members.setdefault(root(number), []).append(number)
    return [members[key] for key in sorted(members)]


def chain_order(links, count, what):
    """Nodes of a simple chain in order, from links between node indices."""
    neighbours = {node: [] for node in range(count)}
    for a, b in links:
        neighbours[a].append(b)
        neighbours[b].append(a)
    ends = [node for node, near in neighbours.items() if len(near) == 1]
    if any(len(near) > 2 or not near for near in neighbours.values()) or len(ends) != 2:
        raise LayoutError(f"{what} is not a single row")
    order, previous = [ends[0]], None
    while len(order) < count:
        step = [node for node in neighbours[order[-1]] if node != previous]
        if not step:
            raise LayoutError(f"{what} is not a single row")
        previous = order[-1]
        order.append(step[0])
    if len(set(order)) != count:
        raise LayoutError(f"{what} is not a single row")
    return order


def end_names(first, last):
    """Left and right, or bottom and top, for the two ends of a row."""
    a, b = first.center(), last.center()
    if abs(b.x - a.x) >= abs(b.y - a.y):
        return ("left", "right") if a.x < b.x else ("right", "left")
    return ("bottom", "top") if a.y < b.y else ("top", "bottom")


def mos_findings(cell):
    """Rows of two or more gates on one diffusion without a dummy at each end."""
    diff, gate, sd = cell.flat("diff"), cell.flat("gate"), cell.flat("sd")
    arrays = findings = 0
    lines = []
    for strip in diff.each():
        gates = list((gate & db.Region(strip)).each())
        if len(gates) < 2:
            continue
        arrays += 1
        pieces = list((sd & db.Region(strip)).each())
        index = {str(piece): number for number, piece in enumerate(pieces)}
        where = place(cell.layout, strip.bbox())
        links = []
        for finger in gates:
            sides = [index[str(piece)] for piece in touching(finger, db.Region(pieces)).each()]
            if len(sides) != 2:
                raise LayoutError(f"{cell.path}: gate at {place(cell.layout, finger.bbox())} does not cross its diffusion")
            links.append(tuple(sides))
        order = chain_order(links, len(pieces), f"{cell.path}: diffusion at {where}")

        names = end_names(pieces[order[0]].bbox(), pieces[order[-1]].bbox())
        missing = []
        for end, inner, name in ((order[0], order[1], names[0]), (order[-1], order[-2], names[1])):
            finger = next(g for g, pair in zip(gates, links) if set(pair) == {end, inner})
            outer_net = cell.net("sd", inner_point(pieces[end]))
            inner_net = cell.net("sd", inner_point(pieces[inner]))
            gate_net = cell.net("poly_conn", inner_point(finger))
            if outer_net != inner_net:
                missing.append(f"{name} end gate at {place(cell.layout, finger.bbox())} joins two nodes")
            elif gate_net != outer_net:
                missing.append(f"{name} end gate at {place(cell.layout, finger.bbox())} is not on its node")
        if missing:
            findings += 1
            lines += [f"missing dummy in MOS row at {where}: {text}" for text in missing]
    return arrays, findings, lines


def resistor_findings(cell, substrate):
    """Rows of two or more segments without a dummy segment at each end."""
    bodies = list(cell.flat("res_body").each())
    heads = cell.flat("poly_conn")
    gap = cell.um(cell.rules["res_row_gap"])
    segments = []
    for body in bodies:
        box = body.bbox()
        ends = list(touching(body, heads).each())
        if len(ends) != 2:
            raise LayoutError(f"{cell.path}: resistor at {place(cell.layout, box)} has {len(ends)} heads, expected two")
        nets = [cell.net("poly_conn", inner_point(end)) for end in ends]
        first, second = (end.bbox().center() for end in ends)
        segments.append((box, abs(second.y - first.y) > abs(second.x - first.x), nets))

    # Segments side by side, current flowing the same way, joined where they face within res_row_gap
    def facing(a, b):
        (box_a, upright_a, _), (box_b, upright_b, _) = segments[a], segments[b]
        if upright_a != upright_b:
            return False
        if upright_a:
            overlap = min(box_a.top, box_b.top) > max(box_a.bottom, box_b.bottom)
            apart = max(box_a.left, box_b.left) - min(box_a.right, box_b.right)
        else:
            overlap = min(box_a.right, box_b.right) > max(box_a.left, box_b.left)
            apart = max(box_a.bottom, box_b.bottom) - min(box_a.top, box_b.top)
        return overlap and 0 < apart <= gap

    arrays = findings = 0
    lines = []
    for members in clusters(len(segments), facing):
        if len(members) < 2:
            continue
        arrays += 1
        upright = segments[members[0]][1]
        members.sort(key=lambda n: segments[n][0].left if upright else segments[n][0].bottom)
        names = ("left", "right") if upright else ("bottom", "top")
        missing = []
        for number, name in ((members[0], names[0]), (members[-1], names[1])):
            box, _, nets = segments[number]
            if nets[0] != nets[1] or nets[0] not in substrate:
                missing.append(f"{name} end segment at {place(cell.layout, box)} is not a dummy with both heads on the rail")
        if missing:
            findings += 1
            row_box = db.Box()
            for number in members:
                row_box += segments[number][0]
            lines += [f"missing dummy in resistor row at {place(cell.layout, row_box)}: {text}" for text in missing]
    return arrays, findings, lines


# ---------------------------------------------------------------- MiM and PNP unit groups

def unit_groups(units, gap):
    """Units whose boxes lie within gap of each other along x and y, transitively."""
    def near(a, b):
        box_a, box_b = units[a]["box"], units[b]["box"]
        apart_x = max(box_a.left, box_b.left) - min(box_a.right, box_b.right)
        apart_y = max(box_a.bottom, box_b.bottom) - min(box_a.top, box_b.top)
        return max(apart_x, apart_y) <= gap

    return [[units[number] for number in members] for members in clusters(len(units), near)]


def grid_lines(values, tolerance):
    """Distinct centre coordinates, those within tolerance taken as one."""
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1][-1] > tolerance:
            lines.append([value])
        else:
            lines[-1].append(value)
    return [sum(line) / len(line) for line in lines]


def ring_missing(cell, group, what):
    """What breaks a group's outer ring of dummy units.

    The units must be of one size on a regular grid, every place of the
    grid must hold a unit, every place on its first or last row or column
    a dummy unit, and every dummy must sit on one rail.
    """
    sizes = {(unit["box"].width(), unit["box"].height()) for unit in group}
    if len(sizes) > 1:
        return [f"{len(sizes)} sizes of {what} unit in one group, where the dummy ring needs one"]
    width, height = sizes.pop()
    columns = grid_lines([unit["box"].center().x for unit in group], width / 2)
    rows = grid_lines([unit["box"].center().y for unit in group], height / 2)
    for name, lines in (("column", columns), ("row", rows)):
        steps = [b - a for a, b in zip(lines, lines[1:])]
        if steps and max(steps) - min(steps) > cell.um(GRID_SLACK):
            return [f"{what} {name} pitch varies from {min(steps) * cell.dbu:.3f} to {max(steps) * cell.dbu:.3f} um,"
                    f" so the units stand on no one grid"]
    rails = {unit["net"] for unit in group if unit["dummy"]}
    if len(rails) > 1:
        return [f"dummy {what} units on {len(rails)} nets, where the ring is on one rail"]
    cells = {}
    for unit in group:
        centre = unit["box"].center()
        column = min(range(len(columns)), key=lambda i: abs(columns[i] - centre.x))
        row = min(range(len(rows)), key=lambda i: abs(rows[i] - centre.y))
        if (column, row) in cells:
            raise LayoutError(f"{cell.path}: two {what} units at one grid place {place(cell.layout, unit['box'])}")
        cells[(column, row)] = unit

    missing = []
    for row in range(len(rows)):
        for column in range(len(columns)):
            edge = column in (0, len(columns) - 1) or row in (0, len(rows) - 1)
            unit = cells.get((column, row))
            point = f"({columns[column] * cell.dbu:.3f}, {rows[row] * cell.dbu:.3f})"
            if unit is None:
                missing.append(f"no {what} unit at {point}")
            elif edge and not unit["dummy"]:
                missing.append(f"active {what} unit at {point} stands in the outer ring")
    return missing


def group_box(group):
    box = db.Box()
    for unit in group:
        box += unit["box"]
    return box


def mim_findings(cell):
    """MiM groups of two or more capacitors without a closed ring of dummy units."""
    units = []
    for unit in cell.flat("capm").each():
        point = inner_point(unit)
        top, bottom = cell.net("capm", point), cell.net("met3", point)
        units.append({"box": unit.bbox(), "dummy": top == bottom, "nets": (top, bottom), "net": top})
    arrays = findings = 0
    lines = []
    for group in unit_groups(units, cell.um(cell.rules["unit_group_gap"])):
        capacitors = {unit["nets"] for unit in group if not unit["dummy"]}
        if len(capacitors) < 2:
            continue
        arrays += 1
        missing = ring_missing(cell, group, "MiM")
        plates = {net for pair in capacitors for net in pair}
        if not missing and any(unit["dummy"] and unit["net"] in plates for unit in group):
            missing = ["dummy MiM units on a capacitor's plate net, where the ring is on its own rail"]
        if missing:
            findings += 1
            lines += [f"missing dummy in MiM group at {place(cell.layout, group_box(group))}: {text}" for text in missing]
    return arrays, findings, lines


def pnp_findings(cell):
    """PNP groups without a closed ring of dummy units."""
    marked = cell.flat("nwell").interacting(cell.flat("pnpid"))
    emitters = cell.flat("diff") & cell.flat("psdm")
    units = []
    for well in marked.each():
        emitter = next(emitters.inside(db.Region(well)).each())
        base = cell.net("nwell", inner_point(well))
        units.append({"box": well.bbox(), "dummy": cell.net("sd", inner_point(emitter)) == base, "net": base})
    arrays = findings = 0
    lines = []
    for group in unit_groups(units, cell.um(cell.rules["unit_group_gap"])):
        if all(unit["dummy"] for unit in group):
            continue
        arrays += 1
        missing = ring_missing(cell, group, "PNP")
        if missing:
            findings += 1
            lines += [f"missing dummy in PNP group at {place(cell.layout, group_box(group))}: {text}" for text in missing]
    return arrays, findings, lines


# ---------------------------------------------------------------- judging a layout

def judge(path, rules):
    """Listing lines and the two figures of one layout."""
    cell = Layout(path, rules)
    devices = find_devices(cell)
    if not devices and cell.flat("capm").is_empty():
        raise LayoutError(f"{path}: holds no MOS, resistor, PNP or MiM unit of the library")
    substrate = {cell.net("ptap", inner_point(tap)) for tap in cell.flat("ptap").each()}

    unguarded = guard_findings(cell, devices)
    mos = mos_findings(cell)
    res = resistor_findings(cell, substrate)
    mim = mim_findings(cell)
    pnp = pnp_findings(cell)

    kinds = {kind: sum(device.kind == kind for device in devices)
             for kind in ("nfet", "pfet", "res_xhigh_po", "pnp_05v5")}
    lines = [f"# {path}",
             "# devices: " + ", ".join(f"{count} {kind}" for kind, count in kinds.items()),
             f"# arrays: {mos[0]} MOS rows, {res[0]} resistor rows, {mim[0]} MiM groups, {pnp[0]} PNP groups"]
    lines += unguarded + mos[2] + res[2] + mim[2] + pnp[2]
    lines += [f"unguarded_devices = {len(unguarded)}",
              f"missing_dummies = {mos[1] + res[1] + mim[1] + pnp[1]}"]
    return lines


def netlist_cells(path):
    """Subcircuit names of a netlist, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    if not names:
        raise LayoutError(f"{path}: no .subckt in the netlist")
    return names


def main(argv):
    parser = argparse.ArgumentParser(description="Count unguarded devices and missing dummies in GDS layouts.")
    parser.add_argument("layouts", nargs="*", help="GDS files")
    parser.add_argument("--rules", default=str(ROOT / "lib" / "rules.tcl"), help="rule values (lib/rules.tcl)")
    parser.add_argument("--cells", help="netlist whose subcircuits name the cells to judge")
    parser.add_argument("--layout", help="GDS path of each cell of --cells, with {cell} for its name")
    options = parser.parse_args(argv)

    try:
        rules = read_rules(options.rules)
        paths = list(options.layouts)
        if options.cells or options.layout:
            if not (options.cells and options.layout and "{cell}" in options.layout):
                raise LayoutError("--cells needs --layout with {cell} in it, and the reverse")
            paths += [options.layout.replace("{cell}", name) for name in netlist_cells(options.cells)]
        if not paths:
            raise LayoutError("no layout given")
        for path in paths:
            print("\n".join(judge(path, rules)), flush=True)
    except LayoutError as error:
        print(f"guard_dummy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
