import klayout.db as db

from unacyc.layout import cell, devices, placer, tech
from unacyc.layout.cell import BLOCK_GAP, Cell, pack_rows
from unacyc.layout.tech import nm

CELL = "bootstrap_switch"
SUBSTRATE = "vss"
SAMPLED = ("vin", "out")  # the sampled path


def check_part(part):
    cell.check_part(CELL, part, SUBSTRATE)
    missing = [port for port in SAMPLED if port not in part["ports"]]
    if missing:
        raise ValueError(f"sizing record: blocks.{CELL}.ports has no {', '.join(missing)}")
    return part


def build(part, layout=None):
    """Draws the bootstrapped switch of its part of the sizing record.

    Returns (layout, top block, information about the drawing).
    """
    check_part(part)
    cell = Cell(layout or db.Layout(), CELL)
    layout = cell.layout
    pitch = cell.pitch

    # GROUPS
    pmos = [d for d in part["devices"] if d["model"] == tech.PMOS]
    nmos = [d for d in part["devices"] if d["model"] == tech.NMOS]
    sampling = [d for d in nmos if set(SAMPLED) & {d["d"], d["s"]}]
    pump = [d for d in nmos if d not in sampling]

    blocks = []
    for index, chosen in enumerate(pack_rows(pump)):
        blocks.append(placer.row(layout, f"{CELL}_nrow{index}", chosen, "ptap", SUBSTRATE, pitch))
    for bulk in sorted({d["b"] for d in pmos}):
        for chosen in pack_rows([d for d in pmos if d["b"] == bulk]):
            blocks.append(placer.row(layout, f"{CELL}_prow{len(blocks)}", chosen, "ntap", bulk, pitch))
    switches = [placer.row(layout, f"{CELL}_srow{index}", chosen, "ptap", SUBSTRATE, pitch)
                for index, chosen in enumerate(pack_rows(sampling))]

    # FLOORPLAN
    # The pump's rows are stacked and Cb sits beside them. The rows of the devices on vin
    # and out go above Cb, in the corner under their ports, so that the gate node enters
    # them from the pump's side and the boosted node stays below.
    placed = [cell.stack(block) for block in blocks]
    caps = []
    for capacitor in part["capacitors"]:
        block = devices.mim(layout, f"{CELL}_{capacitor['name']}", nm(capacitor["w"]), nm(capacitor["l"]),
                            capacitor["plus"], capacitor["minus"], pitch)
        caps.append(cell.place_beside(block))
    y = max((item.bbox().top for item in caps), default=cell.extent().bottom) + BLOCK_GAP
    left = min((item.bbox().left for item in caps), default=cell.extent().right + BLOCK_GAP)
    for block in switches:
        height = block.bbox().height()
        beside = [item.bbox().right for item in placed if item.bbox().top > y and item.bbox().bottom < y + height]
        x = max([left] + [right + BLOCK_GAP for right in beside])
        placed.append(cell.place(block, x, y))
        y = placed[-1].bbox().top + BLOCK_GAP
    ports = cell.add_ports(port_order(part["ports"]), spread=True)

    # ROUTING
    # vin and out go first, so that they take the straight tracks down from their ports
    nets = cell.collect()
    supplies = sorted({SUBSTRATE} | {d["b"] for d in pmos})
    sampled = [net for net in SAMPLED if net in nets]
    rest = cell.by_span(net for net in nets if net not in supplies and net not in sampled)
    order = sampled + rest + [net for net in supplies if net in nets]
    _, grid = cell.route(order)
    cell.label_ports()

    info = {
        "cell": cell, "blocks": placed, "caps": caps, "ports": ports, "router": grid, "nets": nets, "order": order,
    }
    return layout, cell.top, info


def port_order(ports):
    """The controls and vdd at the left end, over the pump, and vin and out at the right end, over their row.

    vss lies between the two groups, so that the routes from the pump's ports, which run
    next to the gate node and the boosted node, keep away from vin and out.
    """
    last = [port for port in (SUBSTRATE,) + SAMPLED if port in ports]
    return [port for port in ports if port not in last] + last


def write_bootstrap_switch(part, gds_path):
    """Draws the bootstrapped switch into a GDS file. Returns the cell's bounding box in um."""
    _, _, info = build(part)
    return info["cell"].write(gds_path)
