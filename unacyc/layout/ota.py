import klayout.db as db

from unacyc.layout import devices, placer, tech
from unacyc.layout.cell import Cell, check_part, pack_rows
from unacyc.layout.tech import nm

CELL = "ota"
SUBSTRATE = "vss"


def build(part, layout=None):
    """Draws the OTA of its part of the sizing record. Returns (layout, top block, information about the drawing)."""
    check_part(CELL, part, SUBSTRATE)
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
