import klayout.db as db

from unacyc.layout import cell, devices, placer, tech
from unacyc.layout.cell import Cell
from unacyc.layout.tech import nm

CELL = "ota"
SUBSTRATE = "vss"
ROW_LIMIT = 36000        # widest row of unmatched devices, nm


def check_part(part):
    for key in ("ports", "devices", "capacitors"):
        if key not in part:
            raise ValueError(f"sizing record: blocks.ota.{key} is missing")
    names = [item["name"] for item in part["devices"] + part["capacitors"]]
    if len(set(names)) != len(names):
        raise ValueError("sizing record: ota has duplicate device names")
    cell.check_devices("ota", part["devices"], SUBSTRATE)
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


def build(part, layout=None):
    """Draws the OTA of its part of the sizing record. Returns (layout, top block, information about the drawing)."""
    check_part(part)
    cell = Cell(layout or db.Layout(), CELL)
    layout = cell.layout
    pitch = cell.pitch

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

    # FLOORPLAN
    placed = [cell.stack(block) for block in blocks]
    caps = []
    for capacitor in part["capacitors"]:
        block = devices.mim(layout, f"{CELL}_{capacitor['name']}", nm(capacitor["w"]), nm(capacitor["l"]),
                            capacitor["plus"], capacitor["minus"], pitch)
        caps.append(cell.place_beside(block))
    ports = cell.add_ports(_port_order(part["ports"]))

    # ROUTING
    pair_placed = placed[blocks.index(pair)]
    cell.match(pair_placed, crossing={SUBSTRATE})  # only the pair's own nets and the substrate cross it
    nets = cell.collect()
    local = cell.local_nets()
    supplies = sorted({SUBSTRATE} | {d["b"] for d in pmos})
    rest = cell.by_span(net for net in nets if net not in local and net not in supplies)
    order = [net for net in local + rest + supplies if net in nets]
    _, grid = cell.route(order)
    cell.label_ports()

    info = {
        "cell": cell, "pair": pair, "pair_placed": pair_placed, "blocks": placed, "caps": caps, "ports": ports,
        "router": grid, "nets": nets, "order": order,
    }
    return layout, cell.top, info


def _port_order(ports):
    """The inverting input at one end and the output at the other, supplies between.

    A fraction of a femtofarad from inn to out closes a local loop inside
    the amplifier, which the loop probe at the output sees as lost gain.
    """
    first = [port for port in ("inn", "inp", "vss", "ibias", "vdd") if port in ports]
    last = [port for port in ports if port not in first]
    return first + last


def write_ota(part, gds_path):
    """Draws the OTA into a GDS file. Returns the cell's bounding box in um."""
    _, _, info = build(part)
    return info["cell"].write(gds_path)
