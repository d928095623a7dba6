from pathlib import Path

import klayout.db as db

from unacyc.layout import devices, placer, router, tech
from unacyc.layout.tech import nm, snap_up

CELL = "ota"
SUBSTRATE = "vss"
ROW_LIMIT = 36000        # widest row of unmatched devices, nm
BLOCK_GAP = 3 * tech.PITCH
PORT_GAP = 3 * tech.PITCH


def ota_part(record):
    part = record.get("ota", record)
    for key in ("ports", "devices", "capacitors"):
        if key not in part:
            raise ValueError(f"sizing record: ota.{key} is missing")
    names = [item["name"] for item in part["devices"] + part["capacitors"]]
    if len(set(names)) != len(names):
        raise ValueError("sizing record: ota has duplicate device names")
    for device in part["devices"]:
        for key in ("name", "model", "w", "l", "nf", "d", "g", "s", "b"):
            if key not in device:
                raise ValueError(f"sizing record: ota device {device.get('name', '?')} has no {key}")
        if device["model"] not in (tech.NMOS, tech.PMOS):
            raise ValueError(f"sizing record: ota device {device['name']} has unknown model {device['model']}")
        if device["model"] == tech.NMOS and device["b"] != SUBSTRATE:
            raise ValueError(f"sizing record: NMOS {device['name']} has bulk {device['b']}, only {SUBSTRATE} is drawn")
    for capacitor in part["capacitors"]:
        if capacitor.get("model") != tech.MIM_MODEL:
            raise ValueError(f"sizing record: ota capacitor {capacitor.get('name', '?')} is not a {tech.MIM_MODEL}")
    return part


def estimated_width(device):
    return int(device["nf"]) * devices.finger_pitch(nm(device["l"])) + 2 * tech.ACT_EXT


def pack_rows(records, limit=ROW_LIMIT):
    """Greedy rows of devices no wider than limit, widest devices first."""
    rows = []
    for device in sorted(records, key=lambda d: (-estimated_width(d), d["name"])):
        width = estimated_width(device)
        for row in rows:
            if row["width"] + placer.DEVICE_GAP + width <= limit:
                row["devices"].append(device)
                row["width"] += placer.DEVICE_GAP + width
                break
        else:
            rows.append({"devices": [device], "width": width})
    for row in rows:
        row["devices"].sort(key=lambda d: d["name"])
    return [row["devices"] for row in rows]


def build(record, layout=None):
    """Draws the OTA and returns (layout, top block, information about the drawing)."""
    part = ota_part(record)
    layout = layout or db.Layout()
    layout.dbu = tech.DBU
    top = devices.Block(layout, CELL)
    pitch = tech.PITCH

    # GROUPS
    matched = [d for d in part["devices"] if d.get("group") == "pair"]
    if len(matched) != 2:
        raise ValueError(f"sizing record: group pair holds {len(matched)} devices, not 2")
    others = [d for d in part["devices"] if d.get("group") != "pair"]
    pmos = [d for d in others if d["model"] == tech.PMOS]
    nmos = [d for d in others if d["model"] == tech.NMOS]

    blocks = []
    for bulk in sorted({d["b"] for d in pmos}):
        for chosen in pack_rows([d for d in pmos if d["b"] == bulk]):
            blocks.append(placer.row(layout, f"{CELL}_prow{len(blocks)}", chosen, "ntap", bulk, pitch))
    for index, devices_in_row in enumerate(pack_rows(nmos)):
        blocks.append(placer.row(layout, f"{CELL}_nrow{index}", devices_in_row, "ptap", SUBSTRATE, pitch))
    pair = placer.pair(layout, f"{CELL}_pair", matched[0], matched[1], SUBSTRATE, pitch=pitch)
    blocks.append(pair)

    # FLOORPLAN: blocks stacked downwards on one left edge, capacitors beside the narrow ones
    y = 0
    placed = []
    for block in blocks:
        box = block.bbox()
        trans = db.Trans(tech.snap_down(-box.left, pitch), tech.snap_down(y - box.top, pitch))
        placed.append(devices.place(top, block, trans))
        y = (trans * box).bottom - BLOCK_GAP
    stack = db.Box()
    for item in placed:
        stack += item.bbox()

    caps = []
    bottom = stack.bottom + tech.MIM_M5_ENC
    for capacitor in part["capacitors"]:
        block = devices.mim(layout, f"{CELL}_{capacitor['name']}", nm(capacitor["w"]), nm(capacitor["l"]),
                            capacitor["plus"], capacitor["minus"], pitch)
        y = snap_up(bottom, pitch)
        span = block.bbox().enlarged(BLOCK_GAP, BLOCK_GAP).moved(0, y)
        beside = [item.bbox().right for item in placed
                  if item.bbox().top > span.bottom and item.bbox().bottom < span.top]
        x = snap_up(max(beside, default=stack.left) + BLOCK_GAP - block.bbox().left, pitch)
        caps.append(devices.place(top, block, db.Trans(x, y)))
        bottom = caps[-1].bbox().top + BLOCK_GAP + tech.MIM_M5_ENC
    extent = stack
    for item in caps:
        extent += item.bbox()

    # PORTS on Metal4 above the blocks
    port_y = snap_up(extent.top + PORT_GAP, pitch)
    port_x = snap_up(extent.left, pitch)
    ports = {}
    for index, port in enumerate(_port_order(part["ports"])):
        box = devices.centered(port_x + index * 2 * pitch, port_y, tech.PAD, tech.PAD)
        ports[port] = devices.NetShape("Metal4", box, port)

    # ROUTING
    nets = {}
    local = {}
    pair_placed = placed[blocks.index(pair)]
    matched_nets = set(pair.mirror_nets) | set(pair.mirror_nets.values())
    for item in placed + caps:
        for pin in item.pins():
            nets.setdefault(pin.net, []).append(pin)
            if item is pair_placed and pin.net in matched_nets:
                local.setdefault(pin.net, []).append(pin)
    for port, pin in ports.items():
        nets.setdefault(port, []).append(pin)
        top.box("Metal4", pin.box, port)
    unconnected = [net for net, pins in nets.items() if len(pins) < 2 and net not in ports]
    if unconnected:
        raise ValueError(f"sizing record: ota nets with a single terminal: {', '.join(sorted(unconnected))}")
    area = extent
    for pin in ports.values():
        area += pin.box
    area = area.enlarged(3 * pitch, 3 * pitch)
    center = pair_placed.trans * pair.center
    mirrors = {net: twin for net, twin in pair.mirror_nets.items() if net != twin}
    local_order = list(mirrors) + list(mirrors.values()) + [net for net in pair.mirror_nets if net not in mirrors]
    local = {net: local[net] for net in local_order if net in local}
    supplies = sorted({SUBSTRATE} | {d["b"] for d in pmos})
    rest = [net for net in nets if net not in local and net not in supplies]
    rest.sort(key=lambda net: (_span(nets[net]), net))
    order = [net for net in list(local) + rest + supplies if net in nets]
    # only the pair's own nets and the substrate cross the matched pair
    keepout = [(pair_placed.bbox(), matched_nets | {SUBSTRATE})]
    wires, grid = router.route_all(area, list(top.shapes), nets, order, local=local, mirrors=mirrors,
                                   center=center, reserved=keepout, pitch=pitch)
    for shape in wires:
        top.box(shape.layer, shape.box, shape.net)

    # LABELS
    for port, pin in ports.items():
        top.label("Metal4", pin.box, port)

    info = {
        "pair": pair, "pair_placed": pair_placed, "blocks": placed, "caps": caps, "ports": ports,
        "router": grid, "nets": nets, "order": order,
    }
    return layout, top, info


def _port_order(ports):
    """The inverting input at one end and the output at the other, supplies between.

    A fraction of a femtofarad from inn to out closes a local loop inside
    the amplifier, which the loop probe at the output sees as lost gain.
    """
    first = [port for port in ("inn", "inp", "vss", "ibias", "vdd") if port in ports]
    last = [port for port in ports if port not in first]
    return first + last


def _span(pins):
    box = db.Box()
    for pin in pins:
        box += pin.box
    return box.width() + box.height()


def write_ota(record, gds_path):
    """Draws the OTA of a sizing record into a GDS file. Returns the cell's bounding box in um."""
    layout, top, _ = build(record)
    path = Path(gds_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top.cell.dbbox()
