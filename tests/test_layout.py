import importlib.util
import json
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from unacyc.layout import WRITERS, bootstrap, build_all, cell, devices, ota, placer, router, sc_core, tech, write_ota

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "ota_record_example.json"
FULL_EXAMPLE = CASES / "sc_core_record_example.json"
FAULT = Path(__file__).parent / "faults" / "centroid_mirror.patch"


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def region(layout, cell, name, purpose=None):
    number, datatype = tech.LAYERS[name]
    index = layout.layer(number, datatype if purpose is None else purpose)
    return db.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell):
    return region(layout, cell, "Activ") & region(layout, cell, "GatPoly")


def example():
    return json.loads(EXAMPLE.read_text())


def example_ota():
    return example()["blocks"]["ota"]


# DEVICES

def test_mos_draws_each_finger():
    layout = new_layout()
    block = devices.mos(layout, "m", tech.NMOS, 8000, 500, 4, "d", "g", "s")
    found = list(gates(layout, block.cell).each())
    assert len(found) == 4
    for gate in found:
        box = gate.bbox()
        assert (box.width(), box.height()) == (500, 2000)
    assert block.diffusion_nets == ["s", "d", "s", "d", "s"]


def test_mos_dummies_at_both_ends():
    layout = new_layout()
    block = devices.mos(layout, "m", tech.PMOS, 6000, 300, 3, "d", "g", "s", dummies=1)
    assert len(list(gates(layout, block.cell).each())) == 5
    assert [f.tie for f in block.fingers] == [True, False, False, False, True]
    assert block.diffusion_nets[:2] == ["s", "s"] and block.diffusion_nets[-2:] == ["d", "d"]
    assert not region(layout, block.cell, "pSD").is_empty()


def test_mos_pins_on_metal2():
    layout = new_layout()
    block = devices.mos(layout, "m", tech.NMOS, 2000, 130, 2, "d", "g", "s")
    assert sorted(pin.net for pin in block.pins) == ["d", "g", "s"]
    assert {pin.layer for pin in block.pins} == {"Metal2"}
    for pin in block.pins:
        assert pin.box.bottom % tech.PITCH == (tech.PITCH - tech.WIRE // 2) % tech.PITCH


@pytest.mark.parametrize("l, fails", [(125, True), (130, False)])
def test_mos_length_limit(l, fails):
    layout = new_layout()
    if fails:
        with pytest.raises(ValueError, match="minimum"):
            devices.mos(layout, "m", tech.NMOS, 1000, l, 1, "d", "g", "s")
    else:
        devices.mos(layout, "m", tech.NMOS, 1000, l, 1, "d", "g", "s")


@pytest.mark.parametrize("w, fails", [(590, True), (600, False)])
def test_mos_finger_width_limit(w, fails):
    layout = new_layout()
    if fails:
        with pytest.raises(ValueError, match="finger width"):
            devices.mos(layout, "m", tech.NMOS, w, 500, 2, "d", "g", "s")
    else:
        devices.mos(layout, "m", tech.NMOS, w, 500, 2, "d", "g", "s")


def test_strip_ties_only_at_ends():
    fingers = [devices.Finger("g"), devices.Finger("s", tie=True), devices.Finger("g")]
    with pytest.raises(ValueError, match="only at the ends"):
        devices.mos_strip(new_layout(), "m", tech.NMOS, 500, 1000, fingers, ["s", "d", "d", "s"])


def test_mos_rejects_unknown_model():
    with pytest.raises(ValueError, match="unknown MOS model"):
        devices.mos(new_layout(), "m", "sg13_hv_nmos", 1000, 500, 1, "d", "g", "s")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_closed(kind):
    layout = new_layout()
    block = devices.ring(layout, "r", 6000, 4800, kind, "vss")
    for name in ("Activ", "Metal1"):
        pieces = list(region(layout, block.cell, name).each())
        assert len(pieces) == 1
        assert pieces[0].holes() == 1
    contacts = region(layout, block.cell, "Cont")
    assert contacts.space_check(tech.CNT_S).is_empty()
    assert (region(layout, block.cell, "Activ") - region(layout, block.cell, "Metal1")).is_empty() is False
    if kind == "ntap":
        well = region(layout, block.cell, "NWell")
        assert (db.Region(block.inner) - well).is_empty()
        assert region(layout, block.cell, "pSD").is_empty()
    else:
        assert (region(layout, block.cell, "Activ") - region(layout, block.cell, "pSD")).is_empty()


@pytest.mark.parametrize("width", [5900, 1800])
def test_ring_rejects_bad_size(width):
    with pytest.raises(ValueError, match="grid multiple"):
        devices.ring(new_layout(), "r", width, 4800, "ptap", "vss")


def test_ring_rejects_unknown_kind():
    with pytest.raises(ValueError, match="ptap or ntap"):
        devices.ring(new_layout(), "r", 6000, 4800, "nwell", "vdd")


def test_mim_plates_and_pins():
    layout = new_layout()
    block = devices.mim(layout, "c", 10000, 8000, "out", "xc")
    mim = region(layout, block.cell, "MIM")
    assert mim.bbox() == db.Box(0, 0, 10000, 8000)
    assert (mim.sized(tech.MIM_M5_ENC) - region(layout, block.cell, "Metal5")).is_empty()
    assert (region(layout, block.cell, "Vmim") - mim.sized(-tech.MIM_VIA_ENC)).is_empty()
    pins = {pin.net: pin for pin in block.pins}
    assert set(pins) == {"out", "xc"}
    assert all(pin.layer == "Metal4" for pin in pins.values())


@pytest.mark.parametrize("side, fails", [(1135, True), (1140, False)])
def test_mim_side_limit(side, fails):
    if fails:
        with pytest.raises(ValueError, match="MIM side"):
            devices.mim(new_layout(), "c", side, 5000, "p", "m")
    else:
        devices.mim(new_layout(), "c", side, 5000, "p", "m")


def test_via_stack_reaches_top_metal():
    layout = new_layout()
    block = devices.Block(layout, "v")
    devices.via_stack(block, 0, 0, "Metal1", "TopMetal1", "n")
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        assert len(list(region(layout, block.cell, via).each())) == 1
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
        assert region(layout, block.cell, metal).area() >= tech.MN_AREA
    assert region(layout, block.cell, "TopMetal1").bbox().width() >= tech.TM1_W


@pytest.mark.parametrize("side, fails", [(1135, True), (1140, False)])
def test_mim_unit_side_limit(side, fails):
    if fails:
        with pytest.raises(ValueError, match="MIM side"):
            devices.mim_unit(new_layout(), "u", side, 5000, "p", "m")
    else:
        devices.mim_unit(new_layout(), "u", side, 5000, "p", "m")


def test_mim_unit_pins_on_grid_and_island_as_close_as_allowed():
    layout = new_layout()
    block = devices.mim_unit(layout, "u", 4000, 4000, "p", "m")
    pins = {pin.net: pin.box.center() for pin in block.pins}
    assert all(point.x % tech.PITCH == 0 and point.y % tech.PITCH == 0 for point in pins.values())
    plate = db.Box(0, 0, 4000, 4000).enlarged(tech.MIM_M5_ENC, tech.MIM_M5_ENC)
    island = db.Region([shape.box for shape in block.shapes if shape.layer == "Metal5" and shape.net == "p"]).bbox()
    assert devices.MIM_PLATE_S <= island.left - plate.right < devices.MIM_PLATE_S + tech.PITCH
    assert pins["m"].x == plate.left
    metal5 = db.Region([shape.box for shape in block.shapes if shape.layer == "Metal5" and shape.net == "m"]).merged()
    assert metal5.count() == 1 and metal5.bbox().contains(pins["m"])


def test_place_renamed_gives_the_instance_its_own_nets():
    layout = new_layout()
    unit = devices.mim_unit(layout, "u", 4000, 4000, "plus", "minus")
    parent = devices.Block(layout, "p")
    pins = devices.place_renamed(parent, unit, db.Trans(6000, 1200), {"plus": "t1", "minus": "u1"})
    assert sorted(pin.net for pin in pins) == ["t1", "u1"]
    assert {shape.net for shape in parent.shapes} == {"t1", "u1"}
    moved = sorted((pin.box.left, pin.box.bottom) for pin in unit.pins)
    assert sorted((pin.box.left - 6000, pin.box.bottom - 1200) for pin in pins) == moved
    assert parent.pins == [] and parent.cell.child_instances() == 1


# PLACER

def pair_records(**changes):
    first = {"name": "M1", "model": tech.NMOS, "w": 8e-6, "l": 0.5e-6, "nf": 4, "d": "d1", "g": "inn", "s": "tail", "b": "vss"}
    second = dict(first, name="M2", d="d2", g="inp")
    second.update(changes)
    return first, second


def test_chain_odd_units_share_diffusions():
    units = [placer.Unit(name, 1, d, g, "tail") for name, d, g in
             (("A", "d1", "inn"), ("B", "d2", "inp"), ("B", "d2", "inp"), ("A", "d1", "inn"))]
    fingers, diffusions = placer.chain(units)
    assert diffusions == ["d1", "tail", "d2", "tail", "d1"]
    assert [f.gate for f in fingers] == ["inn", "inp", "inp", "inn"]


def test_chain_even_units_end_on_source():
    units = [placer.Unit("A", 2, "d1", "inn", "tail"), placer.Unit("B", 2, "d2", "inp", "tail")]
    _, diffusions = placer.chain(units)
    assert diffusions == ["tail", "d1", "tail", "d2", "tail"]


@pytest.mark.parametrize("nf, per_row", [(4, 2), (8, 2), (2, 1), (6, 1)])
def test_pair_is_common_centroid(nf, per_row):
    first, second = pair_records()
    first = dict(first, nf=nf)
    second = dict(second, nf=nf)
    layout = new_layout()
    block = placer.pair(layout, "p", first, second)
    assert block.units["per_row"] == per_row
    centroids = {}
    for strip, trans in block.rows.values():
        assert strip.fingers[0].tie and strip.fingers[-1].tie
        for finger, gate in zip(strip.fingers, strip.geometry.gates):
            if finger.tie:
                continue
            centroids.setdefault(finger.gate, []).append((trans * gate).center())
    assert sorted(centroids) == ["inn", "inp"]
    assert len(centroids["inn"]) == len(centroids["inp"]) == nf
    mean = {net: (sum(p.x for p in points) / nf, sum(p.y for p in points) / nf) for net, points in centroids.items()}
    assert abs(mean["inn"][0] - mean["inp"][0]) <= 10 and abs(mean["inn"][1] - mean["inp"][1]) <= 10
    assert abs(mean["inn"][0] - block.center.x) <= 10 and abs(mean["inn"][1] - block.center.y) <= 10


@pytest.mark.parametrize("key, value", [("w", 9e-6), ("l", 0.6e-6), ("nf", 8), ("s", "x"), ("model", tech.PMOS)])
def test_pair_rejects_unequal_devices(key, value):
    first, second = pair_records(**{key: value})
    with pytest.raises(ValueError, match=f"{key} differs"):
        placer.pair(new_layout(), "p", first, second)
    with pytest.raises(ValueError, match=f"{key} differs"):
        placer.pair(new_layout(), "p", second, first)


def test_pair_rejects_odd_finger_count():
    first, second = pair_records()
    first, second = dict(first, nf=3), dict(second, nf=3)
    with pytest.raises(ValueError, match="does not split"):
        placer.pair(new_layout(), "p", first, second)


# ROUTER

def strap(x0, x1, y, net, layer="Metal2"):
    return devices.NetShape(layer, db.Box(x0, y - tech.WIRE // 2, x1, y + tech.WIRE // 2), net)


def test_router_joins_two_pins():
    pins = [strap(0, 3000, 0, "a"), strap(6000, 9000, 6000, "a")]
    wires, grid = router.route_all(db.Box(-1200, -1200, 10200, 7200), pins, {"a": pins}, ["a"])
    metal = {}
    for shape in pins + wires:
        metal.setdefault(shape.layer, db.Region()).insert(shape.box)
    assert metal["Metal3"].merged().count() >= 1
    route = grid.routes["a"][0]
    assert any(node[0] == 0 and node[2] == 2 for node in route.nodes)
    assert any(node[0] == 0 and node[2] == 12 for node in route.nodes)


def test_router_keeps_clear_of_other_nets():
    pins = [strap(0, 3000, 0, "a"), strap(0, 3000, 6000, "a")]
    wall = devices.NetShape("Metal3", db.Box(-1200, 2800, 4200, 3200), "b")
    wall2 = devices.NetShape("Metal2", db.Box(-1200, 2800, 4200, 3200), "b")
    wall4 = devices.NetShape("Metal4", db.Box(-1200, 2800, 4200, 3200), "b")
    with pytest.raises(router.RoutingError, match="net a"):
        router.route_all(db.Box(-1200, -1200, 4200, 7200), pins + [wall, wall2, wall4], {"a": pins}, ["a"], attempts=1)


def test_router_needs_a_grid_node_on_each_pin():
    small = devices.NetShape("Metal1", db.Box(100, 100, 460, 360), "a")
    pins = [small, strap(0, 3000, 3000, "a")]
    with pytest.raises(router.RoutingError, match="no free grid node"):
        router.route_all(db.Box(-1200, -1200, 4200, 4200), pins, {"a": pins}, ["a"], attempts=1)


@pytest.mark.parametrize("gap, free", [(tech.PAD // 2 + tech.MN_S, True), (tech.PAD // 2 + tech.MN_S - 5, False)])
def test_router_spacing_limit(gap, free):
    node_x = 1200
    other = devices.NetShape("Metal3", db.Box(node_x + gap, 0, node_x + gap + 1000, 1200), "b")
    grid = router.Router(db.Box(0, 0, 6000, 1200), [other])
    net = grid.net_id("a")
    assert grid.free(1, (node_x - grid.x0) // tech.PITCH, 1, net) is free
    assert grid.free(1, (node_x - grid.x0) // tech.PITCH, 1, grid.net_id("b"))


def test_router_reflects_a_route():
    grid = router.Router(db.Box(0, 0, 6000, 6000), [])
    route = router.NetRoute("a", nodes={(0, 1, 2), (0, 2, 2)}, edges={((0, 1, 2), (0, 2, 2))}, via1={(1, 2)})
    twin = grid.reflected(route, "b", (10, 10))
    assert twin.nodes == {(0, 9, 8), (0, 8, 8)}
    assert twin.via1 == {(9, 8)}


# CELL BUILDER

def strap_block(layout, name, width, height, nets):
    """A block with one Metal2 strap pin for each net, on grid rows from the bottom up."""
    block = devices.Block(layout, name)
    block.box("Metal1", db.Box(0, 0, width, height))
    for index, net in enumerate(nets):
        y = (index + 1) * tech.PITCH
        block.box("Metal2", db.Box(0, y - tech.WIRE // 2, width - tech.PITCH, y + tech.WIRE // 2), net, pin=True)
    return block


def overlap(first, second):
    return first.left < second.right and second.left < first.right and first.bottom < second.top and second.bottom < first.top


@pytest.mark.parametrize("sizes", [((12000, 6000), (3000, 9000)), ((3000, 9000), (12000, 6000))])
def test_cell_stacked_blocks_do_not_overlap(sizes):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    placed = [top.stack(strap_block(layout, f"b{index}", width, height, ["a"]))
              for index, (width, height) in enumerate(sizes)]
    upper, lower = placed[0].bbox(), placed[1].bbox()
    assert not overlap(upper, lower)
    assert upper.bottom - lower.top >= cell.BLOCK_GAP
    assert upper.left == lower.left


@pytest.mark.parametrize("wide_first", [True, False])
def test_cell_block_beside_clears_the_stack(wide_first):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    wide = strap_block(layout, "wide", 12000, 6000, ["a"])
    narrow = strap_block(layout, "narrow", 3000, 9000, ["a"])
    for block in (wide, narrow) if wide_first else (narrow, wide):
        top.stack(block)
    side = top.place_beside(strap_block(layout, "side", 2400, 2400, ["a"]))
    box = side.bbox()
    assert all(not overlap(box, item.bbox()) for item in top.stacked)
    neighbour = top.stacked[-1].bbox()
    assert box.bottom >= neighbour.bottom
    assert box.left - neighbour.right >= cell.BLOCK_GAP
    # beside the narrow block it sits in the notch under the wide one
    assert (box.left < top.stacked[0].bbox().right) is wide_first


def test_cell_stack_after_beside_is_refused():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 3000, 3000, ["a"]))
    top.place_beside(strap_block(layout, "b1", 3000, 3000, ["a"]))
    with pytest.raises(ValueError, match="stacked after"):
        top.stack(strap_block(layout, "b2", 3000, 3000, ["a"]))


def test_cell_ports_after_collect_are_refused():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 3000, 3000, ["a", "a"]))
    top.collect()
    with pytest.raises(ValueError, match="already collected"):
        top.add_ports(["a"])


@pytest.mark.parametrize("order", [["b", "a", "c"], ["c", "a", "b"]])
def test_cell_keeps_port_order(order):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 6000, 3000, ["a", "b", "c"]))
    ports = top.add_ports(order)
    assert list(ports) == order
    xs = [ports[name].box.center().x for name in order]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)
    assert all(pin.box.bottom > top.extent().top for pin in ports.values())


def test_cell_rejects_duplicate_ports():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 6000, 3000, ["a"]))
    with pytest.raises(ValueError, match="duplicate ports"):
        top.add_ports(["a", "a"])


@pytest.mark.parametrize("nets, ports, lonely", [
    (["a", "lonely", "a"], ["a"], "lonely"),
    (["a", "a"], ["a", "z"], "z"),
])
def test_cell_single_terminal_net_is_named(nets, ports, lonely):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 6000, 3000, nets))
    top.add_ports(ports)
    with pytest.raises(ValueError, match=f"single terminal: {lonely}$"):
        top.collect()


def routed_pair_of_blocks():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 6000, 3000, ["a", "b"]))
    top.stack(strap_block(layout, "b1", 6000, 3000, ["b", "a"]))
    top.add_ports(["a", "b"])
    return layout, top


def test_cell_routes_and_labels():
    layout, top = routed_pair_of_blocks()
    _, grid = top.route(["b", "a"])
    assert sorted(grid.routes) == ["a", "b"]
    top.label_ports()
    texts = {shape.text.string for shape in top.top.cell.shapes(layout.layer(tech.LAYERS["Metal4"][0], tech.TEXT_PURPOSE)).each()}
    assert texts == {"a", "b"}


@pytest.mark.parametrize("order, message", [
    (["a"], "leaves out b"),
    (["a", "b", "x"], "unknown nets: x"),
    (["a", "b", "a"], "twice"),
])
def test_cell_routing_order_names_every_net_once(order, message):
    _, top = routed_pair_of_blocks()
    with pytest.raises(ValueError, match=message):
        top.route(order)


@pytest.mark.parametrize("gap, fails", [(cell.BLOCK_GAP, False), (cell.BLOCK_GAP - tech.PITCH, True)])
def test_cell_place_keeps_the_block_gap(gap, fails):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    box = top.stack(strap_block(layout, "b0", 6000, 3000, ["a"])).bbox()
    block = strap_block(layout, "b1", 3000, 3000, ["a"])
    if fails:
        with pytest.raises(ValueError, match="closer than"):
            top.place(block, box.right + gap, box.bottom)
    else:
        assert top.place(block, box.right + gap, box.bottom).bbox().left - box.right == gap
        with pytest.raises(ValueError, match="stacked after"):
            top.stack(strap_block(layout, "b2", 3000, 3000, ["a"]))


@pytest.mark.parametrize("allowed, fails", [({"b"}, True), ({"a", "b"}, False)])
def test_cell_keep_out(allowed, fails):
    _, top = routed_pair_of_blocks()
    top.keep_out(top.extent().enlarged(tech.PITCH, tech.PITCH), allowed)
    if fails:
        with pytest.raises(router.RoutingError, match="net a"):
            top.route(["b", "a"])
    else:
        _, grid = top.route(["b", "a"])
        assert sorted(grid.routes) == ["a", "b"]


def test_cell_joined_pins_count_as_one_terminal():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    block = strap_block(layout, "b0", 6000, 3000, ["a", "a"])
    block.joined = {"a"}
    top.stack(block)
    with pytest.raises(ValueError, match="single terminal: a$"):
        top.collect()


def test_cell_joined_pins_are_routed_as_one():
    layout = new_layout()
    top = cell.Cell(layout, "c")
    block = strap_block(layout, "b0", 6000, 3000, ["a", "a"])
    block.joined = {"a"}
    top.stack(block)
    top.add_ports(["a"])
    nets = top.collect()
    assert len(nets["a"]) == 2 and len(nets["a"][0]) == 2
    _, grid = top.route(["a"])
    assert len(grid.routes["a"]) == 1


@pytest.mark.parametrize("spread", [False, True])
def test_cell_ports_spread_over_the_blocks(spread):
    layout = new_layout()
    top = cell.Cell(layout, "c")
    top.stack(strap_block(layout, "b0", 30000, 3000, ["a", "b", "c"]))
    ports = top.add_ports(["a", "b", "c"], spread=spread)
    xs = [ports[name].box.center().x for name in ("a", "b", "c")]
    steps = {xs[1] - xs[0], xs[2] - xs[1]}
    assert steps == ({15000} if spread else {2 * tech.PITCH})


# OTA

@pytest.fixture(scope="module")
def drawn():
    return ota.build(example_ota())


def test_ota_fingers_and_dummies(drawn):
    layout, top, info = drawn
    expected = sum(device["nf"] for device in example_ota()["devices"]) + 4
    assert len(list(gates(layout, top.cell).each())) == expected
    assert info["router"].mirrored_nets == {"d2", "inp"}


def test_ota_pair_kept_clear_of_other_nets(drawn):
    layout, top, info = drawn
    box = info["pair_placed"].bbox()
    grid = info["router"]
    allowed = {"d1", "d2", "inn", "inp", "tail", "vss"}
    crossing = {net for net, routes in grid.routes.items() for route in routes
                for shape in grid.shapes_of(route) if shape.box.overlaps(box)}
    assert crossing and crossing <= allowed


def test_router_reserved_area():
    pins = [strap(0, 1200, 0, "a"), strap(0, 1200, 6000, "a")]
    keepout = [(db.Box(-2400, 2400, 3600, 3600), {"b"})]
    with pytest.raises(router.RoutingError, match="net a"):
        router.route_all(db.Box(-1200, -1200, 2400, 7200), pins, {"a": pins}, ["a"], reserved=keepout, attempts=1)
    wires, _ = router.route_all(db.Box(-1200, -1200, 2400, 7200), pins, {"a": pins}, ["a"], attempts=1)
    assert wires


def test_ota_ports_labelled_on_metal(drawn):
    layout, top, info = drawn
    texts = {}
    for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
        index = layout.layer(tech.LAYERS["Metal4"][0], purpose)
        for shape in top.cell.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text.string, []).append(shape.text)
    assert sorted(texts) == sorted(example_ota()["ports"])
    metal = region(layout, top.cell, "Metal4")
    for name, items in texts.items():
        assert len(items) == 2
        for text in items:
            assert metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1


def test_ota_rings_closed(drawn):
    layout, top, info = drawn
    rings = [cell for cell in layout.each_cell() if cell.name.endswith("_ring")]
    assert len(rings) == len(info["blocks"])
    for cell in rings:
        pieces = list(region(layout, cell, "Metal1").each())
        assert len(pieces) == 1 and pieces[0].holes() == 1, cell.name


def test_write_ota(tmp_path):
    box = write_ota(example_ota(), tmp_path / "gds" / "ota.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "ota.gds"))
    assert layout.top_cell().name == "ota"
    assert box.width() > 10 and box.height() > 10


def test_build_all_writes_every_block(tmp_path):
    build_all(FULL_EXAMPLE, tmp_path)
    assert {"ota", "sc_core", "bootstrap_switch"} <= set(WRITERS)
    for name in WRITERS:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        assert layout.top_cell().name == name


@pytest.mark.parametrize("key", ["ports", "devices", "capacitors"])
def test_ota_record_missing_key(key):
    part = example_ota()
    del part[key]
    with pytest.raises(ValueError, match=f"blocks.ota.{key}"):
        ota.build(part)


def test_ota_device_missing_key():
    part = example_ota()
    del part["devices"][3]["l"]
    with pytest.raises(ValueError, match="M4 has no l"):
        ota.build(part)


def test_ota_pair_must_hold_two():
    part = example_ota()
    part["devices"][1].pop("group")
    with pytest.raises(ValueError, match="group pair holds 1"):
        ota.build(part)


def test_ota_nmos_bulk_is_substrate():
    part = example_ota()
    part["devices"][2]["b"] = "tail"
    with pytest.raises(ValueError, match="only vss is drawn"):
        ota.build(part)


@pytest.mark.parametrize("key, value", [("devices", "M1"), ("ports", ["inp", 2]), ("capacitors", {"CC": {}})])
def test_ota_garbled_record(key, value):
    part = example_ota()
    part[key] = value
    with pytest.raises(ValueError, match=f"blocks.ota.{key} is not a list"):
        ota.build(part)


@pytest.mark.parametrize("key", ["w", "plus", "minus"])
def test_ota_capacitor_missing_key(key):
    part = example_ota()
    del part["capacitors"][0][key]
    with pytest.raises(ValueError, match=f"CC has no {key}"):
        ota.build(part)


def test_ota_duplicate_names():
    part = example_ota()
    part["capacitors"][0]["name"] = part["devices"][0]["name"]
    with pytest.raises(ValueError, match="ota has duplicate device names"):
        ota.build(part)


# ROWS OF UNMATCHED DEVICES

def row_device(name, nf):
    return {"name": name, "nf": nf, "l": 0.5e-6}


def test_pack_rows_widest_first_within_the_limit():
    records = [row_device("MA", 2), row_device("MB", 8), row_device("MC", 4), row_device("MD", 8)]
    width = {record["name"]: cell.estimated_width(record) for record in records}
    # room for both 8-finger devices in one row, and not for a third device beside them
    limit = width["MB"] + placer.DEVICE_GAP + width["MD"]
    rows = cell.pack_rows(records, limit)
    assert [[device["name"] for device in row] for row in rows] == [["MB", "MD"], ["MA", "MC"]]
    for row in rows:
        assert sum(width[device["name"]] for device in row) + placer.DEVICE_GAP * (len(row) - 1) <= limit


def test_pack_rows_one_nanometre_short_splits_the_row():
    records = [row_device("MB", 8), row_device("MD", 8)]
    limit = 2 * cell.estimated_width(records[0]) + placer.DEVICE_GAP
    assert len(cell.pack_rows(records, limit)) == 1
    assert len(cell.pack_rows(records, limit - 1)) == 2


def test_pack_rows_ignores_the_order_of_the_record():
    records = [row_device("MA", 2), row_device("MB", 8), row_device("MC", 4), row_device("MD", 2)]
    forward = cell.pack_rows(records, 20000)
    assert cell.pack_rows(list(reversed(records)), 20000) == forward


@pytest.mark.parametrize("record, message", [
    ({"ota": {}}, "no blocks"),
    ({"blocks": {"sc_core": {}}}, "no block ota"),
    ({"blocks": {"ota": {}}}, "no block sc_core"),
    ([], "no blocks"),
])
def test_build_all_needs_the_ota_block(tmp_path, record, message):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match=message):
        build_all(path, tmp_path / "gds")
    assert not (tmp_path / "gds" / "ota.gds").exists()


def test_build_all_rejects_garbled_record(tmp_path):
    bad = tmp_path / "record.json"
    bad.write_text('{"blocks": {"ota": {"ports": [')
    with pytest.raises(json.JSONDecodeError):
        build_all(bad, tmp_path / "gds")


def test_build_all_rejects_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        build_all(tmp_path / "none.json", tmp_path / "gds")


# SC_CORE

def sc_example():
    return json.loads(FULL_EXAMPLE.read_text())["blocks"]["sc_core"]


def letter_sites(rows):
    found = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            found.setdefault(letter, set()).add((r, c))
    return found


def symmetric_sites(sites, rows):
    """Whether sites map onto themselves by the point reflection or a centre-line mirror of the array."""
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    images = (
        lambda r, c: (last_row - r, last_column - c),
        lambda r, c: (r, last_column - c),
        lambda r, c: (last_row - r, c),
    )
    return any({image(*site) for site in sites} == sites for image in images)


def test_pattern_is_common_centroid_with_a_dummy_ring():
    rows = sc_core.pattern()
    sites = letter_sites(rows)
    edge = {(r, c) for r in range(len(rows)) for c in range(len(rows[0]))
            if r in (0, len(rows) - 1) or c in (0, len(rows[0]) - 1)}
    assert edge <= sites["D"]
    orientations = {}
    for letter, capacitor in zip(sc_core.LETTERS, sc_example()["capacitors"]):
        assert len(sites[letter]) == capacitor["m"]
        assert symmetric_sites(sites[letter], rows), letter
        orientations[letter] = Counter(sc_core.mirrored(c) for _, c in sites[letter])
    assert len({frozenset(counter.items()) for counter in orientations.values()}) == 1


def load_patched(tmp_path):
    target = tmp_path / "unacyc" / "layout" / "sc_core.py"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "unacyc" / "layout" / "sc_core.py", target)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("sc_core_with_fault", target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_fault_patch_moves_c1_off_the_centre(tmp_path):
    assert FAULT.read_text().startswith("# Deliberate test bug")
    rows = load_patched(tmp_path).pattern()
    sites, good = letter_sites(rows), letter_sites(sc_core.pattern())
    assert Counter("".join(rows)) == Counter("".join(sc_core.pattern()))
    assert sites["D"] == good["D"]
    sc_core.check_capacitors(sc_example()["capacitors"], rows)
    assert not symmetric_sites(sites["A"], rows)
    assert sum(r for r, _ in sites["A"]) / len(sites["A"]) == pytest.approx((len(rows) - 1) / 2 + 0.25)


@pytest.fixture(scope="module")
def sc_drawn():
    return sc_core.build(sc_example())


def array_units(info):
    """The drawn units of the array by device, each as its MIM box in the top cell and its placement."""
    array, placed = info["array"], info["array_placed"]
    unit = array.unit
    mim = db.Box(0, 0, unit.w, unit.l)
    plate = mim.enlarged(tech.MIM_M5_ENC, tech.MIM_M5_ENC)
    nets = {(s.box.left, s.box.bottom, s.box.right, s.box.top): s.net for s in array.shapes if s.layer == "Metal5"}
    owner = {capacitor["minus"]: capacitor["name"] for capacitor in sc_example()["capacitors"]}
    found = {}
    for instance in array.cell.each_inst():
        if instance.cell.name != unit.cell.name:
            continue
        trans = instance.trans
        box = trans * plate
        net = nets[(box.left, box.bottom, box.right, box.top)]
        found.setdefault(owner.get(net, "dummy"), []).append((placed.trans * (trans * mim), trans))
    return found


def test_sc_core_draws_every_device_and_unit(sc_drawn):
    layout, top, info = sc_drawn
    part = sc_example()
    assert len(list(gates(layout, top.cell).each())) == sum(device["nf"] for device in part["devices"])
    pmos = gates(layout, top.cell) & region(layout, top.cell, "NWell")
    assert len(list(pmos.each())) == sum(device["nf"] for device in part["devices"] if device["model"] == tech.PMOS)
    assert region(layout, top.cell, "MIM").count() == sum(len(row) for row in sc_core.pattern())
    counts = {name: len(members) for name, members in array_units(info).items()}
    expected = {capacitor["name"]: capacitor["m"] for capacitor in part["capacitors"]}
    expected["dummy"] = "".join(sc_core.pattern()).count(sc_core.DUMMY)
    assert counts == expected


def test_sc_core_units_are_common_centroid(sc_drawn):
    _, _, info = sc_drawn
    units = array_units(info)
    total = db.Box()
    for members in units.values():
        for box, _ in members:
            total += box
    cx, cy = total.left + total.right, total.bottom + total.top  # doubled, as are the unit centres below
    images = (lambda x, y: (2 * cx - x, 2 * cy - y), lambda x, y: (2 * cx - x, y), lambda x, y: (x, 2 * cy - y))
    orientations = set()
    for name, members in units.items():
        if name == "dummy":
            continue
        centres = {(box.left + box.right, box.bottom + box.top) for box, _ in members}
        assert (sum(x for x, _ in centres), sum(y for _, y in centres)) == (len(centres) * cx, len(centres) * cy), name
        assert any({image(x, y) for x, y in centres} == centres for image in images), name
        orientations.add(frozenset(Counter(trans.rot for _, trans in members).items()))
    assert len(orientations) == 1

    def on_edge(box):
        return box.left == total.left or box.right == total.right or box.bottom == total.bottom or box.top == total.top
    edges = {(box.left, box.bottom) for members in units.values() for box, _ in members if on_edge(box)}
    assert edges and edges <= {(box.left, box.bottom) for box, _ in units["dummy"]}


def test_sc_core_array_keeps_top_and_bottom_plate_wiring_apart(sc_drawn):
    _, _, info = sc_drawn
    part = sc_example()

    def metal(key):
        nets = {capacitor[key] for capacitor in part["capacitors"]}
        return db.Region([shape.box for shape in info["array"].shapes
                          if shape.net in nets and shape.layer in ("Metal2", "Metal3", "Metal4")])
    assert metal("plus").separation_check(metal("minus"), 2000).is_empty()


def test_sc_core_ports_labelled_on_metal(sc_drawn):
    layout, top, _ = sc_drawn
    texts = {}
    for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
        index = layout.layer(tech.LAYERS["Metal4"][0], purpose)
        for shape in top.cell.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text.string, []).append(shape.text)
    assert sorted(texts) == sorted(sc_example()["ports"])
    metal = region(layout, top.cell, "Metal4")
    for items in texts.values():
        assert len(items) == 2
        for text in items:
            assert metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1


def test_sc_core_single_terminal_net_raises():
    part = sc_example()
    part["devices"][0]["g"] = "s1x"
    with pytest.raises(ValueError, match="single terminal: s1c, s1x$"):
        sc_core.build(part)


@pytest.mark.parametrize("key", ["ports", "devices", "capacitors"])
def test_sc_core_record_missing_key(key):
    part = sc_example()
    del part[key]
    with pytest.raises(ValueError, match=f"blocks.sc_core.{key} is missing"):
        sc_core.build(part)


@pytest.mark.parametrize("key, value", [("devices", "MS1CN"), ("ports", ["vg", 2]), ("capacitors", {"C1": {}})])
def test_sc_core_garbled_record(key, value):
    part = sc_example()
    part[key] = value
    with pytest.raises(ValueError, match=f"blocks.sc_core.{key} is not a list"):
        sc_core.build(part)


@pytest.mark.parametrize("kind, name, key", [("devices", "MS1TP", "nf"), ("capacitors", "C2", "minus")])
def test_sc_core_item_missing_key(kind, name, key):
    part = sc_example()
    del next(item for item in part[kind] if item["name"] == name)[key]
    with pytest.raises(ValueError, match=f"{name} has no {key}"):
        sc_core.build(part)


def test_sc_core_nmos_bulk_is_substrate():
    part = sc_example()
    part["devices"][0]["b"] = "vdd"
    with pytest.raises(ValueError, match="only vss is drawn"):
        sc_core.build(part)


@pytest.mark.parametrize("m, fails", [(3, True), (4, False), (5, True)])
def test_capacitor_units_fill_their_sites(m, fails):
    capacitors = sc_example()["capacitors"]
    capacitors[1]["m"] = m
    if fails:
        with pytest.raises(ValueError, match=f"C2 has m = {m}, the array holds 4"):
            sc_core.check_capacitors(capacitors, sc_core.pattern())
    else:
        sc_core.check_capacitors(capacitors, sc_core.pattern())


@pytest.mark.parametrize("changed", [0, 2])
@pytest.mark.parametrize("width, fails", [(4.005e-6, True), (4.0000001e-6, False)])
def test_capacitor_units_share_one_size(changed, width, fails):
    capacitors = sc_example()["capacitors"]
    capacitors[changed]["w"] = width
    if fails:
        with pytest.raises(ValueError, match="C1 and C[23] differ in w"):
            sc_core.check_capacitors(capacitors, sc_core.pattern())
    else:
        sc_core.check_capacitors(capacitors, sc_core.pattern())


@pytest.mark.parametrize("rows, message", [
    (["DDDD", "DAAD", "DDD"], "differ in length"),
    ([], "missing"),
    (["DDDD", "DAXD", "DDDD"], "unknown site letters X"),
    (["DADD", "DABD", "DCDD"], "site A at row 0, column 1 is on the dummy ring"),
])
def test_capacitor_array_rejects_bad_patterns(rows, message):
    with pytest.raises(ValueError, match=message):
        sc_core.check_capacitors(sc_example()["capacitors"], rows)


def test_capacitor_array_buses():
    capacitors = sc_example()["capacitors"]
    array = sc_core.capacitor_array(new_layout(), "caps", capacitors, sc_core.pattern(), first={"vg", "vres"},
                                    exits={"left": {"vg", "t1", "t2"}, "right": {"vg", "u1", "u2", "vres"}})
    assert {net: layer for net, (_, layer) in array.buses.items()} == {
        "vg": "Metal4", "t1": "Metal2", "t2": "Metal2", "vres": "Metal4", "u1": "Metal2", "u2": "Metal2"}
    sides = Counter(pin.net for pin in array.pins if pin.layer != "Metal1")
    assert sides == {"vg": 2, "t1": 1, "t2": 1, "vres": 1, "u1": 1, "u2": 1}
    with pytest.raises(ValueError, match="no exit for u2"):
        sc_core.capacitor_array(new_layout(), "caps", capacitors, sc_core.pattern(),
                                exits={"left": {"vg", "t1", "t2"}, "right": {"u1", "vres"}})


def test_split_rows_balances_fingers():
    records = [{"name": f"M{index}", "nf": nf, "l": 1.3e-7} for index, nf in enumerate([1, 1, 11, 1, 3, 1, 11, 1])]
    rows = sc_core.split_rows(records, 2)
    assert [device["name"] for row in rows for device in row] == [device["name"] for device in records]
    fingers = [sum(device["nf"] for device in row) for row in rows]
    assert len(rows) == 2 and abs(fingers[0] - fingers[1]) <= max(fingers) / 4
    assert len(sc_core.split_rows(records, 1)) == 1


def test_port_order_puts_ports_over_their_switches():
    part = sc_example()
    order = sc_core.port_order(part)
    assert sorted(order) == sorted(part["ports"])
    where = {port: index for index, port in enumerate(order)}
    left = ["vg", "s1c", "s1c_b", "s1t", "s1t_b", "s2c", "s2c_b", "s2t", "s2t_b"]
    right = ["vres", "u1", "vrefp", "vrefn", "rst", "rst_b", "s2a", "vdd", "vss"]
    assert max(where[port] for port in left) < where["vcm"] < min(where[port] for port in right)
    assert where["vg"] == 0
    sides = sc_core.sides(part)
    assert (sides["MRSTN"], sides["MS2AP"], sides["MS1TN"], sides["MS2CP"]) == ("right", "right", "left", "left")


# BOOTSTRAP_SWITCH

def bootstrap_example():
    return json.loads(FULL_EXAMPLE.read_text())["blocks"]["bootstrap_switch"]


@pytest.fixture(scope="module")
def bootstrap_drawn():
    return bootstrap.build(bootstrap_example())


def test_bootstrap_switch_ports_labelled_on_metal(bootstrap_drawn):
    layout, top, info = bootstrap_drawn
    texts = {}
    for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
        index = layout.layer(tech.LAYERS["Metal4"][0], purpose)
        for shape in top.cell.shapes(index).each():
            if shape.is_text():
                texts.setdefault(shape.text.string, []).append(shape.text)
    assert sorted(texts) == sorted(bootstrap_example()["ports"])
    metal = region(layout, top.cell, "Metal4")
    for items in texts.values():
        assert len(items) == 2
        for text in items:
            assert metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
    # vss lies between the sampled path and the pump's ports
    order = list(info["ports"])
    assert order[-3:] == ["vss", "vin", "out"]


def test_bootstrap_switch_draws_every_device_once(bootstrap_drawn):
    layout, top, _ = bootstrap_drawn
    part = bootstrap_example()
    drawn = Counter((box.width(), box.height()) for box in (gate.bbox() for gate in gates(layout, top.cell).each()))
    expected = Counter()
    for device in part["devices"]:
        expected[(tech.nm(device["l"]), tech.snap(tech.nm(device["w"]) / device["nf"]))] += int(device["nf"])
    assert drawn == expected
    names = [item.name for item in layout.each_cell()]
    for device in part["devices"]:
        assert sum(name.endswith(f"_{device['name']}") for name in names) == 1, device["name"]
    mims = [polygon.bbox() for polygon in region(layout, top.cell, "MIM").each()]
    assert [(box.width(), box.height()) for box in mims] == [
        (tech.nm(capacitor["w"]), tech.nm(capacitor["l"])) for capacitor in part["capacitors"]]


def wells(layout, top, info):
    """Each NWell of the cell as (PMOS gates in it, nets of the ntap rings in it)."""
    psd = region(layout, top.cell, "pSD")
    found = []
    for well in region(layout, top.cell, "NWell").each():
        inside = db.Region(well)
        taps = (region(layout, top.cell, "Activ") & inside) - psd
        nets = {shape.net for shape in info["cell"].top.shapes
                if shape.layer == "Metal1" and not taps.overlapping(db.Region(shape.box)).is_empty()}
        found.append((len(list((gates(layout, top.cell) & inside).each())), nets))
    return sorted(found)


@pytest.mark.parametrize("with_vdd_well", [False, True])
def test_bootstrap_switch_boosted_pmos_have_their_own_well(with_vdd_well):
    part = bootstrap_example()
    boosted = sum(int(d["nf"]) for d in part["devices"] if d["model"] == tech.PMOS and d["b"] == "cbp")
    expected = [(boosted, {"cbp"})]
    if with_vdd_well:
        part["devices"].append({"name": "MVD", "model": tech.PMOS, "w": 1e-6, "l": 1.3e-7, "nf": 1,
                                "d": "cbp", "g": "g", "s": "vdd", "b": "vdd"})
        expected.insert(0, (1, {"vdd"}))
    layout, top, info = bootstrap.build(part)
    assert boosted == 3
    assert wells(layout, top, info) == expected


def test_bootstrap_switch_keeps_gate_and_boost_off_the_sampled_path(bootstrap_drawn):
    _, _, info = bootstrap_drawn
    grid = info["router"]

    def wires(net):
        found = {}
        for route in grid.routes[net]:
            for shape in grid.shapes_of(route):
                found.setdefault(shape.layer, db.Region()).insert(shape.box)
        return found
    for noisy in ("g", "cbp"):
        for quiet in bootstrap.SAMPLED:
            near, other = wires(noisy), wires(quiet)
            run = sum((near[layer].merged().sized(2 * tech.PITCH) & other[layer]).area() / tech.WIRE
                      for layer in near if layer in other)
            assert run <= 1000, f"{noisy} runs {run:.0f} nm beside {quiet}"


@pytest.mark.parametrize("key", ["ports", "devices", "capacitors"])
def test_bootstrap_switch_record_missing_key(key):
    part = bootstrap_example()
    del part[key]
    with pytest.raises(ValueError, match=f"blocks.bootstrap_switch.{key} is missing"):
        bootstrap.build(part)


@pytest.mark.parametrize("kind, name, key", [("devices", "MTOP", "b"), ("capacitors", "CB", "plus")])
def test_bootstrap_switch_item_missing_key(kind, name, key):
    part = bootstrap_example()
    del next(item for item in part[kind] if item["name"] == name)[key]
    with pytest.raises(ValueError, match=f"{name} has no {key}"):
        bootstrap.build(part)


def test_bootstrap_switch_needs_the_sampled_ports():
    part = bootstrap_example()
    part["ports"].remove("out")
    with pytest.raises(ValueError, match="ports has no out"):
        bootstrap.build(part)
