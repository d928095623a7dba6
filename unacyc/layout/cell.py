from pathlib import Path

import klayout.db as db

from unacyc.layout import devices, placer, router, tech
from unacyc.layout.tech import snap_down, snap_up

BLOCK_GAP = 3 * tech.PITCH
ROW_LIMIT = 36000        # widest row of unmatched devices, nm
PORT_GAP = 3 * tech.PITCH
ROUTE_MARGIN = 3 * tech.PITCH  # routing area past the blocks and the ports


class Cell:
    """A top cell drawn from blocks and routed on one grid.

    Blocks are stacked downwards on one left edge, and further blocks (capacitors)
    are placed beside the stack, rising from its bottom. The ports sit in a row on Metal4 above
    everything, in the order given.
    """

    def __init__(self, layout, name, pitch=tech.PITCH):
        layout.dbu = tech.DBU
        self.layout = layout
        self.name = name
        self.pitch = pitch
        self.top = devices.Block(layout, name)
        self.stacked = []
        self.beside = []
        self.positioned = []
        self.ports = {}
        self.matched = None
        self.crossing = set()
        self.keepouts = []
        self.nets = None
        self.local = {}
        self._next_top = 0
        self._next_bottom = None

    # FLOORPLAN

    def stack(self, block):
        """Places block below the previous stacked one."""
        self._still_open()
        if self.beside or self.positioned or self.ports:
            raise ValueError(f"cell {self.name}: block {block.cell.name} stacked after the blocks beside or the ports")
        box = block.bbox()
        trans = db.Trans(snap_down(-box.left, self.pitch), snap_down(self._next_top - box.top, self.pitch))
        placed = devices.place(self.top, block, trans)
        self.stacked.append(placed)
        self._next_top = (trans * box).bottom - BLOCK_GAP
        return placed

    def place_beside(self, block):
        """Places block right of the stacked blocks that share its rows, above the previous one placed beside."""
        self._still_open()
        if not self.stacked:
            raise ValueError(f"cell {self.name}: no stacked block to place {block.cell.name} beside")
        if self.ports:
            raise ValueError(f"cell {self.name}: block {block.cell.name} placed after the ports")
        if self.positioned:
            raise ValueError(f"cell {self.name}: block {block.cell.name} placed beside after one placed by position")
        stack = self._extent(self.stacked)
        if self._next_bottom is None:
            self._next_bottom = stack.bottom
        box = block.bbox()
        y = snap_up(self._next_bottom - box.bottom, self.pitch)
        span = box.enlarged(BLOCK_GAP, BLOCK_GAP).moved(0, y)
        rights = [item.bbox().right for item in self.stacked
                  if item.bbox().top > span.bottom and item.bbox().bottom < span.top]
        x = snap_up(max(rights, default=stack.left) + BLOCK_GAP - box.left, self.pitch)
        placed = devices.place(self.top, block, db.Trans(x, y))
        self.beside.append(placed)
        self._next_bottom = placed.bbox().top + BLOCK_GAP
        return placed

    def place(self, block, x, y):
        """Places block with the lower left corner of its bounding box at (x, y), rounded up to the grid.

        Raises if it comes closer than the block gap to a block placed before.
        """
        self._still_open()
        if self.ports:
            raise ValueError(f"cell {self.name}: block {block.cell.name} placed after the ports")
        box = block.bbox()
        trans = db.Trans(snap_up(x - box.left, self.pitch), snap_up(y - box.bottom, self.pitch))
        area = (trans * box).enlarged(BLOCK_GAP - 1, BLOCK_GAP - 1)
        for item in self._blocks():
            if item.bbox().overlaps(area):
                raise ValueError(f"cell {self.name}: block {block.cell.name} comes closer than {BLOCK_GAP} nm "
                                 f"to {item.block.cell.name}")
        placed = devices.place(self.top, block, trans)
        self.positioned.append(placed)
        return placed

    def _blocks(self):
        return self.stacked + self.beside + self.positioned

    def extent(self):
        return self._extent(self._blocks())

    @staticmethod
    def _extent(items):
        box = db.Box()
        for item in items:
            box += item.bbox()
        return box

    # PORTS

    def add_ports(self, names, spread=False):
        """A row of Metal4 pads above the blocks, two grid steps apart, in the order of names.

        With spread, the pads are spread evenly over the width of the blocks, at least two grid steps apart.
        """
        self._still_open()
        if self.ports:
            raise ValueError(f"cell {self.name}: ports are already placed")
        if len(set(names)) != len(names):
            raise ValueError(f"cell {self.name}: duplicate ports in {', '.join(names)}")
        extent = self.extent()
        if extent.empty():
            raise ValueError(f"cell {self.name}: ports placed before any block")
        y = snap_up(extent.top + PORT_GAP, self.pitch)
        x = snap_up(extent.left, self.pitch)
        step = 2 * self.pitch
        if spread and len(names) > 1:
            step = max(step, snap_down((extent.right - x) // (len(names) - 1), self.pitch))
        for index, name in enumerate(names):
            box = devices.centered(x + index * step, y, tech.PAD, tech.PAD)
            self.ports[name] = devices.NetShape("Metal4", box, name)
            self.top.box("Metal4", box, name)
        return self.ports

    # NETS

    def match(self, placed, crossing=()):
        """Routes a matched group's own nets first and keeps other nets off it.

        placed holds a block from placer.pair. Each of its mirror_nets is joined inside the block
        before the rest of the net, and a net's twin first tries the net's route turned by 180
        degrees about the block's centre. Only those nets and the nets in crossing may cross it.
        """
        self._still_open()
        if self.matched is not None:
            raise ValueError(f"cell {self.name}: only one matched group can be routed")
        if placed not in self._blocks():
            raise ValueError(f"cell {self.name}: matched block {placed.block.cell.name} is not placed in it")
        self.matched = placed
        self.crossing = set(crossing)

    def keep_out(self, box, nets):
        """Keeps every net but nets off the grid nodes inside box, given in the cell's coordinates."""
        self._still_open()
        self.keepouts.append((box, set(nets)))

    def collect(self):
        """The pins of every net, in the order the blocks were placed, ports last.

        The pins of a net that a block has already wired together (its joined nets) count as one
        terminal, a list of them. Raises if a net has a single terminal, because the router would
        leave it open.
        """
        if self.nets is not None:
            return self.nets
        nets = {}
        local = {}
        own = self._matched_nets()
        for item in self._blocks():
            groups = {}
            for pin in item.pins():
                if pin.net in item.block.joined:
                    if pin.net not in groups:
                        groups[pin.net] = []
                        nets.setdefault(pin.net, []).append(groups[pin.net])
                    groups[pin.net].append(pin)
                    continue
                nets.setdefault(pin.net, []).append(pin)
                if item is self.matched and pin.net in own:
                    local.setdefault(pin.net, []).append(pin)
        for name, pin in self.ports.items():
            nets.setdefault(name, []).append(pin)
        single = sorted(net for net, pins in nets.items() if len(pins) < 2)
        if single:
            raise ValueError(f"cell {self.name}: nets with a single terminal: {', '.join(single)}")
        self.nets = nets
        self.local = {net: local[net] for net in self._local_order() if net in local}
        return nets

    def _still_open(self):
        if self.nets is not None:
            raise ValueError(f"cell {self.name}: its nets are already collected")

    def _matched_nets(self):
        if self.matched is None:
            return set()
        mirror_nets = self.matched.block.mirror_nets
        return set(mirror_nets) | set(mirror_nets.values())

    def _mirrors(self):
        if self.matched is None:
            return {}
        return {net: twin for net, twin in self.matched.block.mirror_nets.items() if net != twin}

    def _local_order(self):
        if self.matched is None:
            return []
        mirrors = self._mirrors()
        rest = [net for net in self.matched.block.mirror_nets if net not in mirrors]
        return list(mirrors) + list(mirrors.values()) + rest

    def local_nets(self):
        """The matched group's nets in the order they are joined: each mirrored net, its twin, the rest."""
        self.collect()
        return list(self.local)

    def by_span(self, nets):
        """Nets sorted by the half perimeter of their pins' bounding box, shortest first."""
        pins = self.collect()

        def span(net):
            box = db.Box()
            for pin in pins[net]:
                for shape in pin if isinstance(pin, list) else [pin]:
                    box += shape.box
            return box.width() + box.height()
        return sorted(nets, key=lambda net: (span(net), net))

    # ROUTING

    def route(self, order):
        """Routes every net in the given order and draws the wires. Returns (wires, router)."""
        nets = self.collect()
        unknown = [net for net in order if net not in nets]
        if unknown:
            raise ValueError(f"cell {self.name}: routing order names unknown nets: {', '.join(unknown)}")
        if len(set(order)) != len(order):
            raise ValueError(f"cell {self.name}: routing order names a net twice")
        missing = [net for net in nets if net not in order]
        if missing:
            raise ValueError(f"cell {self.name}: routing order leaves out {', '.join(missing)}")
        area = self.extent()
        for pin in self.ports.values():
            area += pin.box
        area = area.enlarged(ROUTE_MARGIN, ROUTE_MARGIN)
        center = None
        keepout = []
        if self.matched is not None:
            center = self.matched.trans * self.matched.block.center
            keepout = [(self.matched.bbox(), self._matched_nets() | self.crossing)]
        keepout += self.keepouts
        wires, grid = router.route_all(area, list(self.top.shapes), nets, order, local=self.local,
                                       mirrors=self._mirrors(), center=center, reserved=keepout, pitch=self.pitch)
        for shape in wires:
            self.top.box(shape.layer, shape.box, shape.net)
        return wires, grid

    # OUTPUT

    def label_ports(self):
        for name, pin in self.ports.items():
            self.top.label(pin.layer, pin.box, name)

    def write(self, gds_path):
        """Writes the layout into a GDS file. Returns the cell's bounding box in um."""
        path = Path(gds_path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return self.top.cell.dbbox()


def check_devices(block, devices, substrate):
    """Every MOS device of a block's part of the sizing record has its keys, a known model and NMOS on the substrate."""
    for device in devices:
        for key in ("name", "model", "w", "l", "nf", "d", "g", "s", "b"):
            if key not in device:
                raise ValueError(f"sizing record: {block} device {device.get('name', '?')} has no {key}")
        if device["model"] not in (tech.NMOS, tech.PMOS):
            raise ValueError(f"sizing record: {block} device {device['name']} has unknown model {device['model']}")
        if device["model"] == tech.NMOS and device["b"] != substrate:
            raise ValueError(f"sizing record: NMOS {device['name']} has bulk {device['b']}, only {substrate} is drawn")


def check_part(block, part, substrate, capacitor_keys=("name", "model", "w", "l", "plus", "minus")):
    """A block's part of the sizing record: lists of ports, devices and capacitors, every key that
    the drawing reads, MIM capacitors and no name twice."""
    for key in ("ports", "devices", "capacitors"):
        if key not in part:
            raise ValueError(f"sizing record: blocks.{block}.{key} is missing")
        if not isinstance(part[key], list) or not all(isinstance(item, (str if key == "ports" else dict))
                                                       for item in part[key]):
            raise ValueError(f"sizing record: blocks.{block}.{key} is not a list of "
                             f"{'names' if key == 'ports' else 'records'}")
    check_devices(block, part["devices"], substrate)
    for capacitor in part["capacitors"]:
        for key in capacitor_keys:
            if key not in capacitor:
                raise ValueError(f"sizing record: {block} capacitor {capacitor.get('name', '?')} has no {key}")
        if capacitor["model"] != tech.MIM_MODEL:
            raise ValueError(f"sizing record: {block} capacitor {capacitor['name']} is not a {tech.MIM_MODEL}")
    names = [item["name"] for item in part["devices"] + part["capacitors"]]
    if len(set(names)) != len(names):
        raise ValueError(f"sizing record: {block} has duplicate device names")
    return part


# ROWS OF UNMATCHED DEVICES
def estimated_width(device):
    return int(device["nf"]) * devices.finger_pitch(tech.nm(device["l"])) + 2 * tech.ACT_EXT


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
