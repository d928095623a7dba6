import heapq
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from unacyc.layout import tech
from unacyc.layout.devices import NetShape, centered

LAYERS = ("Metal2", "Metal3", "Metal4")
HORIZONTAL = (True, False, True)
VIA_UP = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
FREE, BLOCKED = -1, -2

STEP_COST = 10
WRONG_WAY_COST = 40
VIA_COST = 25


class RoutingError(RuntimeError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


@dataclass
class Access:
    """Where a route may start or end on a pin: a grid node on a routing layer, maybe via a Via1 from Metal1."""
    node: tuple
    via1: bool = False


@dataclass
class NetRoute:
    net: str
    nodes: set = field(default_factory=set)      # (layer, ix, iy) used by the net
    edges: set = field(default_factory=set)      # ((layer, ix, iy), (layer, ix, iy))
    via1: set = field(default_factory=set)       # (ix, iy) with a Via1 down to a Metal1 pin


class Router:
    """A maze router on one track grid: Metal2 and Metal4 run horizontally, Metal3 vertically.

    Every grid node has the footprint of a via landing pad, and a node or a wire is free for a net
    when that footprint, widened by the spacing rule, touches no metal of another net.
    """

    def __init__(self, area, shapes, pitch=tech.PITCH):
        self.pitch = pitch
        self.x0 = tech.snap_down(area.left, pitch)
        self.y0 = tech.snap_down(area.bottom, pitch)
        self.nx = (tech.snap_up(area.right, pitch) - self.x0) // pitch + 1
        self.ny = (tech.snap_up(area.top, pitch) - self.y0) // pitch + 1
        self.net_ids = {}
        self.node_owner = {layer: np.full((self.ny, self.nx), FREE, dtype=np.int32) for layer in LAYERS}
        self.h_owner = {layer: np.full((self.ny, self.nx - 1), FREE, dtype=np.int32) for layer in LAYERS}
        self.v_owner = {layer: np.full((self.ny - 1, self.nx), FREE, dtype=np.int32) for layer in LAYERS}
        self.via_owner = {via: np.full((self.ny, self.nx), FREE, dtype=np.int32) for via in ("Via1", "Via2", "Via3")}
        self.routes = {}
        self.mirrored_nets = set()
        self.reserved = np.full((self.ny, self.nx), -1, dtype=np.int32)
        self.reserved_for = []
        for shape in shapes:
            self.add_shape(shape)

    def reserve(self, box, nets):
        """Keeps every net but the given ones off the grid nodes inside box, on every layer."""
        index = len(self.reserved_for)
        self.reserved_for.append({self.net_id(net) for net in nets})
        rows = self._range(box.bottom - 1, box.top + 1, self.y0, self.ny)
        cols = self._range(box.left - 1, box.right + 1, self.x0, self.nx)
        self.reserved[rows[0]:rows[1] + 1, cols[0]:cols[1] + 1] = index

    # GRID

    def net_id(self, net):
        return self.net_ids.setdefault(net, len(self.net_ids))

    def xy(self, ix, iy):
        return self.x0 + ix * self.pitch, self.y0 + iy * self.pitch

    def _range(self, low, high, origin, count):
        """Indices i with low < origin + i * pitch < high."""
        first = (low - origin) // self.pitch + 1
        last = -((origin - high) // self.pitch) - 1
        return max(first, 0), min(last, count - 1)

    @staticmethod
    def _mark(array, rows, cols, net):
        if rows[0] > rows[1] or cols[0] > cols[1]:
            return
        view = array[rows[0]:rows[1] + 1, cols[0]:cols[1] + 1]
        view[view == FREE] = net
        view[(view != net) & (view != FREE)] = BLOCKED

    def add_shape(self, shape):
        net = self.net_id(shape.net)
        box = shape.box
        if shape.layer in LAYERS:
            reach = tech.PAD // 2 + tech.MN_S
            rows = self._range(box.bottom - reach, box.top + reach, self.y0, self.ny)
            cols = self._range(box.left - reach, box.right + reach, self.x0, self.nx)
            self._mark(self.node_owner[shape.layer], rows, cols, net)
            half = tech.WIRE // 2 + tech.MN_S
            # a wire from node i to i + 1 reaches half a wire width past both nodes
            rows = self._range(box.bottom - half, box.top + half, self.y0, self.ny)
            cols = self._range(box.left - half - self.pitch, box.right + half, self.x0, self.nx - 1)
            self._mark(self.h_owner[shape.layer], rows, cols, net)
            rows = self._range(box.bottom - half - self.pitch, box.top + half, self.y0, self.ny - 1)
            cols = self._range(box.left - half, box.right + half, self.x0, self.nx)
            self._mark(self.v_owner[shape.layer], rows, cols, net)
        elif shape.layer in self.via_owner:
            reach = tech.VN // 2 + tech.VN_S
            rows = self._range(box.bottom - reach, box.top + reach, self.y0, self.ny)
            cols = self._range(box.left - reach, box.right + reach, self.x0, self.nx)
            self._mark(self.via_owner[shape.layer], rows, cols, net)

    def free(self, layer, ix, iy, net):
        region = self.reserved[iy, ix]
        if region >= 0 and net not in self.reserved_for[region]:
            return False
        return self.node_owner[LAYERS[layer]][iy, ix] in (FREE, net)

    def edge_free(self, layer, a, b, net):
        (ix, iy), (jx, jy) = a, b
        if iy == jy:
            owner = self.h_owner[LAYERS[layer]][iy, min(ix, jx)]
        else:
            owner = self.v_owner[LAYERS[layer]][min(iy, jy), ix]
        return owner in (FREE, net)

    # PINS

    def access(self, pin):
        """The grid nodes from which a route can reach a pin."""
        box = pin.box
        found = []
        if pin.layer in LAYERS:
            layer = LAYERS.index(pin.layer)
            rows = self._range(box.bottom - 1, box.top + 1, self.y0, self.ny)
            cols = self._range(box.left - 1, box.right + 1, self.x0, self.nx)
            for iy in range(rows[0], rows[1] + 1):
                for ix in range(cols[0], cols[1] + 1):
                    found.append(Access((layer, ix, iy)))
        elif pin.layer == "Metal1":
            half = tech.V1 // 2
            for wide, narrow in ((tech.M1_ENDCAP, tech.V1_ENC), (tech.V1_ENC, tech.M1_ENDCAP)):
                inner = db.Box(box.left + half + wide, box.bottom + half + narrow, box.right - half - wide, box.top - half - narrow)
                if inner.left > inner.right or inner.bottom > inner.top:
                    continue
                rows = self._range(inner.bottom - 1, inner.top + 1, self.y0, self.ny)
                cols = self._range(inner.left - 1, inner.right + 1, self.x0, self.nx)
                for iy in range(rows[0], rows[1] + 1):
                    for ix in range(cols[0], cols[1] + 1):
                        found.append(Access((0, ix, iy), via1=True))
        return found

    # SEARCH

    def _neighbours(self, state, net):
        layer, ix, iy = state
        horizontal = HORIZONTAL[layer]
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if not (0 <= jx < self.nx and 0 <= jy < self.ny):
                continue
            if not self.free(layer, jx, jy, net) or not self.edge_free(layer, (ix, iy), (jx, jy), net):
                continue
            along = (dy == 0) == horizontal
            yield (layer, jx, jy), STEP_COST if along else WRONG_WAY_COST
        for other in (layer - 1, layer + 1):
            if 0 <= other < len(LAYERS) and self.free(other, ix, iy, net):
                via = VIA_UP[LAYERS[min(layer, other)]]
                if self.via_owner[via][iy, ix] in (FREE, net):
                    yield (other, ix, iy), VIA_COST

    def _search(self, sources, targets, net):
        xs = [ix for _, ix, _ in targets]
        ys = [iy for _, _, iy in targets]
        box = (min(xs), max(xs), min(ys), max(ys))

        def estimate(state):
            _, ix, iy = state
            dx = max(box[0] - ix, 0, ix - box[1])
            dy = max(box[2] - iy, 0, iy - box[3])
            return STEP_COST * (dx + dy)

        heap, came, cost = [], {}, {}
        for state in sources:
            cost[state] = 0
            came[state] = None
            heapq.heappush(heap, (estimate(state), 0, state))
        while heap:
            _, spent, state = heapq.heappop(heap)
            if spent > cost.get(state, 1 << 60):
                continue
            if state in targets:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for following, step in self._neighbours(state, net):
                total = spent + step
                if total < cost.get(following, 1 << 60):
                    cost[following] = total
                    came[following] = state
                    heapq.heappush(heap, (total + estimate(following), total, following))
        return None

    def route_net(self, net, pins):
        """Connect every pin of a net. A pin is a NetShape, or a list of NetShapes already joined.

        Returns the NetRoute, or raises RoutingError.
        """
        net_id = self.net_id(net)
        groups = []
        for pin in pins:
            shapes = pin if isinstance(pin, list) else [pin]
            usable = [a for shape in shapes for a in self.access(shape)
                      if self.free(a.node[0], a.node[1], a.node[2], net_id)
                      and (not a.via1 or self.via_owner["Via1"][a.node[2], a.node[1]] in (FREE, net_id))]
            if not usable:
                raise RoutingError(net, f"no free grid node on pin {shapes[0].layer} {shapes[0].box}")
            groups.append(usable)
        route = NetRoute(net)
        if len(groups) < 2:
            return route
        tree = {a.node for a in groups[0]}
        needs_via1 = {a.node for a in groups[0] if a.via1}
        remaining = groups[1:]
        while remaining:
            targets = {}
            for index, group in enumerate(remaining):
                for a in group:
                    targets.setdefault(a.node, (index, a.via1))
            path = self._search(tree, targets, net_id)
            if path is None:
                raise RoutingError(net, f"no path to {len(remaining)} more pins")
            start, end = path[0], path[-1]
            if start in needs_via1:
                route.via1.add((start[1], start[2]))
            index, via1 = targets[end]
            if via1:
                route.via1.add((end[1], end[2]))
            route.nodes.update(path)
            route.edges.update(zip(path, path[1:]))
            tree.update(path)

            # a pin reached on its own metal joins the tree with all its nodes
            group = remaining.pop(index)
            tree.update(a.node for a in group if not a.via1)

            # so does any other pin that the new path crosses on its own metal
            still = []
            for group in remaining:
                if any(a.node in tree and not a.via1 for a in group):
                    tree.update(a.node for a in group if not a.via1)
                else:
                    still.append(group)
            remaining = still
        return route

    # COMMIT

    def shapes_of(self, route):
        """The Metal, Via and pad boxes of a route."""
        out = []
        net = route.net
        half = tech.WIRE // 2
        pads = set()
        for a, b in route.edges:
            if a[0] != b[0]:
                pads.add(a)
                pads.add(b)
                via = VIA_UP[LAYERS[min(a[0], b[0])]]
                x, y = self.xy(a[1], a[2])
                out.append(NetShape(via, centered(x, y, tech.VN, tech.VN), net))
                continue
            xa, ya = self.xy(a[1], a[2])
            xb, yb = self.xy(b[1], b[2])
            box = db.Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
            out.append(NetShape(LAYERS[a[0]], box, net))
        for ix, iy in route.via1:
            pads.add((0, ix, iy))
            x, y = self.xy(ix, iy)
            out.append(NetShape("Via1", centered(x, y, tech.V1, tech.V1), net))
        degree = {}
        for a, b in route.edges:
            if a[0] == b[0]:
                degree[a] = degree.get(a, 0) + 1
                degree[b] = degree.get(b, 0) + 1
        for state in route.nodes:
            if degree.get(state, 0) <= 1:
                pads.add(state)
        for layer, ix, iy in pads:
            x, y = self.xy(ix, iy)
            out.append(NetShape(LAYERS[layer], centered(x, y, tech.PAD, tech.PAD), net))
        return out

    def commit(self, route):
        self.routes.setdefault(route.net, []).append(route)
        shapes = self.shapes_of(route)
        for shape in shapes:
            self.add_shape(shape)
        return shapes

    # MIRRORING

    def reflected(self, route, net, center):
        """The route turned by 180 degrees about center (twice the grid indices), renamed to net."""
        kx, ky = center

        def turn(state):
            return (state[0], kx - state[1], ky - state[2])
        twin = NetRoute(net)
        twin.nodes = {turn(s) for s in route.nodes}
        twin.edges = {(turn(a), turn(b)) for a, b in route.edges}
        twin.via1 = {(kx - ix, ky - iy) for ix, iy in route.via1}
        return twin

    def legal(self, route, pins):
        """Whether a ready-made route fits the grid as it is now and reaches every pin."""
        net = self.net_id(route.net)
        for layer, ix, iy in route.nodes:
            if not (0 <= ix < self.nx and 0 <= iy < self.ny) or not self.free(layer, ix, iy, net):
                return False
        for a, b in route.edges:
            if a[0] == b[0] and not self.edge_free(a[0], (a[1], a[2]), (b[1], b[2]), net):
                return False
            if a[0] != b[0]:
                via = VIA_UP[LAYERS[min(a[0], b[0])]]
                if self.via_owner[via][a[2], a[1]] not in (FREE, net):
                    return False
        for ix, iy in route.via1:
            if self.via_owner["Via1"][iy, ix] not in (FREE, net):
                return False
        for pin in pins:
            reached = False
            for a in self.access(pin):
                if a.via1 and (a.node[1], a.node[2]) in route.via1:
                    reached = True
                elif not a.via1 and a.node in route.nodes:
                    reached = True
            if not reached:
                return False
        return True


def route_all(area, shapes, nets, order, local=None, mirrors=None, center=None, reserved=None, pitch=tech.PITCH,
              attempts=6):
    """Route nets (name -> pins) in order, retrying with a failed net moved to the front.

    local maps a net to the pins that it has inside a matched group. Those are joined first, in
    the order given, and the rest of the net then starts from that local route. mirrors maps a
    local net to its twin: the twin first tries the net's local route turned by 180 degrees about
    the point center, and is routed on its own where that does not fit. reserved lists (box, nets)
    areas that only those nets may cross.
    Returns the NetShapes of all routes and the router.
    """
    local = local or {}
    mirrors = mirrors or {}
    order = list(order)
    last_error = None
    for _ in range(attempts):
        router = Router(area, shapes, pitch)
        for box, allowed in reserved or []:
            router.reserve(box, allowed)
        turn = None
        if center is not None:
            doubled = (2 * (center.x - router.x0), 2 * (center.y - router.y0))
            if doubled[0] % pitch or doubled[1] % pitch:
                raise ValueError(f"centre {center} of the matched group is not on the half grid")
            turn = (doubled[0] // pitch, doubled[1] // pitch)
        drawn = []
        joined = {}

        # matched group first, mirrored where it fits
        for net, pins in local.items():
            if net in joined:
                continue
            route = router.route_net(net, pins)
            joined[net] = router.commit(route)
            twin = mirrors.get(net)
            if turn and twin and twin in local and twin not in joined and twin != net:
                candidate = router.reflected(route, twin, turn)
                if router.legal(candidate, local[twin]):
                    joined[twin] = router.commit(candidate)
                    router.mirrored_nets.add(twin)
        for shapes_of_net in joined.values():
            drawn.extend(shapes_of_net)

        try:
            for net in order:
                pins = list(nets[net])
                if net in joined:
                    inside = {id(pin) for pin in local[net]}
                    pins = [joined[net] + list(local[net])] + [pin for pin in pins if id(pin) not in inside]
                route = router.route_net(net, pins)
                drawn.extend(router.commit(route))
            return drawn, router
        except RoutingError as error:
            last_error = error
            if error.net in order:
                order.remove(error.net)
                order.insert(0, error.net)
    raise RoutingError(last_error.net, f"still unrouted after {attempts} orders ({last_error})")
