import math
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from unacyc import kit

TOLERANCE = 10           # nm, centroid offset and symmetry
LEAD_BAND = kit.MIM_TM1_S  # nm past a MIM unit's edge searched for its top plate lead

# matched groups of each cell
GROUPS = {
    "ota": {"pair": {"kind": "mos", "gates": ("inp", "inn")}},
    "sc_core": {"caps": {"kind": "mim"}},
}

NEEDED = {
    "mos": ("Activ", "GatPoly", "Cont", "Metal1", "pSD"),
    "mim": ("MIM", "Metal5", "Vmim", "TopMetal1", "Activ", "pSD", "Cont", "Metal1"),
}

# "diffusion" is Activ outside GatPoly
CONDUCTORS = ("GatPoly", "diffusion", "Cont") + tuple(kit.METALS) + (
    "Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim", "MIM")
JOINS = [
    ("GatPoly", "Cont"), ("diffusion", "Cont"), ("Cont", "Metal1"),
    ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"),
    ("Via3", "Metal4"), ("Metal4", "Via4"), ("Via4", "Metal5"), ("Metal5", "TopVia1"), ("TopVia1", "TopMetal1"),
    ("TopMetal1", "Vmim"), ("Vmim", "MIM"),
]


class CheckError(RuntimeError):
    pass


# ENTRY POINTS

def check(gds_path, cell_name=None, groups=None):
    """Checks the matched groups of one cell of a GDS file. Returns the failures, an empty list on a pass."""
    path = Path(gds_path)
    layout, failures = _read(path)
    if failures:
        return failures
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            return [f"{path}: {len(tops)} top cells, name the cell to check"]
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            return [f"{path}: no cell {cell_name}"]
    name = cell.name
    if groups is None:
        groups = GROUPS.get(name)
        if groups is None:
            return [f"{path}: cell {name} has no matched groups in the table"]
    if not isinstance(groups, dict):
        return [f"{path}: the groups of cell {name} are not a table"]
    if not groups:
        return [f"{path}: no groups to check in cell {name}"]
    for group, config in groups.items():
        kind = config.get("kind") if isinstance(config, dict) else None
        if kind not in NEEDED:
            return [f"{name} {group}: unknown kind {kind}"]
        gates = config.get("gates")
        if kind == "mos" and not (isinstance(gates, (list, tuple)) and len(set(gates)) == len(gates) >= 2
                                  and all(isinstance(gate, str) for gate in gates)):
            return [f"{name} {group}: a MOS group needs two or more distinct gate nets, not {gates}"]

    absent = _absent_layers(layout, cell)
    orientation = _mim_orientations(layout, cell)
    extraction = Extraction(layout, cell)
    for group, config in groups.items():
        prefix = f"{name} {group}"
        missing = [layer for layer in NEEDED[config["kind"]] if layer in absent]
        if missing:
            failures += [f"{prefix}: layer {layer} {kit.LAYERS[layer][0]}/{kit.LAYERS[layer][1]} is missing"
                         for layer in missing]
            continue
        if config["kind"] == "mos":
            failures += _check_mos(extraction, prefix, config["gates"])
        else:
            failures += _check_mim(extraction, prefix, orientation)
    return failures


def check_folder(folder, cells=None):
    """Checks every GDS file in folder whose top cell has groups in the table.

    Raises CheckError on any failure, on an unreadable file, or when a cell of the table
    (or of cells, if given) has no GDS file in the folder.
    """
    folder = Path(folder)
    wanted = list(GROUPS) if cells is None else list(cells)
    unknown = [name for name in wanted if name not in GROUPS]
    if unknown:
        raise CheckError(f"no matched groups in the table for {', '.join(unknown)}")
    if not folder.is_dir():
        raise CheckError(f"{folder} is not a folder")
    failures, found, checked = [], set(), []
    for path in sorted(folder.glob("*.gds")):
        layout, unread = _read(path)
        if unread:
            failures += unread
            continue
        for top in layout.top_cells():
            if top.name in wanted:
                found.add(top.name)
                failures += check(path, top.name)
                checked.append(f"{path.name}:{top.name}")
    failures += [f"{folder}: no GDS file holds cell {name}" for name in wanted if name not in found]
    if failures:
        raise CheckError("\n".join(failures))
    return checked


def _read(path):
    if not path.is_file():
        return None, [f"{path}: no such file"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, [f"{path}: cannot read it ({str(error).splitlines()[0]})"]
    if not layout.top_cells():
        return None, [f"{path}: holds no cell"]
    return layout, []


def _absent_layers(layout, cell):
    absent = set()
    for name, (number, datatype) in kit.LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None or cell.begin_shapes_rec(index).at_end():
            absent.add(name)
    return absent


# CONNECTIVITY

class Extraction:
    """Nets of one cell, flattened, with the labels on its metals."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.scale = layout.dbu * 1000  # nm per database unit
        self._nets = None
        cell.flatten(True)

        self.flat = {name: self._flat(name) for name in kit.LAYERS}
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.regions = {}
        for name in CONDUCTORS:
            if name != "diffusion":
                self.regions[name] = self.l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
        self.regions["Activ"] = self.l2n.make_layer(layout.layer(*kit.LAYERS["Activ"]), "Activ")
        self.regions["diffusion"] = self.regions["Activ"] - self.regions["GatPoly"]
        self.l2n.register(self.regions["diffusion"], "diffusion")
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for first, second in JOINS:
            self.l2n.connect(self.regions[first], self.regions[second])
        self.l2n.extract_netlist()

        self.labels = {}
        for metal in kit.METALS:
            number = kit.LAYERS[metal][0]
            for purpose in (kit.PIN_PURPOSE, kit.TEXT_PURPOSE):
                index = layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if not shape.is_text():
                        continue
                    net = self.net(metal, db.Point(shape.text.x, shape.text.y))
                    if net is not None:
                        self.labels.setdefault(net, set()).add(shape.text.string)

    def _flat(self, name):
        index = self.layout.find_layer(*kit.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def net(self, layer, point):
        """The cluster number of the net of layer at point, or None where layer is not drawn."""
        found = self.l2n.probe_net(self.regions[layer], point)
        return None if found is None else found.cluster_id

    def label(self, net):
        names = sorted(self.labels.get(net, ()))
        return ",".join(names) if names else None

    def nets_labelled(self, text):
        return {net for net, names in self.labels.items() if text in names}

    def shapes(self, net, layer):
        if self._nets is None:
            circuit = self.l2n.netlist().circuit_by_name(self.cell.name)
            self._nets = {found.cluster_id: found for found in circuit.each_net()}
        if net not in self._nets:
            return db.Region()
        return self.l2n.shapes_of_net(self._nets[net], self.regions[layer], True)

    def nm(self, value):
        return value * self.scale

    def where(self, x, y):
        return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def inner_point(polygon):
    """A point inside polygon, off its edges."""
    box = polygon.bbox()
    center = box.center()
    if polygon.inside(center) and not _on_edge(polygon, center):
        return center
    for piece in polygon.decompose_trapezoids():
        center = piece.bbox().center()
        if piece.inside(center):
            return center
    return polygon.bbox().center()


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


# GEOMETRY RULES

@dataclass
class Unit:
    x: float             # centre, nm
    y: float
    box: db.Box
    orientation: str = ""
    top: int = None      # plate nets of a MIM unit
    bottom: int = None


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def box_center(boxes, scale):
    total = db.Box()
    for box in boxes:
        total += box
    return ((total.left + total.right) / 2 * scale, (total.bottom + total.top) / 2 * scale)


def mapped(points, image):
    """True if image maps the set of points onto itself within the tolerance."""
    free = list(points)
    for x, y in points:
        tx, ty = image(x, y)
        nearest = min(free, key=lambda p: math.hypot(p[0] - tx, p[1] - ty))
        if math.hypot(nearest[0] - tx, nearest[1] - ty) > TOLERANCE + 1e-9:
            return False
        free.remove(nearest)
    return True


def symmetric(points, center):
    cx, cy = center
    images = (
        lambda x, y: (2 * cx - x, 2 * cy - y),
        lambda x, y: (2 * cx - x, y),
        lambda x, y: (x, 2 * cy - y),
    )
    return any(mapped(points, image) for image in images)


def placement_failures(prefix, devices, center):
    """Centroid and symmetry of each device about the group centre."""
    failures = []
    for name, units in devices.items():
        cx, cy = centroid(units)
        offset = math.hypot(cx - center[0], cy - center[1])
        if offset > TOLERANCE + 1e-9:
            failures.append(f"{prefix} {name}: centroid is {offset:.1f} nm from the group centre, "
                            f"more than {TOLERANCE} nm")
        if not symmetric([(unit.x, unit.y) for unit in units], center):
            failures.append(f"{prefix} {name}: its units map onto themselves under no reflection about "
                            f"the group centre (point, vertical or horizontal axis)")
    return failures


def _counts(counter):
    return ", ".join(f"{count} {key}" for key, count in sorted(counter.items()))


def orientation_failures(prefix, counts):
    """counts: device -> Counter of its units' orientations. Matched devices must hold equal counts."""
    classes = {}
    for name, counter in counts.items():
        classes.setdefault(frozenset(counter.items()), []).append(name)
    if len(classes) <= 1:
        return []
    largest = max(classes.values(), key=len)
    if 2 * len(largest) > len(counts):
        reference = _counts(counts[largest[0]])
        return [f"{prefix} {name}: unit orientations {_counts(counter)} differ from {reference} of the other devices"
                for name, counter in counts.items() if name not in largest]
    listed = "; ".join(f"{name} {_counts(counter)}" for name, counter in counts.items())
    return [f"{prefix}: unit orientations differ between devices: {listed}"]


def ring_failures(prefix, extraction, group):
    """The substrate tie ring of group: its Activ and its Metal1 must each close around the group.

    The ring is the ptap polygon with the smallest bounding box that holds the group's, so that a
    gap in it is found even when a larger ring encloses it. Returns (failures, net of the ring or None).
    """
    flat = extraction.flat
    ptap = ((flat["Activ"] & flat["pSD"]) - flat["NWell"]).merged()
    extent = group.bbox()
    around = [polygon for polygon in ptap.each() if extent.inside(polygon.bbox())]
    if not around:
        return [f"{prefix}: no guard ring of ptap Activ around the group"], None
    ring = min(around, key=lambda polygon: polygon.bbox().area())
    failures = []
    if not _encloses(ring, group):
        failures.append(f"{prefix}: the guard ring's Activ is not closed around the group")
    metal = flat["Metal1"].interacting(db.Region(ring))
    if not any(_encloses(polygon, group) for polygon in metal.each()):
        failures.append(f"{prefix}: the guard ring's Metal1 is not closed around the group")
    return failures, extraction.net("diffusion", inner_point(ring))


def _encloses(polygon, group):
    for index in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
        if (group - hole).is_empty():
            return True
    return False


# MOS GROUP

@dataclass
class Finger:
    box: db.Box
    row: int
    gate: int
    before: int          # diffusion net left of (or below) the gate
    after: int
    device: str = None
    dummy: bool = False


def _check_mos(extraction, prefix, gate_names):
    scale = extraction.nm
    flat = extraction.flat
    strips = list(flat["Activ"].each())
    along_x = [strip.bbox().width() >= strip.bbox().height() for strip in strips]

    # fingers
    fingers = []
    for polygon in (flat["Activ"] & flat["GatPoly"]).merged().each():
        box = polygon.bbox()
        point = inner_point(polygon)
        row = next((index for index, strip in enumerate(strips)
                    if strip.bbox().contains(point) and strip.inside(point)), None)
        if row is None:
            continue
        if along_x[row]:
            before, after = db.Point(box.left - 1, point.y), db.Point(box.right + 1, point.y)
        else:
            before, after = db.Point(point.x, box.bottom - 1), db.Point(point.x, box.top + 1)
        fingers.append(Finger(box, row, extraction.net("GatPoly", point),
                              extraction.net("diffusion", before), extraction.net("diffusion", after)))

    failures = []
    for name in gate_names:
        nets = extraction.nets_labelled(name)
        mine = [finger for finger in fingers if finger.gate in nets]
        if not nets:
            failures.append(f"{prefix} {name}: no net is labelled {name}")
        elif not mine:
            failures.append(f"{prefix} {name}: no gate on net {name}")
        for finger in mine:
            if finger.device is not None:
                failures.append(f"{prefix} {name}: its gate net is also {finger.device}")
            finger.device = name
    if failures:
        return failures
    rows = sorted({finger.row for finger in fingers if finger.device})
    group = db.Region([strips[row] for row in rows])
    ring, ring_net = ring_failures(prefix, extraction, group)
    failures += ring
    for finger in fingers:
        finger.dummy = finger.device is None and (
            finger.gate in (finger.before, finger.after) or (ring_net is not None and finger.gate == ring_net))

    # rows of the group, each with its dummies beside the devices
    span = []
    for row in rows:
        key = (lambda f: f.box.left) if along_x[row] else (lambda f: f.box.bottom)
        line = sorted((finger for finger in fingers if finger.row == row), key=key)
        placed = [index for index, finger in enumerate(line) if finger.device]
        first, last = placed[0], placed[-1]
        while first > 0 and line[first - 1].dummy:
            first -= 1
        while last < len(line) - 1 and line[last + 1].dummy:
            last += 1
        sides = ("left", "right") if along_x[row] else ("below", "above")
        for end, side in ((line[first], sides[0]), (line[last], sides[1])):
            if not end.dummy:
                center = end.box.center()
                failures.append(f"{prefix} {end.device}: no dummy finger {side} of its finger at "
                                f"{extraction.where(scale(center.x), scale(center.y))}")
        span += line[first:last + 1]
    center = box_center([finger.box for finger in span], extraction.scale)

    devices = {}
    for name in gate_names:
        devices[name] = [Unit(scale(f.box.left + f.box.right) / 2, scale(f.box.bottom + f.box.top) / 2, f.box)
                         for f in fingers if f.device == name]
    failures += placement_failures(prefix, devices, center)

    # source side of each finger
    counts = {}
    unknown = []
    for name in gate_names:
        others = {net for finger in fingers if finger.device not in (None, name)
                  for net in (finger.before, finger.after) if net is not None}
        counts[name] = Counter()
        for finger in (f for f in fingers if f.device == name):
            side = _source_side(finger, others, along_x[finger.row])
            if side is None:
                center = finger.box.center()
                unknown.append(f"{prefix} {name}: cannot tell the source of its finger at "
                               f"{extraction.where(scale(center.x), scale(center.y))}")
            counts[name][side] += 1
    if unknown:
        return failures + unknown
    return failures + orientation_failures(prefix, {name: Counter({f"source {side}": count
                                                                    for side, count in counter.items()})
                                                    for name, counter in counts.items()})


def _source_side(finger, others, along_x):
    """The side of the finger's source, the one of its diffusion nets that the other devices also reach."""
    sides = ("left", "right") if along_x else ("below", "above")
    candidates = {net for net in (finger.before, finger.after) if net is not None and net in others}
    if len(candidates) != 1:
        return None
    source = candidates.pop()
    if finger.before == finger.after:
        return "both sides"
    return sides[0] if finger.before == source else sides[1]


# MIM GROUP

def _mim_orientations(layout, cell):
    """Orientation of each MIM unit drawn as the only MIM shape of a subcell, keyed by its box in the cell."""
    index = layout.find_layer(*kit.LAYERS["MIM"])
    if index is None:
        return {}
    found = {}
    shapes = layout.begin_shapes(cell, index)
    while not shapes.at_end():
        owner = shapes.cell()
        if owner.cell_index() != cell.cell_index() and owner.shapes(index).size() == 1:
            trans = shapes.trans()
            box = (trans * shapes.shape().polygon).bbox()
            found[(box.left, box.bottom, box.right, box.top)] = _code(trans)
        shapes.next()
    return found


def _code(trans):
    """KLayout's name of an instance's rotation and mirror (r0 to r270, m0 to m135), with any magnification."""
    if trans.is_ortho():
        code = str(trans.s_trans()).split()[0]
    else:
        code = f"{'m' if trans.is_mirror() else 'r'}{trans.angle:g}"
    if abs(trans.mag - 1) > 1e-9:
        code += f" x{trans.mag:g}"
    return code


def _check_mim(extraction, prefix, hierarchy):
    scale = extraction.nm
    band = round(LEAD_BAND / extraction.scale)
    failures = []
    units = []
    for polygon in extraction.flat["MIM"].each():
        box = polygon.bbox()
        point = inner_point(polygon)
        top = extraction.net("MIM", point)
        bottom = extraction.net("Metal5", point)
        unit = Unit(scale(box.left + box.right) / 2, scale(box.bottom + box.top) / 2, box)
        if bottom is None:
            failures.append(f"{prefix}: the MIM unit at {extraction.where(unit.x, unit.y)} has no bottom plate")
            continue
        unit.top, unit.bottom = top, bottom
        key = (box.left, box.bottom, box.right, box.top)
        if key in hierarchy:
            unit.orientation = f"instance {hierarchy[key]}"
        else:
            unit.orientation = "lead " + _lead_sides(extraction, top, box, band)
        units.append(unit)
    if failures:
        return failures
    if not units:
        return [f"{prefix}: no MIM units"]

    # devices by their pair of plate nets
    pairs = {}
    for unit in units:
        if unit.top != unit.bottom:
            pairs.setdefault((unit.top, unit.bottom), []).append(unit)
    if not pairs:
        return [f"{prefix}: every MIM unit is a dummy"]
    names = _mim_names(extraction, pairs)
    devices = {names[pair]: pairs[pair] for pair in sorted(pairs, key=lambda pair: names[pair])}
    device_of = {id(unit): names[pair] for pair, members in pairs.items() for unit in members}

    group = db.Region([unit.box for unit in units])
    ring, _ = ring_failures(prefix, extraction, group)
    failures += ring
    center = box_center([unit.box for unit in units], extraction.scale)
    failures += placement_failures(prefix, devices, center)
    failures += orientation_failures(prefix, {name: Counter(unit.orientation for unit in members)
                                              for name, members in devices.items()})

    # dummies on every site of the outer rows and columns
    columns = _clusters([unit.x for unit in units])
    rows = _clusters([unit.y for unit in units])
    sites = {}
    for unit in units:
        sites[(_nearest(columns, unit.x), _nearest(rows, unit.y))] = unit
    for i, x in enumerate(columns):
        for j, y in enumerate(rows):
            if i not in (0, len(columns) - 1) and j not in (0, len(rows) - 1):
                continue
            unit = sites.get((i, j))
            if unit is None:
                failures.append(f"{prefix}: no dummy on the array edge site at {extraction.where(x, y)}")
            elif unit.top != unit.bottom:
                failures.append(f"{prefix} {device_of[id(unit)]}: its unit at {extraction.where(unit.x, unit.y)} "
                                f"sits on the array edge, where a dummy belongs")
    return failures


def _lead_sides(extraction, net, box, band):
    plate = extraction.shapes(net, "TopMetal1")
    bands = {
        "N": db.Box(box.left, box.top, box.right, box.top + band),
        "E": db.Box(box.right, box.bottom, box.right + band, box.top),
        "S": db.Box(box.left, box.bottom - band, box.right, box.bottom),
        "W": db.Box(box.left - band, box.bottom, box.left, box.top),
    }
    sides = "".join(side for side, area in bands.items() if not (plate & db.Region(area)).is_empty())
    return sides or "none"


def _mim_names(extraction, pairs):
    """A label of the bottom or top plate net that no other device shares, else both labels, else net numbers."""
    uses = Counter(net for pair in pairs for net in set(pair))
    names = {}
    for pair, members in pairs.items():
        top, bottom = pair
        own = [extraction.label(net) for net in (bottom, top) if uses[net] == 1 and extraction.label(net)]
        if own:
            names[pair] = own[0]
        elif extraction.label(top) and extraction.label(bottom):
            names[pair] = f"{extraction.label(top)}/{extraction.label(bottom)}"
        else:
            first = min(members, key=lambda unit: (unit.y, unit.x))
            names[pair] = f"nets {top}/{bottom} at {extraction.where(first.x, first.y)}"
    return names


def _clusters(values):
    """Positions that differ by more than the tolerance, in ascending order."""
    found = []
    for value in sorted(values):
        if not found or value - found[-1][-1] > TOLERANCE:
            found.append([value])
        else:
            found[-1].append(value)
    return [sum(members) / len(members) for members in found]


def _nearest(positions, value):
    return min(range(len(positions)), key=lambda index: abs(positions[index] - value))
