import itertools
from dataclasses import dataclass

import klayout.db as db

from unacyc.layout import devices, tech
from unacyc.layout.tech import nm, snap_down, snap_up

RING_MARGIN = 1200       # device box to ring centre line
DEVICE_GAP = 1200        # between neighbouring devices in a row


@dataclass
class Unit:
    device: str          # record name of the device this unit belongs to
    fingers: int
    d: str
    g: str
    s: str


def unit_pattern(units_per_row):
    """The upper row of a common-centroid pair; the lower row has the two devices exchanged."""
    if units_per_row == 2:
        return "ABBA"
    if units_per_row == 1:
        return "AB"
    raise ValueError(f"no common-centroid pattern with {units_per_row} units of each device in a row")


def check_pair(first, second):
    for key in ("model", "w", "l", "nf", "s", "b"):
        if first[key] != second[key]:
            raise ValueError(f"pair {first['name']}/{second['name']}: {key} differs ({first[key]} and {second[key]})")
    if first["d"] == second["d"] or first["g"] == second["g"]:
        raise ValueError(f"pair {first['name']}/{second['name']}: drains and gates must be distinct nets")


def chain(units):
    """Orient each unit so that neighbouring units share a diffusion of one net.

    Returns the finger list and the diffusion nets of one continuous strip, or raises ValueError.
    """
    def ends(unit, flipped):
        if unit.fingers % 2 == 0:
            return [(unit.s, unit.s)]
        return [(unit.d, unit.s)] if flipped else [(unit.s, unit.d)]

    for flips in itertools.product((False, True), repeat=len(units)):
        pairs = [ends(unit, flip)[0] for unit, flip in zip(units, flips)]
        if all(pairs[i][1] == pairs[i + 1][0] for i in range(len(pairs) - 1)):
            break
    else:
        raise ValueError("units cannot share their diffusions in this order")

    fingers, diffusions = [], [pairs[0][0]]
    for unit, (left, right) in zip(units, pairs):
        nets = [left]
        for k in range(unit.fingers):
            nets.append(unit.d if nets[-1] == unit.s else unit.s)
        if nets[-1] != right:
            raise ValueError(f"unit of {unit.device} does not end on {right}")
        fingers.extend(devices.Finger(unit.g) for _ in range(unit.fingers))
        diffusions.extend(nets[1:])
    return fingers, diffusions


def with_dummies(fingers, diffusions):
    """One tied dummy finger more at each end of a strip."""
    fingers = [devices.Finger(diffusions[0], tie=True)] + list(fingers) + [devices.Finger(diffusions[-1], tie=True)]
    return fingers, [diffusions[0]] + list(diffusions) + [diffusions[-1]]


def pair(layout, name, first, second, substrate="vss", dummies=True, pitch=tech.PITCH):
    """A matched pair in two rows, ABBA over BAAB, with tied dummies at both ends of each row.

    The lower row is the upper one mirrored about the horizontal axis with the two devices
    exchanged, and each row is symmetric about the vertical axis, so that a route of one
    device's net turned by 180 degrees about the centre reaches the other's pins. Both rows sit
    in a substrate tie ring.
    """
    check_pair(first, second)
    if first["model"] != tech.NMOS:
        raise ValueError(f"pair {name}: only an NMOS pair in a substrate ring is drawn")
    if first["b"] != substrate:
        raise ValueError(f"pair {name}: bulk {first['b']} is not the substrate net {substrate}")
    nf = int(first["nf"])
    if nf % 4 == 0:
        per_row = 2
    elif nf % 2 == 0:
        per_row = 1
    else:
        raise ValueError(f"pair {name}: nf = {nf} does not split into units over two rows")
    unit_fingers = nf // (2 * per_row)
    wf = tech.snap(nm(first["w"]) / nf)
    top_pattern = unit_pattern(per_row)

    def row_units(pattern, records):
        return [Unit(records[c]["name"], unit_fingers, records[c]["d"], records[c]["g"], records[c]["s"]) for c in pattern]

    records = {"A": first, "B": second}
    swapped = {"A": second, "B": first}
    # the lower row is ABBA with the devices exchanged, that is BAAB
    top_fingers, top_diffusions = chain(row_units(top_pattern, records))
    bottom_fingers, bottom_diffusions = chain(row_units(top_pattern, swapped))
    if dummies:
        top_fingers, top_diffusions = with_dummies(top_fingers, top_diffusions)
        bottom_fingers, bottom_diffusions = with_dummies(bottom_fingers, bottom_diffusions)
    source = first["s"]
    top_order = [source, first["d"], second["d"]]
    bottom_order = [source, second["d"], first["d"]]
    l = nm(first["l"])
    upper = devices.mos_strip(layout, f"{name}_upper", first["model"], l, wf, top_fingers, top_diffusions,
                              top_order, [first["g"], second["g"]], pitch)
    lower = devices.mos_strip(layout, f"{name}_lower", first["model"], l, wf, bottom_fingers, bottom_diffusions,
                              bottom_order, [second["g"], first["g"]], pitch)

    # rows: strap rows face the axis, one free grid row on the axis
    block = devices.Block(layout, name)
    height = upper.bbox().top
    width = upper.bbox().right
    ring_x0 = snap_down(-RING_MARGIN, pitch)
    ring_x1 = snap_up(width + RING_MARGIN, pitch)
    shift = tech.snap(((ring_x1 - ring_x0) - width) / 2 + ring_x0)
    half = pitch + snap_up(height + RING_MARGIN, pitch)
    axis_row = half
    upper_trans = db.Trans(0, False, shift, axis_row + pitch)
    lower_trans = db.Trans(0, True, shift, axis_row - pitch)
    tie = devices.ring(layout, f"{name}_ring", ring_x1 - ring_x0, 2 * half, "ptap", substrate, pitch)
    ring_trans = db.Trans(ring_x0, axis_row - half)
    devices.place(block, tie, ring_trans)
    for placed in (devices.place(block, upper, upper_trans), devices.place(block, lower, lower_trans)):
        block.pins.extend(placed.pins())
    block.pins.extend(devices.Placed(tie, ring_trans).pins())

    block.axis = axis_row
    block.center = db.Point((ring_x0 + ring_x1) // 2, axis_row)
    block.mirror_nets = {first["d"]: second["d"], first["g"]: second["g"], source: source}
    block.rows = {"upper": (upper, upper_trans), "lower": (lower, lower_trans)}
    block.units = {"A": first["name"], "B": second["name"], "per_row": per_row, "unit_fingers": unit_fingers}
    return block


def row(layout, name, records, kind, tie_net, pitch=tech.PITCH, dummies=False):
    """Devices side by side with their strap rows aligned, inside one tie ring."""
    block = devices.Block(layout, name)
    drawn = []
    for record in records:
        drawn.append(devices.mos(
            layout, f"{name}_{record['name']}", record["model"], nm(record["w"]), nm(record["l"]), int(record["nf"]),
            record["d"], record["g"], record["s"], dummies=dummies, pitch=pitch))
    height = max(device.bbox().top for device in drawn)
    bottom = min(device.bbox().bottom for device in drawn)
    x = 0
    places = []
    for device in drawn:
        box = device.bbox()
        trans = db.Trans(x - box.left, 0)
        places.append(devices.place(block, device, trans))
        x += box.width() + DEVICE_GAP
    width = x - DEVICE_GAP
    ring_x0 = snap_down(-RING_MARGIN, pitch)
    ring_y0 = snap_down(bottom - RING_MARGIN, pitch)
    ring_x1 = snap_up(width + RING_MARGIN, pitch)
    ring_y1 = snap_up(height + RING_MARGIN, pitch)
    tie = devices.ring(layout, f"{name}_ring", ring_x1 - ring_x0, ring_y1 - ring_y0, kind, tie_net, pitch)
    ring_trans = db.Trans(ring_x0, ring_y0)
    devices.place(block, tie, ring_trans)
    for placed in places:
        block.pins.extend(placed.pins())
    block.pins.extend(devices.Placed(tie, ring_trans).pins())
    block.placed = places
    return block
