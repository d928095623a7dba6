import json
from pathlib import Path

import klayout.db as db
import pytest

from unacyc.layout import build_all, cell, devices, ota, placer, router, tech, write_ota

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "ota_record_example.json"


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


def test_build_all_writes_ota(tmp_path):
    build_all(EXAMPLE, tmp_path)
    assert (tmp_path / "ota.gds").is_file()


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


@pytest.mark.parametrize("record, message", [
    ({"ota": {}}, "no blocks"),
    ({"blocks": {"sc_core": {}}}, "no block ota"),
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
