from collections import Counter

import klayout.db as db

from unacyc.layout import cell, devices, placer, tech
from unacyc.layout.cell import BLOCK_GAP, Cell
from unacyc.layout.tech import nm, snap_down, snap_up

CELL = "sc_core"
SUBSTRATE = "vss"
LETTERS = "ABC"          # the record's capacitors, in their order
DUMMY = "D"
PLUS, MINUS = "plus", "minus"  # net names inside the shared unit cell
BUS_CLEARANCE = 1        # free grid lines between the substrate shield and the buses


def pattern():
    """Sites of the capacitor array, top row first: A, B and C are units of the record's capacitors, D a dummy."""
    return [
        "DDDDDD",
        "DBCACD",
        "DABBAD",
        "DCACBD",
        "DDDDDD",
    ]


# RECORD

def check_part(part):
    cell.check_part(CELL, part, SUBSTRATE, capacitor_keys=("name", "model", "w", "l", "m", "plus", "minus"))
    check_capacitors(part["capacitors"], pattern())
    return part


def check_capacitors(capacitors, rows):
    """One unit size for every capacitor, a full ring of dummies, and each capacitor's m units on its letter's sites."""
    if len(capacitors) != len(LETTERS):
        raise ValueError(f"sizing record: sc_core has {len(capacitors)} capacitors, the array holds {len(LETTERS)}")
    first = capacitors[0]
    for capacitor in capacitors[1:]:
        for key in ("w", "l"):
            if nm(capacitor[key]) != nm(first[key]):
                raise ValueError(f"sizing record: capacitors {first['name']} and {capacitor['name']} differ in {key} "
                                 f"({first[key]} and {capacitor[key]}), the array holds one unit size")
    if not rows or len({len(row) for row in rows}) != 1:
        raise ValueError("capacitor array: its rows are missing or differ in length")
    sites = Counter("".join(rows))
    unknown = sorted(set(sites) - set(LETTERS + DUMMY))
    if unknown:
        raise ValueError(f"capacitor array: unknown site letters {', '.join(unknown)}")
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            if letter != DUMMY and (r in (0, last_row) or c in (0, last_column)):
                raise ValueError(f"capacitor array: site {letter} at row {r}, column {c} is on the dummy ring")
    for letter, capacitor in zip(LETTERS, capacitors):
        if int(capacitor["m"]) != sites[letter]:
            raise ValueError(f"sizing record: capacitor {capacitor['name']} has m = {capacitor['m']}, "
                             f"the array holds {sites[letter]} units of it")


# CAPACITOR ARRAY

class UnitShape:
    """Where the parts of the shared unit cell lie, in its own coordinates."""

    def __init__(self, unit):
        self.w, self.l = unit.w, unit.l
        self.plate = db.Box(0, 0, unit.w, unit.l).enlarged(tech.MIM_M5_ENC, tech.MIM_M5_ENC)
        self.island = _bbox(s for s in unit.shapes if s.layer == "Metal5" and s.net == PLUS)
        self.metal5 = _bbox(s for s in unit.shapes if s.layer == "Metal5")
        self.top_metal = _bbox(s for s in unit.shapes if s.layer == "TopMetal1")
        pins = {pin.net: pin.box.center() for pin in unit.pins}
        self.top_x, self.bottom_x, self.pin_y = pins[PLUS].x, pins[MINUS].x, pins[PLUS].y


def _bbox(shapes):
    box = db.Box()
    for shape in shapes:
        box += shape.box
    return box


def _lines(low, high, pitch):
    """Grid lines strictly between low and high on which a wire keeps off both."""
    first = snap_up(low + tech.WIRE // 2 + 1, pitch)
    last = snap_down(high - tech.WIRE // 2 - 1, pitch)
    return list(range(first, last + 1, pitch)) if last >= first else []


def mirrored(column):
    """Odd columns are mirrored, so that top plates face top plates and bottom plates face bottom plates."""
    return column % 2 == 1


def unit_trans(shape, column, x, y):
    """Placement of a unit whose MIM has its lower left corner at (x, y)."""
    if mirrored(column):
        return db.Trans(db.Trans.M90, x + shape.w, y)
    return db.Trans(x, y)


def column_positions(shape, columns, tracks, pitch):
    """Left MIM edges of the columns.

    The top plate leads of a plain column and of the mirrored one to its right end in the
    gap between them, and their TopMetal1 pads keep TM1.b apart. Between a mirrored column
    and the next, the bottom plate pins face each other. Every gap has tracks free grid
    lines between the pins of a row, and every pin lies on the grid.
    """
    xs = [0]
    for column in range(columns - 1):
        x = xs[-1]
        if not mirrored(column):
            residue = shape.top_x - shape.w
            left_pin, left_reach = x + shape.top_x, x + shape.top_metal.right

            def fits(right):
                right_pin = right + shape.w - shape.top_x
                reach = right + shape.w - shape.top_metal.right
                return reach - left_reach >= tech.TM1_S and (right_pin - left_pin) // pitch - 1 >= tracks
        else:
            residue = 0
            left_pin, left_reach = x + shape.w - shape.bottom_x, x + shape.w - shape.metal5.left

            def fits(right):
                right_pin = right + shape.bottom_x
                reach = right + shape.metal5.left
                return reach - left_reach >= devices.MIM_PLATE_S and (right_pin - left_pin) // pitch - 1 >= tracks
        low = x + shape.w + tech.MIM_S
        right = low + (residue - low) % pitch
        while not fits(right):
            right += pitch
        xs.append(right)
    return xs


def row_positions(shape, count, tracks, pitch):
    """Bottom MIM edges of count rows, top row first.

    The gap under the top row of dummies and the gap over the bottom one hold tracks grid
    lines, and the others only keep the plates apart.
    """
    ys = [0]
    for gap in range(count - 1):
        step = snap_up(max(shape.plate.height() + devices.MIM_PLATE_S, shape.top_metal.height() + tech.TM1_S), pitch)
        if gap in (0, count - 2):
            while len(_lines(shape.plate.top, step + shape.plate.bottom, pitch)) < tracks:
                step += pitch
        ys.append(ys[-1] + step)
    return [ys[-1] - y for y in ys]


def capacitor_array(layout, name, capacitors, rows, substrate=SUBSTRATE, first=(), exits=None, pitch=tech.PITCH):
    """Units of one shared cap_cmim cell on the sites of rows, wired inside a substrate tie ring.

    Top plates are led into the gaps right of even columns and bottom plates into the
    others. In each gap a vertical Metal3 trunk for each net joins its pins. Top plate
    trunks rise to buses under the top row of dummies, and bottom plate trunks sink to
    buses over the bottom row, so that no wire of a top plate runs beside one of a
    bottom plate. A substrate shield runs between the buses and the inner units, a free
    grid line away from the buses. The nets in first get the buses nearest the units,
    alone on Metal4, and the others run on Metal2. A bus leaves the array on each side
    ("left", "right") whose set in exits holds its net, and on the left without exits.
    A dummy has both plates tied together, and the dummies are joined on Metal5 and tied
    to the ring at the array's corners.
    """
    check_capacitors(capacitors, rows)
    unit = devices.mim_unit(layout, f"{name}_unit", nm(capacitors[0]["w"]), nm(capacitors[0]["l"]), PLUS, MINUS, pitch)
    shape = UnitShape(unit)
    plate = shape.plate
    tracks = len(capacitors)
    xs = column_positions(shape, len(rows[0]), tracks, pitch)
    ys = row_positions(shape, len(rows), tracks + 1 + BUS_CLEARANCE, pitch)
    letters = dict(zip(LETTERS, capacitors))
    last = len(rows[0]) - 1

    # UNITS
    block = devices.Block(layout, name)
    block.sites = {}
    pins = {"top": [], "bottom": []}  # (gap, x, y, net, row)
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            trans = unit_trans(shape, c, xs[c], ys[r])
            if letter == DUMMY:
                nets = {PLUS: substrate, MINUS: substrate}
            else:
                nets = {PLUS: letters[letter]["plus"], MINUS: letters[letter]["minus"]}
            devices.place_renamed(block, unit, trans, nets)
            block.sites[(r, c)] = (letter, trans)
            if letter == DUMMY:
                continue
            y = ys[r] + shape.pin_y
            top = trans * db.Point(shape.top_x, shape.pin_y)
            bottom = trans * db.Point(shape.bottom_x, shape.pin_y)
            pins["top"].append((c - 1 if mirrored(c) else c, top.x, y, nets[PLUS], r))
            pins["bottom"].append((c if mirrored(c) else c - 1, bottom.x, y, nets[MINUS], r))
    inner = block.bbox()

    # BUSES
    buses = {}
    top_lines = _lines(ys[1] + plate.top, ys[0] + plate.bottom, pitch)
    bottom_lines = _lines(ys[-1] + plate.top, ys[-2] + plate.bottom, pitch)[::-1]
    for lines, side in ((top_lines, "plus"), (bottom_lines, "minus")):
        nets = sorted({capacitor[side] for capacitor in capacitors}, key=lambda net: (net not in first, net))
        for index, net in enumerate(nets):
            buses[net] = (lines[index + 1 + BUS_CLEARANCE], "Metal4" if index == 0 and net in first else "Metal2")
        ends = [(block.sites[(0, c)][1] * plate).center().x for c in (0, last)]
        _wire(block, "Metal4", db.Point(ends[0], lines[0]), db.Point(ends[1], lines[0]), substrate)
        for x in ends:
            devices.via_stack(block, x, lines[0], "Metal4", "Metal5", substrate)

    # TRUNKS
    trunks = {net: [] for net in buses}
    for kind, pin_x in (("top", shape.top_x), ("bottom", shape.bottom_x)):
        for gap in sorted({pin[0] for pin in pins[kind]}):
            here = [pin for pin in pins[kind] if pin[0] == gap]
            ends = [(unit_trans(shape, c, xs[c], 0) * db.Point(pin_x, 0)).x for c in (gap, gap + 1)]
            for net, x in _gap_wiring(block, here, ends, buses, pitch).items():
                trunks[net].append(x)

    # EXITS
    ring_x0 = snap_down(inner.left - placer.RING_MARGIN, pitch)
    ring_y0 = snap_down(inner.bottom - placer.RING_MARGIN, pitch)
    ring_x1 = snap_up(inner.right + placer.RING_MARGIN, pitch)
    ring_y1 = snap_up(inner.top + placer.RING_MARGIN, pitch)
    exits = exits or {"left": set(buses)}
    unused = sorted(net for net in buses if not any(net in exits.get(side, ()) for side in ("left", "right")))
    if unused:
        raise ValueError(f"capacitor array: no exit for {', '.join(unused)}")
    wire = tech.WIRE // 2
    for net, (y, layer) in buses.items():
        span = list(trunks[net])
        if net in exits.get("left", ()):
            span.append(ring_x0)
            block.pins.append(devices.NetShape(layer, db.Box(ring_x0 - wire, y - wire, inner.left, y + wire), net))
        if net in exits.get("right", ()):
            span.append(ring_x1)
            block.pins.append(devices.NetShape(layer, db.Box(inner.right, y - wire, ring_x1 + wire, y + wire), net))
        _wire(block, layer, db.Point(min(span), y), db.Point(max(span), y), net)

    # DUMMIES
    dummies = {site for site, (letter, _) in block.sites.items() if letter == DUMMY}
    for r, c in sorted(dummies):
        trans = block.sites[(r, c)][1]
        own, island = trans * plate, trans * shape.island
        if island.left >= own.right:
            block.box("Metal5", db.Box(own.right, island.bottom, island.right, island.top), substrate)
        else:
            block.box("Metal5", db.Box(island.left, island.bottom, own.left, island.top), substrate)
        if (r, c + 1) in dummies:
            right = block.sites[(r, c + 1)][1] * plate
            block.box("Metal5", db.Box(own.right, island.bottom, right.left, island.top), substrate)
        if (r + 1, c) in dummies:
            below = block.sites[(r + 1, c)][1] * plate
            block.box("Metal5", db.Box(own.left, below.top, own.right, own.bottom), substrate)

    # SUBSTRATE TIE RING
    tie = devices.ring(layout, f"{name}_ring", ring_x1 - ring_x0, ring_y1 - ring_y0, "ptap", substrate, pitch)
    ring_trans = db.Trans(ring_x0, ring_y0)
    devices.place(block, tie, ring_trans)
    block.pins.extend(devices.Placed(tie, ring_trans).pins())
    half = tech.PAD // 2
    for r in (0, len(rows) - 1):
        for c, x_ring in ((0, ring_x0), (last, ring_x1)):
            metal = block.sites[(r, c)][1] * shape.metal5
            y = ys[r] + shape.pin_y
            x_in = metal.left + tech.PAD if c == 0 else metal.right - tech.PAD
            low, high = sorted((x_ring, x_in))
            block.box("Metal5", db.Box(low - half, y - half, high + half, y + half), substrate)
            devices.via_stack(block, x_ring, y, "Metal1", "Metal5", substrate)

    block.joined = set(buses)
    block.unit = unit
    block.inner = inner
    block.buses = buses
    block.letters = {letter: capacitor["name"] for letter, capacitor in letters.items()}
    return block


def _wire(block, layer, a, b, net):
    half = tech.WIRE // 2
    box = db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)
    block.box(layer, box, net)


def _via(block, x, y, lower, net):
    """A via from metal lower to the metal above, with landing pads on both."""
    upper = tech.METALS[tech.METALS.index(lower) + 1]
    for metal in (lower, upper):
        block.box(metal, devices.centered(x, y, tech.PAD, tech.PAD), net)
    block.box(tech.VIAS[lower], devices.centered(x, y, tech.VN, tech.VN), net)


def _gap_wiring(block, pins, ends, buses, pitch):
    """The trunks of one gap between two columns, with their pins' stubs. Returns the x of each net's trunk.

    ends holds the x of the pins of the columns on either side. The trunks take every other
    grid line between them where there is room. A stub runs on Metal4 from its pin to its
    trunk, and where the two stubs of a row would overlap, the right one runs on Metal2.
    """
    left, right = ends
    lines = list(range(left + pitch, right, pitch))
    nets = sorted({pin[3] for pin in pins},
                  key=lambda net: (-sum(1 for pin in pins if pin[3] == net and pin[1] == left), net))
    if len(nets) > len(lines):
        raise ValueError(f"capacitor array: {len(nets)} trunks do not fit {len(lines)} grid lines of a gap")
    if len(lines) >= 2 * len(nets) - 1:
        chosen = lines[(len(lines) - 2 * len(nets) + 1) // 2::2][:len(nets)]
    else:
        chosen = lines[(len(lines) - len(nets)) // 2:][:len(nets)]
    trunk = dict(zip(nets, chosen))

    # STUBS
    for row in sorted({pin[4] for pin in pins}):
        reached = None
        for _, x, y, net, _ in sorted((pin for pin in pins if pin[4] == row), key=lambda pin: pin[1]):
            target = trunk[net]
            if reached is not None and x > target and target <= reached[0] and net != reached[1]:
                _via(block, x, y, "Metal3", net)
                _via(block, x, y, "Metal2", net)
                _wire(block, "Metal2", db.Point(x, y), db.Point(target, y), net)
                _via(block, target, y, "Metal2", net)
            else:
                _wire(block, "Metal4", db.Point(x, y), db.Point(target, y), net)
                _via(block, target, y, "Metal3", net)
            if x < target:
                reached = (target, net)

    for net, x in trunk.items():
        bus, layer = buses[net]
        ys = [pin[2] for pin in pins if pin[3] == net] + [bus]
        _wire(block, "Metal3", db.Point(x, min(ys)), db.Point(x, max(ys)), net)
        _via(block, x, bus, "Metal3" if layer == "Metal4" else "Metal2", net)
    return trunk


# SWITCHES

def virtual_grounds(part):
    """Top plate nets that are ports of the block, which meet the amplifier's input."""
    return {capacitor["plus"] for capacitor in part["capacitors"]} & set(part["ports"])


def sides(part):
    """Side of the array for each device: right if it touches a bottom plate, else left."""
    driven = {capacitor["minus"] for capacitor in part["capacitors"]}
    return {device["name"]: "right" if driven & {device["d"], device["s"]} else "left" for device in part["devices"]}


def _width(device):
    return int(device["nf"]) * devices.finger_pitch(nm(device["l"])) + 2 * tech.ACT_EXT


def split_rows(records, count):
    """Devices in their given order, cut into at most count rows of about equal width."""
    total = sum(_width(device) for device in records) + placer.DEVICE_GAP * (len(records) - 1)
    target = total / count
    rows, width = [], 0
    for device in records:
        size = _width(device)
        if rows and (len(rows) == count or width + placer.DEVICE_GAP + size / 2 <= target):
            rows[-1].append(device)
            width += placer.DEVICE_GAP + size
        else:
            rows.append([device])
            width = size
    return rows


def switch_rows(layout, part, side, count, pitch):
    """Rows of the switches of one side, top first, each PMOS row over the NMOS row of the same switches.

    Each model's switches are cut into count rows. Switches on the virtual ground come first,
    then those on other top plates, so that they sit nearest the top plates' buses.
    """
    top_nets = {capacitor["plus"] for capacitor in part["capacitors"]}
    ground = virtual_grounds(part)
    where = sides(part)
    chosen = [device for device in part["devices"] if where[device["name"]] == side]
    chosen.sort(key=lambda device: (not ground & {device["d"], device["s"]}, not top_nets & {device["d"], device["s"]}))
    blocks = []
    for model, kind, tag in ((tech.PMOS, "ntap", "p"), (tech.NMOS, "ptap", "n")):
        for bulk in sorted({device["b"] for device in chosen if device["model"] == model}):
            records = [device for device in chosen if device["model"] == model and device["b"] == bulk]
            for index, in_row in enumerate(split_rows(records, count)):
                block = placer.row(layout, f"{CELL}_{side}_{tag}row{index}", in_row, kind, bulk, pitch)
                blocks.append((index, model == tech.NMOS, block))
    return [block for _, _, block in sorted(blocks, key=lambda item: item[:2])]


def row_counts(part, array, pitch):
    """Rows of each model on the left and on the right that give the smallest bounding box beside array.

    The rows are drawn into scratch layouts to be measured.
    """
    where = sides(part)
    sizes = {}
    for side in ("left", "right"):
        models = Counter(d["model"] for d in part["devices"] if where[d["name"]] == side)
        sizes[side] = {}
        for count in range(1, max(models.values(), default=1) + 1):
            blocks = switch_rows(db.Layout(), part, side, count, pitch)
            width = max((block.bbox().width() for block in blocks), default=0)
            height = sum(block.bbox().height() + pitch + BLOCK_GAP for block in blocks) - BLOCK_GAP
            sizes[side][count] = (width + BLOCK_GAP + pitch, height)
    box = array.bbox()

    def area(counts):
        left, right = sizes["left"][counts[0]], sizes["right"][counts[1]]
        return (box.width() + left[0] + right[0]) * max(box.height(), left[1], right[1])
    return min(((left, right) for left in sizes["left"] for right in sizes["right"]),
               key=lambda counts: (area(counts), sum(counts)))


def port_order(part):
    """Ports over the side whose devices hold more of their terminals, ties in the middle.

    On each side the plate and reference nets lie outermost, over the switches, and the
    controls lie toward the middle.
    """
    where = sides(part)
    count = {"left": Counter(), "right": Counter()}
    for device in part["devices"]:
        count[where[device["name"]]].update(device[key] for key in ("d", "g", "s", "b"))
    signals = {device[key] for device in part["devices"] for key in ("d", "s")}
    groups = {"left": [], "middle": [], "right": []}
    for port in part["ports"]:
        left, right = count["left"][port], count["right"][port]
        groups["left" if left > right else "right" if right > left else "middle"].append(port)
    groups["left"].sort(key=lambda port: port not in signals)
    groups["right"].sort(key=lambda port: port in signals)
    return groups["left"] + groups["middle"] + groups["right"]


# CELL

def build(part, layout=None):
    """Draws sc_core of its part of the sizing record. Returns (layout, top block, information about the drawing)."""
    check_part(part)
    cell = Cell(layout or db.Layout(), CELL)
    layout = cell.layout
    pitch = cell.pitch

    # BLOCKS
    where = sides(part)
    exits = {side: {device[key] for device in part["devices"] if where[device["name"]] == side for key in ("d", "s")}
             for side in ("left", "right")}
    # the virtual ground and the amplifier's output get the buses nearest the units
    ground = virtual_grounds(part)
    first = ground | {capacitor["minus"] for capacitor in part["capacitors"] if capacitor["plus"] in ground}
    array = capacitor_array(layout, f"{CELL}_caps", part["capacitors"], pattern(), SUBSTRATE, first, exits, pitch)
    counts = row_counts(part, array, pitch)
    left, right = (switch_rows(layout, part, side, count, pitch) for side, count in zip(("left", "right"), counts))

    # FLOORPLAN
    # the switches of the top plates hang from the array's top on its left, the others on its right
    array_placed = cell.stack(array)
    box = array_placed.bbox()
    placed = []
    for blocks, side in ((left, "left"), (right, "right")):
        y = box.top
        for block in blocks:
            size = block.bbox()
            x = box.left - BLOCK_GAP - size.width() - pitch if side == "left" else box.right + BLOCK_GAP
            item = cell.place(block, x, y - size.height() - pitch)
            placed.append(item)
            y = item.bbox().bottom - BLOCK_GAP
    cell.keep_out(array_placed.trans * array.inner, ())
    ports = cell.add_ports(port_order(part), spread=True)

    # ROUTING
    nets = cell.collect()
    plates = [capacitor[key] for key in ("plus", "minus") for capacitor in part["capacitors"]]
    supplies = sorted({SUBSTRATE} | {device["b"] for device in part["devices"]})
    early = [net for net in plates if net in nets and net not in supplies]
    rest = cell.by_span(net for net in nets if net not in early and net not in supplies)
    order = early + rest + [net for net in supplies if net in nets]
    _, grid = cell.route(order)
    cell.label_ports()

    info = {
        "cell": cell, "blocks": placed, "array": array, "array_placed": array_placed, "ports": ports,
        "router": grid, "nets": nets, "order": order,
    }
    return layout, cell.top, info


def write_sc_core(part, gds_path):
    """Draws sc_core into a GDS file. Returns the cell's bounding box in um."""
    _, _, info = build(part)
    return info["cell"].write(gds_path)
