from dataclasses import dataclass, field

import klayout.db as db

from unacyc.layout import tech
from unacyc.layout.tech import snap, snap_up


@dataclass(frozen=True)
class NetShape:
    layer: str
    box: db.Box
    net: str

    def transformed(self, trans):
        return NetShape(self.layer, trans * self.box, self.net)


class Block:
    """A drawn cell that remembers its metal by net, so that a router can see it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = []
        self.pins = []
        self.joined = set()  # nets whose pins are already wired together inside the block

    def layer(self, name, purpose=None):
        number, datatype = tech.LAYERS[name]
        if purpose is not None:
            datatype = purpose
        return self.layout.layer(number, datatype)

    def box(self, layer, box, net=None, pin=False):
        self.cell.shapes(self.layer(layer)).insert(box)
        if net is not None and layer in tech.CONDUCTORS:
            self.shapes.append(NetShape(layer, box, net))
            if pin:
                self.pins.append(NetShape(layer, box, net))

    def label(self, layer, box, text):
        self.cell.shapes(self.layer(layer, tech.PIN_PURPOSE)).insert(box)
        center = box.center()
        for purpose in (tech.PIN_PURPOSE, tech.TEXT_PURPOSE):
            self.cell.shapes(self.layer(layer, purpose)).insert(db.Text(text, db.Trans(center.x, center.y)))

    def bbox(self):
        return self.cell.bbox()


@dataclass
class Placed:
    block: Block
    trans: db.Trans

    def shapes(self):
        return [shape.transformed(self.trans) for shape in self.block.shapes]

    def pins(self):
        return [shape.transformed(self.trans) for shape in self.block.pins]

    def bbox(self):
        return self.trans * self.block.bbox()


def place(parent, block, trans):
    parent.cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
    placed = Placed(block, trans)
    parent.shapes.extend(placed.shapes())
    return placed


def place_renamed(parent, block, trans, nets):
    """Places block with each net name found in nets replaced. Returns its pins under the new names.

    One drawn cell can so stand for several devices, such as the units of a capacitor array.
    """
    parent.cell.insert(db.CellInstArray(block.cell.cell_index(), trans))

    def renamed(shape):
        return NetShape(shape.layer, trans * shape.box, nets.get(shape.net, shape.net))
    parent.shapes.extend(renamed(shape) for shape in block.shapes)
    return [renamed(pin) for pin in block.pins]


def centered(cx, cy, width, height):
    return db.Box(cx - width // 2, cy - height // 2, cx + width - width // 2, cy + height - height // 2)


# VIAS

def via_stack(block, x, y, bottom, top, net):
    """Vias from metal `bottom` up to metal `top` at (x, y), each with landing pads that meet the area rules."""
    first, last = tech.METALS.index(bottom), tech.METALS.index(top)
    for index in range(first, last + 1):
        metal = tech.METALS[index]
        block.box(metal, centered(x, y, *_pad_size(metal, index > first, index < last)), net)
        if index < last:
            via = tech.VIAS[metal]
            size = tech.TV1 if via == "TopVia1" else (tech.V1 if via == "Via1" else tech.VN)
            block.box(via, centered(x, y, size, size), net)


def _pad_size(metal, via_below, via_above):
    if metal == "TopMetal1":
        return tech.TM1_W, tech.TM1_W
    if metal == "Metal5" and via_above:
        size = tech.TV1 + 2 * tech.TV1_M5_ENC
        return size, size
    if metal == "Metal1":
        return tech.M1_PAD, tech.M1_PAD
    return tech.PAD, tech.PAD


# MOS

@dataclass(frozen=True)
class Finger:
    gate: str
    tie: bool = False  # a dummy whose gate is tied to its outer diffusion


@dataclass
class MosGeometry:
    activ: db.Box
    gates: list = field(default_factory=list)        # poly over Activ, one box for each finger
    diffusions: list = field(default_factory=list)   # x centre of each source/drain column
    strap_rows: dict = field(default_factory=dict)   # net -> y of its Metal2 strap
    gate_rows: dict = field(default_factory=dict)    # gate net -> y of its Metal2 strap
    bar_y: int = 0                                   # centre of the poly and Metal1 gate bars


def finger_pitch(l):
    return l + 2 * tech.CNT_GATE_S + tech.CNT


def mos_strip(layout, name, model, l, wf, fingers, diffusions, strap_order=None, gate_order=None, pitch=tech.PITCH):
    """One Activ strip of fingers with shared source/drain columns.

    fingers[i] sits between diffusions[i] and diffusions[i + 1]. Each source/drain net gets a
    Metal2 strap below the strip, on a row of the routing grid. Each run of neighbouring fingers
    with one gate net gets a contacted poly bar and a Metal1 bar above the strip, and a Metal1
    riser from the bar to its gate net's Metal2 strap further up.
    """
    if model not in (tech.NMOS, tech.PMOS):
        raise ValueError(f"{name}: unknown MOS model {model}")
    if len(diffusions) != len(fingers) + 1:
        raise ValueError(f"{name}: {len(fingers)} fingers need {len(fingers) + 1} diffusion nets")
    l, wf = snap(l), snap(wf)
    if l < tech.LMIN:
        raise ValueError(f"{name}: l = {l} nm is below the minimum of {tech.LMIN} nm")
    if wf < tech.WFINGER_MIN:
        raise ValueError(f"{name}: finger width {wf} nm is below {tech.WFINGER_MIN} nm, use fewer fingers")
    if any(finger.tie for finger in fingers[1:-1]):
        raise ValueError(f"{name}: tied dummies are drawn only at the ends of a strip")

    block = Block(layout, name)
    order = list(strap_order) if strap_order else list(dict.fromkeys(diffusions))
    strap_rows = {net: index * pitch for index, net in enumerate(order)}
    ya = (len(order) - 1) * pitch + tech.ACTIV_ABOVE_STRAP
    yb = ya + wf
    bar_y = yb + tech.BAR_ABOVE_ACTIV
    gates = list(gate_order) if gate_order else list(dict.fromkeys(f.gate for f in fingers if not f.tie))
    first_gate_row = snap_up(bar_y + tech.STRAP_ABOVE_BAR, pitch)
    gate_rows = {net: first_gate_row + index * pitch for index, net in enumerate(gates)}

    # diffusion columns and gates
    end = tech.CNT_ACT_ENC + tech.CNT + tech.CNT_GATE_S
    step = finger_pitch(l)
    gate_x = [end + i * step for i in range(len(fingers))]
    column_x = [tech.CNT_ACT_ENC + tech.CNT // 2] + [x + l + tech.CNT_GATE_S + tech.CNT // 2 for x in gate_x]
    xr = gate_x[-1] + l + end
    activ = db.Box(0, ya, xr, yb)
    block.box("Activ", activ)
    if model == tech.PMOS:
        block.box("pSD", activ.enlarged(tech.PSD_GATE_ENC, tech.PSD_GATE_ENC))

    # contacts and Metal1 columns
    count = max(1, (wf - 2 * tech.CNT_ACT_ENC + tech.CNT_S) // (tech.CNT + tech.CNT_S))
    span = count * tech.CNT + (count - 1) * tech.CNT_S
    y0 = ya + snap((wf - span) / 2)
    column_top = y0 + span + tech.M1_ENDCAP
    tied = {0: fingers[0].tie, len(fingers): fingers[-1].tie}
    half = tech.M1_COLUMN // 2
    for index, (x, net) in enumerate(zip(column_x, diffusions)):
        for k in range(count):
            y = y0 + k * (tech.CNT + tech.CNT_S)
            block.box("Cont", db.Box(x - tech.CNT // 2, y, x + tech.CNT // 2, y + tech.CNT))
        row = strap_rows[net]
        bottom = row - tech.V1 // 2 - tech.M1_ENDCAP
        top = bar_y + tech.GATE_BAR // 2 if tied.get(index) else column_top
        block.box("Metal1", db.Box(x - half, bottom, x + half, top), net)
        block.box("Via1", centered(x, row, tech.V1, tech.V1), net)

    # Metal2 straps
    for net, row in list(strap_rows.items()) + list(gate_rows.items()):
        block.box("Metal2", db.Box(0, row - tech.WIRE // 2, xr, row + tech.WIRE // 2), net, pin=True)

    # gates
    geometry = MosGeometry(activ=activ, diffusions=column_x, strap_rows=strap_rows, gate_rows=gate_rows, bar_y=bar_y)
    poly_top = bar_y + tech.POLY_BAR // 2
    for x in gate_x:
        block.box("GatPoly", db.Box(x, ya - tech.GAT_ENDCAP, x + l, poly_top))
        geometry.gates.append(db.Box(x, ya, x + l, yb))
    for index, finger in enumerate(fingers):
        if finger.tie:
            _tie_gate(block, gate_x[index], l, bar_y, column_x[0 if index == 0 else -1], diffusions[0 if index == 0 else -1])
    runs = []
    for index, finger in enumerate(fingers):
        if finger.tie:
            continue
        if runs and runs[-1][1] == index - 1 and fingers[runs[-1][0]].gate == finger.gate:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    for first, last in runs:
        net = fingers[first].gate
        center = _gate_bar(block, gate_x[first], gate_x[last] + l, bar_y, net)
        row = gate_rows[net]
        block.box("Metal1", db.Box(center - half, bar_y, center + half, row + tech.V1 // 2 + tech.M1_ENDCAP), net)
        block.box("Via1", centered(center, row, tech.V1, tech.V1), net)

    block.geometry = geometry
    block.model = model
    block.l = l
    block.wf = wf
    block.fingers = list(fingers)
    block.diffusion_nets = list(diffusions)
    return block


def _gate_bar(block, x0, x1, row, net):
    if x1 - x0 < tech.CNT + 2 * tech.CNT_POLY_ENC:
        grow = snap_up((tech.CNT + 2 * tech.CNT_POLY_ENC - (x1 - x0)) / 2, tech.GRID)
        x0, x1 = x0 - grow, x1 + grow
    block.box("GatPoly", db.Box(x0, row - tech.POLY_BAR // 2, x1, row + tech.POLY_BAR // 2))
    inner0, inner1 = x0 + tech.CNT_POLY_ENC, x1 - tech.CNT_POLY_ENC
    count = max(1, (inner1 - inner0 + tech.CNT_S) // (tech.CNT + tech.CNT_S))
    span = count * tech.CNT + (count - 1) * tech.CNT_S
    start = inner0 + snap((inner1 - inner0 - span) / 2)
    for k in range(count):
        x = start + k * (tech.CNT + tech.CNT_S)
        block.box("Cont", db.Box(x, row - tech.CNT // 2, x + tech.CNT, row + tech.CNT // 2))
    m0 = start - tech.M1_ENDCAP
    m1 = start + span + tech.M1_ENDCAP
    if m1 - m0 < tech.M1_BAR_MIN:
        grow = snap_up((tech.M1_BAR_MIN - (m1 - m0)) / 2, tech.GRID)
        m0, m1 = m0 - grow, m1 + grow
    block.box("Metal1", db.Box(m0, row - tech.GATE_BAR // 2, m1, row + tech.GATE_BAR // 2), net)
    return snap((m0 + m1) / 2)


def _tie_gate(block, x, l, row, column, net):
    center = x + l // 2
    half = max(l, tech.CNT + 2 * tech.CNT_POLY_ENC) // 2
    block.box("GatPoly", db.Box(center - half, row - tech.POLY_BAR // 2, center + half, row + tech.POLY_BAR // 2))
    block.box("Cont", centered(center, row, tech.CNT, tech.CNT))
    left = min(center - tech.CNT // 2 - tech.M1_ENDCAP, column - tech.M1_COLUMN // 2)
    right = max(center + tech.CNT // 2 + tech.M1_ENDCAP, column + tech.M1_COLUMN // 2)
    block.box("Metal1", db.Box(left, row - tech.GATE_BAR // 2, right, row + tech.GATE_BAR // 2), net)


def mos(layout, name, model, w, l, nf, d, g, s, dummies=False, pitch=tech.PITCH):
    """A multi-finger transistor of total width w, sources at both ends when nf is even.

    With dummies, one tied dummy finger is added at each end.
    """
    nf = int(nf)
    if nf < 1:
        raise ValueError(f"{name}: nf must be at least 1")
    wf = snap(w / nf)
    if abs(wf * nf - w) > tech.GRID * nf:
        raise ValueError(f"{name}: w = {w} nm does not split into {nf} fingers on the {tech.GRID} nm grid")
    diffusions = [s if i % 2 == 0 else d for i in range(nf + 1)]
    fingers = [Finger(g) for _ in range(nf)]
    if dummies:
        fingers = [Finger(diffusions[0], tie=True)] + fingers + [Finger(diffusions[-1], tie=True)]
        diffusions = [diffusions[0]] + diffusions + [diffusions[-1]]
    return mos_strip(layout, name, model, l, wf, fingers, diffusions, strap_order=[s, d] if s != d else [s], pitch=pitch)


# TIE RINGS

def ring(layout, name, width, height, kind, net, pitch=tech.PITCH):
    """A closed tie ring whose Metal1 centre line runs on grid lines, from (0, 0) to (width, height).

    kind "ptap" is a substrate ring (Activ, pSD, Cont, Metal1). kind "ntap" is an NWell tie ring, and
    its NWell also covers the whole inside, so that PMOS devices can be placed in it.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"{name}: ring kind must be ptap or ntap, not {kind}")
    if width % pitch or height % pitch or width < 4 * pitch or height < 4 * pitch:
        raise ValueError(f"{name}: ring {width} x {height} nm is not a grid multiple of at least {4 * pitch} nm")
    block = Block(layout, name)
    activ_width, metal_width = 360, 300
    outer = db.Box(0, 0, width, height)
    for layer, band in (("Activ", activ_width), ("Metal1", metal_width)):
        for box in _frame(outer, band):
            block.box(layer, box, net, pin=(layer == "Metal1"))
    if kind == "ptap":
        for box in _frame(outer, activ_width + 2 * 60):
            block.box("pSD", box)
    else:
        half = activ_width // 2 + tech.NW_NTAP_ENC + 60
        block.box("NWell", outer.enlarged(half, half))
    for x, y in _ring_contacts(width, height):
        block.box("Cont", centered(x, y, tech.CNT, tech.CNT))
    block.kind = kind
    block.net = net
    block.inner = outer.enlarged(-(activ_width // 2), -(activ_width // 2))
    return block


def _frame(outer, band):
    half = band // 2
    x0, y0, x1, y1 = outer.left, outer.bottom, outer.right, outer.top
    return [
        db.Box(x0 - half, y0 - half, x1 + half, y0 + half),
        db.Box(x0 - half, y1 - half, x1 + half, y1 + half),
        db.Box(x0 - half, y0 - half, x0 + half, y1 + half),
        db.Box(x1 - half, y0 - half, x1 + half, y1 + half),
    ]


def _ring_contacts(width, height):
    step = tech.CNT + tech.CNT_S + 20
    points = set()
    for length, along in ((width, "x"), (height, "y")):
        count = length // step
        for k in range(count + 1):
            position = snap(k * length / count)
            for other in (0, height if along == "x" else width):
                points.add((position, other) if along == "x" else (other, position))
    return sorted(points)


# MIM CAPACITOR

MIM_PLATE_S = 240        # Mn.e, Metal5 space beside a bottom plate wider than 0.39 um


def mim(layout, name, w, l, plus, minus, pitch=tech.PITCH):
    """A cap_cmim of w x l with its terminals brought down to Metal4 pads on the routing grid.

    The MIM sits with its lower left corner at (0, 0). MINUS (Metal5 bottom plate) drops through Via4
    to a Metal4 pad below the plate, and PLUS (TopMetal1 over Vmim) leaves to the right, down a
    TopVia1 to a Metal5 island and on to Metal4.
    """
    w, l = snap(w), snap(l)
    if min(w, l) < tech.MIM_W:
        raise ValueError(f"{name}: MIM side below {tech.MIM_W} nm")
    block = Block(layout, name)
    plate, top = _mim_plates(block, w, l, plus, minus)

    # PLUS leaves to the right on TopMetal1
    cy = snap_up(l // 2, pitch)
    xs = snap_up(plate.right + tech.MN_S + tech.TM1_W // 2 + 200, pitch)
    lead = db.Box(top.right - tech.TM1_W, cy - tech.TM1_W // 2, xs + tech.TM1_W // 2, cy + tech.TM1_W // 2)
    block.box("TopMetal1", lead, plus)
    via_stack(block, xs, cy, "Metal4", "TopMetal1", plus)
    block.pins.append(NetShape("Metal4", centered(xs, cy, tech.PAD, tech.PAD), plus))

    # MINUS leaves to the left on a Metal5 tab
    xm = snap_up(plate.left - tech.PAD - tech.MN_S, pitch) - pitch
    tab = db.Box(xm - tech.PAD // 2, cy - tech.PAD // 2, plate.left + tech.PAD, cy + tech.PAD // 2)
    block.box("Metal5", tab, minus)
    via_stack(block, xm, cy, "Metal4", "Metal5", minus)
    block.pins.append(NetShape("Metal4", centered(xm, cy, tech.PAD, tech.PAD), minus))
    block.w, block.l = w, l
    return block


def mim_unit(layout, name, w, l, plus, minus, pitch=tech.PITCH):
    """A cap_cmim unit for an array, with both terminals on Metal4 pads on the routing grid as close as the rules let.

    The MIM sits with its lower left corner at (0, 0). PLUS leaves to the right on TopMetal1 to the
    first grid line where a TopVia1 island clears the bottom plate, and MINUS drops through a Via4
    on the bottom plate's left edge.
    """
    w, l = snap(w), snap(l)
    if min(w, l) < tech.MIM_W:
        raise ValueError(f"{name}: MIM side below {tech.MIM_W} nm")
    block = Block(layout, name)
    plate, top = _mim_plates(block, w, l, plus, minus)
    cy = snap_up(l // 2, pitch)

    # PLUS
    island = tech.TV1 + 2 * tech.TV1_M5_ENC
    xs = snap_up(plate.right + MIM_PLATE_S + island // 2, pitch)
    lead = db.Box(top.right - tech.TM1_W, cy - tech.TM1_W // 2, xs + tech.TM1_W // 2, cy + tech.TM1_W // 2)
    block.box("TopMetal1", lead, plus)
    via_stack(block, xs, cy, "Metal4", "TopMetal1", plus)
    block.pins.append(NetShape("Metal4", centered(xs, cy, tech.PAD, tech.PAD), plus))

    # MINUS
    xm = snap_up(plate.left, pitch)
    via_stack(block, xm, cy, "Metal4", "Metal5", minus)
    block.pins.append(NetShape("Metal4", centered(xm, cy, tech.PAD, tech.PAD), minus))
    block.w, block.l = w, l
    return block


def _mim_plates(block, w, l, plus, minus):
    """The MIM of w x l at (0, 0), its Metal5 bottom plate and its Vmim array under the TopMetal1 top plate.

    Returns the boxes of the bottom and the top plate.
    """
    block.box("MIM", db.Box(0, 0, w, l))
    plate = db.Box(0, 0, w, l).enlarged(tech.MIM_M5_ENC, tech.MIM_M5_ENC)
    block.box("Metal5", plate, minus)

    # Vmim array and the top plate
    columns = max(1, (w - 2 * tech.MIM_VIA_ENC + tech.VMIM_S) // (tech.VMIM + tech.VMIM_S))
    rows = max(1, (l - 2 * tech.MIM_VIA_ENC + tech.VMIM_S) // (tech.VMIM + tech.VMIM_S))
    span_x = columns * tech.VMIM + (columns - 1) * tech.VMIM_S
    span_y = rows * tech.VMIM + (rows - 1) * tech.VMIM_S
    x0, y0 = snap((w - span_x) / 2), snap((l - span_y) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (tech.VMIM + tech.VMIM_S), y0 + j * (tech.VMIM + tech.VMIM_S)
            block.box("Vmim", db.Box(x, y, x + tech.VMIM, y + tech.VMIM), plus)
    top = db.Box(x0, y0, x0 + span_x, y0 + span_y).enlarged(tech.TV1_TM1_ENC - 60, tech.TV1_TM1_ENC - 60)
    top = top & db.Box(0, 0, w, l)
    block.box("TopMetal1", top, plus)
    return plate, top
