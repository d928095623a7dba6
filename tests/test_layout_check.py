import json
import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from unacyc.layout import check, devices, placer, tech, write_ota
from unacyc.layout.check import CheckError, check_folder
from unacyc.layout.tech import snap_down, snap_up

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "ota_record_example.json"


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name, purpose=None):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def put(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)


def label(cell, name, point, text, purpose=tech.TEXT_PURPOSE):
    cell.shapes(layer(cell.layout(), name, purpose)).insert(db.Text(text, db.Trans(point.x, point.y)))


def cut(layout, cell_name, name, box):
    """Removes box from the shapes of one layer of one cell."""
    cell = layout.cell(cell_name)
    index = layer(layout, name)
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def slit(width, height, side, size=tech.GRID):
    """A slit of size nm across the band of a ring drawn by devices.ring, at the middle of one side."""
    return {
        "S": db.Box(width // 2, -400, width // 2 + size, 400),
        "N": db.Box(width // 2, height - 400, width // 2 + size, height + 400),
        "W": db.Box(-400, height // 2, 400, height // 2 + size),
        "E": db.Box(width - 400, height // 2, width + 400, height // 2 + size),
    }[side]


def ring_around(layout, top, name, box, pitch=tech.PITCH):
    x0 = snap_down(box.left - 1800, pitch)
    y0 = snap_down(box.bottom - 1800, pitch)
    x1 = snap_up(box.right + 1800, pitch)
    y1 = snap_up(box.top + 1800, pitch)
    ring = devices.ring(layout, name, x1 - x0, y1 - y0, "ptap", "vss", pitch)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(x0, y0)))
    return db.Box(x0, y0, x1, y1)


# MOS PAIR

def pair_records(nf=4):
    records = json.loads(EXAMPLE.read_text())["blocks"]["ota"]["devices"]
    first, second = [dict(record, nf=nf) for record in records if record.get("group") == "pair"]
    return first, second


def label_gates(top, pins, trans=db.Trans()):
    for pin in pins:
        if pin.net in ("inp", "inn"):
            label(top, pin.layer, trans * pin.box.center(), pin.net)


def draw_pair(path, nf=4, dummies=True, edit=None):
    """The OTA input pair as placer.pair draws it, in a top cell ota, with its gate straps labelled."""
    layout = new_layout()
    first, second = pair_records(nf)
    pair = placer.pair(layout, "ota_pair", first, second, "vss", dummies=dummies)
    top = layout.create_cell("ota")
    top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans()))
    label_gates(top, pair.pins)
    if edit:
        edit(layout)
    layout.write(str(path))
    return path


def draw_rows(path, upper, lower, wf=2000, l=500, end_gate=None):
    """Two rows of placer units, the lower one mirrored below the upper, in a ring.

    Each row ends in tied dummies, or with end_gate in fingers whose gate is that net; a vss gate
    is strapped to the ring.
    """
    layout = new_layout()
    top = layout.create_cell("ota")
    pitch = tech.PITCH
    rows = []
    for name, units in (("upper", upper), ("lower", lower)):
        fingers, diffusions = placer.chain(units)
        if end_gate:
            fingers = [devices.Finger(end_gate)] + fingers + [devices.Finger(end_gate)]
            diffusions = [diffusions[0]] + diffusions + [diffusions[-1]]
        else:
            fingers, diffusions = placer.with_dummies(fingers, diffusions)
        rows.append(devices.mos_strip(layout, f"ota_pair_{name}", tech.NMOS, l, wf, fingers, diffusions,
                                      pitch=pitch))
    height = max(row.bbox().top for row in rows)
    axis = pitch + snap_up(height + placer.RING_MARGIN, pitch)
    places = [db.Trans(0, False, 0, axis + pitch), db.Trans(0, True, 0, axis - pitch)]
    extent = db.Box()
    for row, trans in zip(rows, places):
        top.insert(db.CellInstArray(row.cell.cell_index(), trans))
        label_gates(top, row.pins, trans)
        extent += trans * row.bbox()
    ring = ring_around(layout, top, "ota_pair_ring", extent)
    if end_gate == "vss":
        for row, trans in zip(rows, places):
            y = (trans * db.Point(0, row.geometry.gate_rows["vss"])).y
            put(top, "Metal2", db.Box(ring.left - 150, y - tech.WIRE // 2, 10, y + tech.WIRE // 2))
            put(top, "Via1", devices.centered(ring.left, y, tech.V1, tech.V1))
    layout.write(str(path))
    return path


def outer_gate(layout, cell_name, side):
    cell = layout.cell(cell_name)
    gates = db.Region(cell.shapes(layer(layout, "Activ"))) & db.Region(cell.shapes(layer(layout, "GatPoly")))
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    return boxes[0] if side == "left" else boxes[-1]


def remove_gate(cell_name, side):
    def edit(layout):
        box = outer_gate(layout, cell_name, side)
        cut(layout, cell_name, "GatPoly", box.enlarged(0, 1000))
    return edit


def ring_size(layout, ring):
    """Width and height of a ring drawn by devices.ring, between the centre lines of its bands."""
    box = layout.cell(ring).bbox_per_layer(layer(layout, "Activ"))
    return box.width() - 360, box.height() - 360


def cut_ring(name, side, ring="ota_pair_ring", size=tech.GRID):
    def edit(layout):
        cut(layout, ring, name, slit(*ring_size(layout, ring), side, size))
    return edit


@pytest.mark.parametrize("nf", [4, 6, 8])
def test_pair_as_placed_passes(tmp_path, nf):
    assert check.check(draw_pair(tmp_path / "ota.gds", nf)) == []


def test_pair_without_dummies_fails(tmp_path):
    failures = check.check(draw_pair(tmp_path / "ota.gds", dummies=False))
    dummy = [failure for failure in failures if "no dummy finger" in failure]
    assert len(dummy) == 4
    assert any(failure.startswith("ota pair inn:") for failure in dummy)
    assert any(failure.startswith("ota pair inp:") for failure in dummy)


@pytest.mark.parametrize("row, side, device", [
    ("ota_pair_upper", "left", "inn"),
    ("ota_pair_upper", "right", "inn"),
    ("ota_pair_lower", "left", "inp"),
    ("ota_pair_lower", "right", "inp"),
])
def test_pair_missing_end_dummy_fails(tmp_path, row, side, device):
    failures = check.check(draw_pair(tmp_path / "ota.gds", edit=remove_gate(row, side)))
    dummy = [failure for failure in failures if "no dummy finger" in failure]
    assert len(dummy) == 1 and dummy[0].startswith(f"ota pair {device}: no dummy finger {side} of")


def test_pair_rows_not_exchanged_fail(tmp_path):
    a = placer.Unit("M1", 3, "d1", "inn", "tail")
    b = placer.Unit("M2", 3, "d2", "inp", "tail")
    failures = check.check(draw_rows(tmp_path / "ota.gds", [a, b], [a, b]))
    assert any("unit orientations differ" in failure and "inn 2 source left, 4 source right" in failure
               and "inp 4 source left, 2 source right" in failure for failure in failures)
    assert any(failure.startswith("ota pair inn: centroid") for failure in failures)


def test_pair_rows_exchanged_pass(tmp_path):
    a = placer.Unit("M1", 3, "d1", "inn", "tail")
    b = placer.Unit("M2", 3, "d2", "inp", "tail")
    assert check.check(draw_rows(tmp_path / "ota.gds", [a, b], [b, a])) == []


def test_pair_units_side_by_side_fail(tmp_path):
    a = placer.Unit("M1", 1, "d1", "inn", "tail")
    b = placer.Unit("M2", 1, "d2", "inp", "tail")
    failures = check.check(draw_rows(tmp_path / "ota.gds", [a, a, b, b], [a, b, b, a]))
    for device in ("inn", "inp"):
        assert any(failure.startswith(f"ota pair {device}: centroid") for failure in failures)
        assert any(failure.startswith(f"ota pair {device}: its units map") for failure in failures)


@pytest.mark.parametrize("end_gate, passes", [("vss", True), ("x", False)])
def test_pair_end_fingers_on_the_substrate_are_dummies(tmp_path, end_gate, passes):
    a = placer.Unit("M1", 1, "d1", "inn", "tail")
    b = placer.Unit("M2", 1, "d2", "inp", "tail")
    failures = check.check(draw_rows(tmp_path / "ota.gds", [a, b, b, a], [b, a, a, b], end_gate=end_gate))
    if passes:
        assert failures == []
    else:
        assert len(failures) == 4 and all("no dummy finger" in failure for failure in failures)


def test_pair_without_a_shared_source_fails(tmp_path):
    a = placer.Unit("M1", 1, "d1", "inn", "s1")
    b = placer.Unit("M2", 1, "d2", "inp", "s2")
    failures = check.check(draw_rows(tmp_path / "ota.gds", [a, a], [b, b]))
    unknown = [failure for failure in failures if "cannot tell the source" in failure]
    assert len(unknown) == 4
    assert sorted(failure.split(":")[0] for failure in unknown) == ["ota pair inn"] * 2 + ["ota pair inp"] * 2


@pytest.mark.parametrize("name", ["Activ", "Metal1"])
@pytest.mark.parametrize("side", ["S", "E"])
def test_pair_ring_gap_fails(tmp_path, name, side):
    failures = check.check(draw_pair(tmp_path / "ota.gds", edit=cut_ring(name, side)))
    assert failures == [f"ota pair: the guard ring's {name} is not closed around the group"]


def test_pair_unknown_gate_net_fails(tmp_path):
    path = draw_pair(tmp_path / "ota.gds")
    failures = check.check(path, groups={"pair": {"kind": "mos", "gates": ("inp", "inx")}})
    assert failures == ["ota pair inx: no net is labelled inx"]


def test_pair_without_psd_fails(tmp_path):
    failures = check.check(draw_pair(tmp_path / "ota.gds", edit=lambda layout: layout.clear_layer(
        layer(layout, "pSD"))))
    assert failures == ["ota pair: layer pSD 14/0 is missing"]


# MIM ARRAY

UNIT = 3000              # MIM side of a unit
STEP = 8000              # unit pitch
NETS = {"A": ("t1", "Metal4"), "B": ("t2", "Metal3"), "C": ("t3", "Metal2")}
TRACK = {"A": 4200, "B": 4800, "C": 5400}   # above the unit origin
TRUNK = {"A": 0, "B": 1000, "C": 2000}      # right of the array
STACK = ["Metal4", "Metal3", "Metal2"]
COMMON = [" BCAC ", " ABBA ", " CACB "]


def full(inner):
    """The inner rows, top row first, inside a full ring of dummies (D)."""
    width = len(inner[0].strip()) + 2
    return ["D" * width] + ["D" + row.strip() + "D" for row in inner] + ["D" * width]


def unit_cell(layout, name, tied):
    """A cap_cmim unit whose top plate lead leaves east to a Metal4 pad, or to its own bottom plate when tied."""
    cell = layout.create_cell(name)
    put(cell, "MIM", db.Box(0, 0, UNIT, UNIT))
    put(cell, "Metal5", db.Box(-600, -600, UNIT + 600, UNIT + 600))
    put(cell, "Vmim", db.Box(1290, 1290, 1710, 1710))
    put(cell, "TopMetal1", db.Box(300, 300, 2700, 2700))
    put(cell, "TopMetal1", db.Box(2700, 1000, 4900, 2000))
    put(cell, "TopVia1", db.Box(4290, 1290, 4710, 1710))
    put(cell, "Metal5", db.Box(4000, 1100, 5000, 1900))
    if tied:
        put(cell, "Metal5", db.Box(3500, 1100, 4100, 1900))
    else:
        put(cell, "Via4", db.Box(4405, 1405, 4595, 1595))
        put(cell, "Metal4", db.Box(4310, 1310, 4690, 1690))
    return cell


def draw_array(path, rows, flipped=(), shift=None, flat=False, edit=None, cell_name="sc_core", outer=False):
    """An array of units, rows top first: A, B, C are devices t1, t2, t3 over bottom net cb, D a dummy.

    flipped sites are mirrored about their vertical centre line, shift moves whole rows up by nm.
    """
    shift = shift or {}
    layout = new_layout()
    unit = unit_cell(layout, "cmim_unit", False)
    dummy = unit_cell(layout, "cmim_dummy", True)
    top = layout.create_cell(cell_name)
    count = len(rows)
    tracks = {}
    straps = []
    extent = db.Box()
    for r, line in enumerate(rows):
        y0 = (count - 1 - r) * STEP + shift.get(r, 0)
        right = None
        for c, kind in enumerate(line):
            if kind == ".":
                continue
            x0 = c * STEP
            if (r, c) in flipped:
                trans = db.Trans(db.Trans.M90, db.Vector(x0 + UNIT, y0))
            else:
                trans = db.Trans(x0, y0)
            top.insert(db.CellInstArray((dummy if kind == "D" else unit).cell_index(), trans))
            extent += db.Box(x0 - 600, y0 - 600, x0 + UNIT + 600, y0 + UNIT + 600)
            if kind == "D":
                continue

            # bottom plate tab down to the row strap
            put(top, "Metal5", db.Box(x0 + 1000, y0 - 950, x0 + 2000, y0 - 550))
            right = x0 + UNIT + 600

            # top plate pad down to the device's own metal and up to its track
            pad = trans * db.Point(4500, 1500)
            metal = NETS[kind][1]
            for upper, lower in zip(STACK, STACK[1:]):
                if upper == metal:
                    break
                put(top, tech.VIAS[lower], devices.centered(pad.x, pad.y, tech.VN, tech.VN))
                put(top, lower, devices.centered(pad.x, pad.y, tech.PAD, tech.PAD))
            track = y0 + TRACK[kind]
            put(top, metal, db.Box(pad.x - 150, pad.y, pad.x + 150, track + 150))
            tracks.setdefault((kind, track), []).append(pad.x)
        if right is not None:
            straps.append(db.Box(-2400, y0 - 1800, right, y0 - 900))

    # bottom plates: row straps joined by a bus on the left
    for strap in straps:
        put(top, "Metal5", strap)
    bus = db.Box(-2400, min(s.bottom for s in straps), -1800, max(s.top for s in straps))
    put(top, "Metal5", bus)
    label(top, "Metal5", bus.center(), "cb", tech.PIN_PURPOSE)
    extent += bus

    # top plates: tracks joined by a trunk right of the array for each device
    edge = len(rows[0]) * STEP
    for kind in sorted({kind for kind, _ in tracks}):
        name, metal = NETS[kind]
        x = edge + TRUNK[kind]
        ys = []
        for (other, y), xs in tracks.items():
            if other == kind:
                put(top, metal, db.Box(min(xs) - 150, y - 150, x + 150, y + 150))
                ys.append(y)
        trunk = db.Box(x - 150, min(ys) - 150, x + 150, max(ys) + 150)
        put(top, metal, trunk)
        label(top, metal, trunk.center(), name)
        extent += trunk
    ring_around(layout, top, f"{cell_name}_ring", extent)
    if outer:
        ring_around(layout, top, f"{cell_name}_outer", extent.enlarged(3000, 3000))
    if edit:
        edit(layout)
    if flat:
        top.flatten(True)
    layout.write(str(path))
    return path


def mirror_fault(rows, device, axis):
    """Exchanges each unit of device with the unit on its mirror site about the horizontal line at row axis."""
    grid = [list(row) for row in rows]
    for r, c in [(r, c) for r, row in enumerate(rows) for c, kind in enumerate(row) if kind == device]:
        image = round(2 * axis - r)
        if 0 <= image < len(rows) and rows[image][c] not in (device, "D"):
            grid[r][c], grid[image][c] = grid[image][c], grid[r][c]
    return ["".join(row) for row in grid]


@pytest.mark.parametrize("flat", [False, True])
def test_common_centroid_array_passes(tmp_path, flat):
    assert check.check(draw_array(tmp_path / "sc_core.gds", full(COMMON), flat=flat)) == []


@pytest.mark.parametrize("flat", [False, True])
@pytest.mark.parametrize("site, device", [((1, 3), "t1"), ((3, 1), "t3"), ((2, 2), "t2")])
def test_flipped_unit_fails_naming_its_device(tmp_path, site, device, flat):
    rows = full(COMMON)
    failures = check.check(draw_array(tmp_path / "sc_core.gds", rows, flipped={site}, flat=flat))
    assert failures
    assert all(failure.startswith(f"sc_core caps {device}: unit orientations") for failure in failures)
    assert ("3 lead E, 1 lead W" if flat else "1 instance m90, 3 instance r0") in failures[0]


def test_exchanged_units_fail(tmp_path):
    rows = full(COMMON)
    grid = [list(row) for row in rows]
    grid[1][1], grid[2][1] = grid[2][1], grid[1][1]
    failures = check.check(draw_array(tmp_path / "sc_core.gds", ["".join(row) for row in grid]))
    for device in ("t1", "t2"):
        assert any(failure.startswith(f"sc_core caps {device}: centroid") for failure in failures)
        assert any(failure.startswith(f"sc_core caps {device}: its units map") for failure in failures)
    assert not any(" t3: " in failure for failure in failures)


def test_mirror_off_centre_fails(tmp_path):
    rows = full(COMMON)
    faulty = mirror_fault(rows, "A", 2.5)
    assert faulty != rows
    assert sorted("".join(faulty)) == sorted("".join(rows))
    failures = check.check(draw_array(tmp_path / "sc_core.gds", faulty))
    assert any(failure.startswith("sc_core caps t1: centroid") for failure in failures)


@pytest.mark.parametrize("site", [(0, 0), (0, 2), (2, 0), (2, 5), (4, 5), (4, 3)])
def test_removed_dummy_fails(tmp_path, site):
    rows = full(COMMON)
    r, c = site
    rows[r] = rows[r][:c] + "." + rows[r][c + 1:]
    failures = check.check(draw_array(tmp_path / "sc_core.gds", rows))
    x, y = c * STEP + UNIT / 2, (len(rows) - 1 - r) * STEP + UNIT / 2
    assert failures == [f"sc_core caps: no dummy on the array edge site at ({x / 1000:.3f}, {y / 1000:.3f}) um"]


def test_device_on_the_edge_fails(tmp_path):
    rows = [row[:-1] for row in full(COMMON)]
    failures = check.check(draw_array(tmp_path / "sc_core.gds", rows))
    edge = [failure for failure in failures if "sits on the array edge" in failure]
    assert sorted(failure.split(":")[0] for failure in edge) == [
        "sc_core caps t1", "sc_core caps t2", "sc_core caps t3"]


@pytest.mark.parametrize("name", ["Activ", "Metal1"])
@pytest.mark.parametrize("side", ["N", "W"])
def test_array_ring_gap_fails(tmp_path, name, side):
    path = draw_array(tmp_path / "sc_core.gds", full(COMMON), edit=cut_ring(name, side, "sc_core_ring"))
    assert check.check(path) == [f"sc_core caps: the guard ring's {name} is not closed around the group"]


@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_gap_inside_a_closed_outer_ring_fails(tmp_path, name):
    path = draw_array(tmp_path / "sc_core.gds", full(COMMON), outer=True, edit=cut_ring(name, "E", "sc_core_ring"))
    assert check.check(path) == [f"sc_core caps: the guard ring's {name} is not closed around the group"]


def test_closed_rings_inside_each_other_pass(tmp_path):
    assert check.check(draw_array(tmp_path / "sc_core.gds", full(COMMON), outer=True)) == []


def test_ring_elsewhere_fails(tmp_path):
    def edit(layout):
        for instance in layout.cell("sc_core").each_inst():
            if instance.cell.name == "sc_core_ring":
                instance.trans = db.Trans(0, 100000)
    path = draw_array(tmp_path / "sc_core.gds", full(COMMON), edit=edit)
    assert check.check(path) == ["sc_core caps: no guard ring of ptap Activ around the group"]


def test_array_ring_gap_of_nothing_passes(tmp_path):
    path = draw_array(tmp_path / "sc_core.gds", full(COMMON), edit=cut_ring("Activ", "N", "sc_core_ring", 0))
    assert check.check(path) == []


MIRRORED = [" ABBA ", " BAAB "]


@pytest.mark.parametrize("row", [0, 3])
@pytest.mark.parametrize("move, fails", [(19, False), (20, False), (21, True)])
def test_centroid_limit(tmp_path, row, move, fails):
    rows = full(MIRRORED)
    shift = {row: move if row == 0 else -move}
    failures = check.check(draw_array(tmp_path / "sc_core.gds", rows, shift=shift))
    if fails:
        assert failures == [f"sc_core caps {device}: centroid is {move / 2:.1f} nm from the group centre, "
                            f"more than 10 nm" for device in ("t1", "t2")]
    else:
        assert failures == []


@pytest.mark.parametrize("name", ["Vmim", "MIM"])
def test_array_missing_layer_fails(tmp_path, name):
    path = draw_array(tmp_path / "sc_core.gds", full(COMMON),
                      edit=lambda layout: layout.clear_layer(layer(layout, name)))
    number, datatype = tech.LAYERS[name]
    assert f"sc_core caps: layer {name} {number}/{datatype} is missing" in check.check(path)


def test_all_dummies_fail(tmp_path):
    layout = new_layout()
    dummy = unit_cell(layout, "cmim_dummy", True)
    top = layout.create_cell("sc_core")
    for c in range(3):
        top.insert(db.CellInstArray(dummy.cell_index(), db.Trans(c * STEP, 0)))
    ring_around(layout, top, "sc_core_ring", top.bbox())
    path = tmp_path / "sc_core.gds"
    layout.write(str(path))
    assert check.check(path) == ["sc_core caps: every MIM unit is a dummy"]


def test_unlabelled_devices_are_named_by_nets_and_place(tmp_path):
    def edit(layout):
        for metal in tech.METALS:
            for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
                layout.clear_layer(layer(layout, metal, purpose))
    rows = full(COMMON)
    failures = check.check(draw_array(tmp_path / "sc_core.gds", rows, flipped={(3, 2)}, edit=edit))
    assert len(failures) == 1
    assert re.match(r"sc_core caps nets \d+/\d+ at \(17\.500, 9\.500\) um: unit orientations", failures[0])


class Labels:
    def __init__(self, labels):
        self.labels = labels

    def label(self, net):
        return self.labels.get(net)

    def where(self, x, y):
        return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def units_at(*sites):
    return [check.Unit(x, y, db.Box()) for x, y in sites]


@pytest.mark.parametrize("pairs, names", [
    ({(1, 10): units_at((0, 0)), (2, 10): units_at((5000, 0))}, ["c1", "c2"]),
    ({(10, 1): units_at((0, 0)), (10, 2): units_at((5000, 0))}, ["b1", "b2"]),
    ({(1, 11): units_at((0, 0)), (2, 12): units_at((5000, 0))}, ["b11", "b12"]),
    ({(1, 10): units_at((0, 0)), (1, 11): units_at((5000, 0)), (2, 10): units_at((0, 5000))},
     ["c1/cb", "b11", "c2"]),
    ({(3, 10): units_at((5000, 0), (0, 5000)), (4, 10): units_at((0, 0))},
     ["nets 3/10 at (5.000, 0.000) um", "nets 4/10 at (0.000, 0.000) um"]),
])
def test_mim_device_names(pairs, names):
    labels = Labels({1: "c1", 2: "c2", 10: "cb", 11: "b11", 12: "b12"})
    if (10, 1) in pairs:
        labels = Labels({1: "b1", 2: "b2", 10: "ct"})
    found = check._mim_names(labels, pairs)
    assert [found[pair] for pair in pairs] == names


# ORIENTATION COUNTS

@pytest.mark.parametrize("order", [("x", "y", "z"), ("z", "y", "x"), ("y", "z", "x")])
def test_orientation_names_the_odd_device(order):
    counts = {"x": {"R0": 4}, "y": {"R0": 4}, "z": {"R0": 3, "M90": 1}}
    failures = check.orientation_failures("c g", {name: Counter(counts[name]) for name in order})
    assert failures == ["c g z: unit orientations 1 M90, 3 R0 differ from 4 R0 of the other devices"]


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_orientation_of_two_devices_names_both(order):
    counts = {"x": Counter({"L": 2, "R": 2}), "y": Counter({"L": 3, "R": 1})}
    failures = check.orientation_failures("c g", {name: counts[name] for name in order})
    assert len(failures) == 1
    assert "x 2 L, 2 R" in failures[0] and "y 3 L, 1 R" in failures[0]


# FILES

def test_missing_file_fails(tmp_path):
    assert check.check(tmp_path / "nothing.gds") == [f"{tmp_path / 'nothing.gds'}: no such file"]


def test_empty_file_fails(tmp_path):
    path = tmp_path / "ota.gds"
    path.write_bytes(b"")
    failures = check.check(path)
    assert len(failures) == 1 and "cannot read" in failures[0]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ota.gds"
    path.write_bytes(bytes(range(256)) * 8)
    failures = check.check(path)
    assert len(failures) == 1 and "cannot read" in failures[0]


def test_truncated_file_fails(tmp_path):
    whole = draw_pair(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "ota.gds"
    path.write_bytes(whole[:len(whole) // 2])
    failures = check.check(path)
    assert len(failures) == 1 and "cannot read" in failures[0]


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "ota.gds"
    new_layout().write(str(path))
    assert check.check(path) == [f"{path}: holds no cell"]


def test_missing_cell_fails(tmp_path):
    path = draw_pair(tmp_path / "ota.gds")
    assert check.check(path, "sc_core") == [f"{path}: no cell sc_core"]


def test_cell_outside_the_table_fails(tmp_path):
    path = draw_array(tmp_path / "misc.gds", full(COMMON), cell_name="misc")
    assert check.check(path) == [f"{path}: cell misc has no matched groups in the table"]
    assert check.check(path, groups={"caps": {"kind": "mim"}}) == []


def test_garbled_groups_fail(tmp_path):
    path = draw_pair(tmp_path / "ota.gds")
    assert check.check(path, groups={"pair": {"kind": "bjt"}}) == ["ota pair: unknown kind bjt"]
    assert check.check(path, groups={"pair": "mos"}) == ["ota pair: unknown kind None"]
    assert check.check(path, groups={}) == [f"{path}: no groups to check in cell ota"]
    assert check.check(path, groups=["pair"]) == [f"{path}: the groups of cell ota are not a table"]
    for gates in (None, "inp", ("inp",), ("inp", "inp"), ("inp", 5)):
        failures = check.check(path, groups={"pair": {"kind": "mos", "gates": gates}})
        assert failures == [f"ota pair: a MOS group needs two or more distinct gate nets, not {gates}"]


# THE PROJECT'S OTA

@pytest.fixture(scope="module")
def ota_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    write_ota(json.loads(EXAMPLE.read_text())["blocks"]["ota"], path)
    return path


def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout)
    layout.write(str(target))
    return target


def test_project_ota_passes(ota_gds):
    assert check.check(ota_gds) == []


def test_project_ota_ring_gap_fails(ota_gds, tmp_path):
    path = edited(ota_gds, tmp_path / "ota.gds", cut_ring("Activ", "W"))
    assert check.check(path) == ["ota pair: the guard ring's Activ is not closed around the group"]


def test_project_ota_without_input_label_fails(ota_gds, tmp_path):
    def edit(layout):
        top = layout.cell("ota")
        for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
            shapes = top.shapes(layer(layout, "Metal4", purpose))
            for shape in [s for s in shapes.each() if s.is_text() and s.text.string == "inp"]:
                shapes.erase(shape)
    path = edited(ota_gds, tmp_path / "ota.gds", edit)
    assert check.check(path) == ["ota pair inp: no net is labelled inp"]


# FOLDERS

def test_folder_passes(ota_gds, tmp_path):
    os.symlink(ota_gds, tmp_path / "ota.gds")
    draw_array(tmp_path / "sc_core.gds", full(COMMON))
    draw_array(tmp_path / "other.gds", full(COMMON), cell_name="misc")
    assert check_folder(tmp_path) == ["ota.gds:ota", "sc_core.gds:sc_core"]


def test_folder_without_a_table_cell_fails(ota_gds, tmp_path):
    os.symlink(ota_gds, tmp_path / "ota.gds")
    with pytest.raises(CheckError, match="no GDS file holds cell sc_core"):
        check_folder(tmp_path)
    assert check_folder(tmp_path, cells=["ota"]) == ["ota.gds:ota"]


def test_folder_with_a_failure_fails(ota_gds, tmp_path):
    os.symlink(ota_gds, tmp_path / "ota.gds")
    draw_array(tmp_path / "sc_core.gds", full(COMMON), flipped={(2, 2)})
    with pytest.raises(CheckError, match="sc_core caps t2: unit orientations"):
        check_folder(tmp_path)


def test_folder_with_a_garbled_file_fails(ota_gds, tmp_path):
    os.symlink(ota_gds, tmp_path / "ota.gds")
    (tmp_path / "broken.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(CheckError, match="broken.gds: cannot read"):
        check_folder(tmp_path, cells=["ota"])


def test_folder_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="is not a folder"):
        check_folder(tmp_path / "nothing")
