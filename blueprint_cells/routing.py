# ------------------------------------------------------------------------------------------------
# routing.py: block ports reached from above, wired on met4 and met5
# ------------------------------------------------------------------------------------------------
"""Wires between placed blocks, on met4 and met5 over a square grid.

A block port is reached by a via stack from one of its met1 spines or pads up to a met4 pad, where
met2 and met3 keep their spacing to the block's other nets. A met4 stub joins the pad to a grid
node beside it. Nets are then wired one after another by a shortest-path search over the grid's
two layers. A met5 wire is as wide as the grid's pitch, so it keeps the grid lines beside it free
of other nets' met5. Keep-out boxes block both layers; a quiet spine lets other nets cross it but
not run along it.
"""
import heapq
from dataclasses import dataclass, field

import klayout.db as db

from . import layout as lo
from . import tech
from .tech import dbu

PITCH     = 1.6    # um, grid of met4 and met5: a met4 wire or via4 pad always clears its neighbours
M4_W      = 0.4    # um, met4 wire (met4.1 0.3, margin)
M4_S      = 0.3    # um, met4 to met4 (met4.2)
M4_KEEP   = 0.45   # um from a block's met4 (m4.5ab: 0.4 from met4 wider than 3 um, margin)
M5_W      = 1.6    # um, met5 wire (met5.1)
M5_S      = 1.6    # um, met5 to met5 (met5.2)
VIA4      = 0.8    # um, via4 (via4.1)
VIA4_M4   = 1.18   # um, met4 landing of via4 (via4.4: 0.19 enclosure)
M2_KEEP   = 0.16   # um, a stack's met2 from other met2 (m2.2 0.14, margin)
M3_KEEP   = 0.45   # um, a stack's met3 from a block's met3 (m3.3cd: 0.4 from met3 wider than 3 um, margin)
M3_S      = 0.3    # um between two stacks' met3 (met3.2)
CUT_KEEP  = 0.2    # um between via1, via2 or via3 cuts (via.2 0.17, via2.2 and via3.2 0.2)
CAPM_KEEP = 0.5    # um, a stack's via3 from capm (capm.5 0.14, margin)
M3_ISLAND = 0.5    # um, met3 between via2 and via3 (met3.6: 0.24 um2)
M4_PAD    = 0.5    # um, met4 over via3: alone it holds the 0.24 um2 of met4.4a

STEP_M4, STEP_M5, STEP_VIA = 10, 14, 40  # path costs: a met4 step, a met5 step, a via4


class RoutingError(lo.LayoutError):
    """A port that no via stack reaches, or a net that the grid cannot wire (net names it)."""

    def __init__(self, text, net=None):
        super().__init__(text)
        self.net = net


# ---------------------------------------------------------------- via stacks

@dataclass
class Stack:
    """The via stack from a met1 spine or pad up to met4, and the met4 stub to its grid node."""
    x: int
    y: int
    shapes: dict  # layer name: [db.Box], top coordinates
    stub: db.Box
    node: tuple


def stack_shapes(x, y, landing):
    """The shapes of a via stack centred on x, y; landing is the met1 landing's (width, height)."""
    box = lambda size: lo.centred(x, y, dbu(size), dbu(size))
    return {"met1": [lo.centred(x, y, *landing)], "via1": [box(tech.VIA1)], "met2": [box(tech.VIA2_PAD)],
            "via2": [box(tech.VIA2)], "met3": [box(M3_ISLAND)], "via3": [box(tech.VIA3)], "met4": [box(M4_PAD)]}


def near(region, box, keep):
    """Shapes of region closer to box than keep (dbu), by box distance."""
    return region.overlapping(db.Region(box.enlarged(keep, keep)))


@dataclass
class Surroundings:
    """A block's shapes around one port, in top coordinates: the port net's own and every other net's."""
    own: dict
    other: dict
    cuts: dict
    capm: db.Region
    met4: db.Region


def place_fits(shapes, around):
    """Whether a via stack's shapes keep every rule to the block's shapes around it."""
    landing = db.Region(shapes["met1"][0])
    if not (landing - around.own["met1"]).is_empty():
        return False
    for layer, keep in (("met2", M2_KEEP), ("met3", M3_KEEP)):
        box = shapes[layer][0]
        if not near(around.other[layer], box, dbu(keep)).is_empty():
            return False
        # A piece of the own net just apart from the pad would leave a notch under the spacing.
        close = near(around.own[layer], box, dbu(keep))
        if not (close - close.interacting(db.Region(box))).is_empty():
            return False
    for cut in ("via1", "via2", "via3"):
        box = shapes[cut][0]
        if any(p.bbox() != box for p in near(around.cuts[cut], box, dbu(CUT_KEEP)).each()):
            return False
    return near(around.capm, shapes["via3"][0], dbu(CAPM_KEEP)).is_empty()


def stub_fits(blob, around, keepouts):
    """Whether a stack's met4 pad and stub keep off the block's met4 and the keep-out boxes."""
    if not near(around.met4, blob, dbu(M4_KEEP)).is_empty():
        return False
    return not any(blob.overlaps(k) for k in keepouts)


# ---------------------------------------------------------------- grid

@dataclass
class Grid:
    """Nodes at x0 + i * pitch, y0 + j * pitch (dbu), i < nx, j < ny."""
    x0: int
    y0: int
    nx: int
    ny: int
    pitch: int = dbu(PITCH)

    @classmethod
    def over(cls, box, margin):
        """The grid inside box, margin (dbu) in from its edges, on the 5 nm grid."""
        pitch = dbu(PITCH)
        x0, y0 = -(-(box.left + margin) // 5) * 5, -(-(box.bottom + margin) // 5) * 5
        return cls(x0, y0, (box.right - margin - x0) // pitch + 1, (box.top - margin - y0) // pitch + 1, pitch)

    @property
    def size(self):
        return self.nx * self.ny

    def point(self, index):
        j, i = divmod(index, self.nx)
        return self.x0 + i * self.pitch, self.y0 + j * self.pitch

    def index(self, i, j):
        return j * self.nx + i

    def nearest(self, x, y):
        """(i, j) of the node nearest x, y, or None off the grid."""
        i, j = round((x - self.x0) / self.pitch), round((y - self.y0) / self.pitch)
        return (i, j) if 0 <= i < self.nx and 0 <= j < self.ny else None

    def around(self, x, y):
        """(i, j) of the up to four nodes at the corners of the grid square holding x, y."""
        i, j = (x - self.x0) // self.pitch, (y - self.y0) // self.pitch
        found = [(a, b) for a in {i, i + (1 if (x - self.x0) % self.pitch else 0)}
                 for b in {j, j + (1 if (y - self.y0) % self.pitch else 0)}]
        return [(a, b) for a, b in found if 0 <= a < self.nx and 0 <= b < self.ny]

    def rows_across(self, low, high):
        """Row heights y0 + j * pitch within [low, high]."""
        first = max(0, -(-(low - self.y0) // self.pitch))
        return [self.y0 + j * self.pitch for j in range(first, self.ny) if self.y0 + j * self.pitch <= high]

    def columns_across(self, low, high):
        first = max(0, -(-(low - self.x0) // self.pitch))
        return [self.x0 + i * self.pitch for i in range(first, self.nx) if self.x0 + i * self.pitch <= high]

    def touching(self, box, half, keep):
        """Indexes of nodes whose square of half size half comes closer than keep to box.

        Also the edges (index, direction 0 along x or 1 along y) whose wire of that half width does."""
        reach = half + keep
        i0 = max(0, (box.left - reach - self.x0) // self.pitch)
        i1 = min(self.nx - 1, (box.right + reach - self.x0) // self.pitch + 1)
        j0 = max(0, (box.bottom - reach - self.y0) // self.pitch)
        j1 = min(self.ny - 1, (box.top + reach - self.y0) // self.pitch + 1)
        grown = box.enlarged(keep, keep)
        nodes, edges = [], []
        for j in range(j0, j1 + 1):
            y = self.y0 + j * self.pitch
            for i in range(i0, i1 + 1):
                x = self.x0 + i * self.pitch
                if db.Box(x - half, y - half, x + half, y + half).overlaps(grown):
                    nodes.append(self.index(i, j))
                if i + 1 < self.nx and db.Box(x - half, y - half, x + self.pitch + half, y + half).overlaps(grown):
                    edges.append((self.index(i, j), 0))
                if j + 1 < self.ny and db.Box(x - half, y - half, x + half, y + self.pitch + half).overlaps(grown):
                    edges.append((self.index(i, j), 1))
        return nodes, edges


# ---------------------------------------------------------------- router

FREE, SHARED = 0, -1  # owner marks: no net, more than one net


@dataclass
class Route:
    """A net's wiring: its stacks and the grid elements it draws."""
    net: str
    stacks: list = field(default_factory=list)
    nodes: set = field(default_factory=set)   # (layer, index); layer 0 is met4, 1 is met5
    edges: set = field(default_factory=set)   # (layer, index, direction)
    vias: set = field(default_factory=set)    # index
    tree: set = field(default_factory=set)    # states (layer * size + index) joined so far
    exits: list = field(default_factory=list)  # (node index, (edge index, direction)) kept for its stacks

    def length(self, grid):
        """Length of the net's met4 and met5 wires, from each stack's centre along its stub, um."""
        stubs = 0
        for s in self.stacks:
            x, y = grid.x0 + s.node[0] * grid.pitch, grid.y0 + s.node[1] * grid.pitch
            stubs += abs(s.x - x) + abs(s.y - y)
        return (len(self.edges) * grid.pitch + stubs) / 1000


class Router:
    """Grid elements of two layers with fixed blockages, and for each element the net that draws it
    and the nets whose shapes keep other nets off it."""

    def __init__(self, grid):
        self.grid = grid
        n = grid.size
        self.blocked_node = [bytearray(n), bytearray(n)]
        self.blocked_edge = [[bytearray(n), bytearray(n)], [bytearray(n), bytearray(n)]]
        self.blocked_via = bytearray(n)
        self.used_node = [[FREE] * n, [FREE] * n]
        self.used_edge = [[[FREE] * n, [FREE] * n], [[FREE] * n, [FREE] * n]]
        self.used_via = [FREE] * n
        self.kept_node = [[FREE] * n, [FREE] * n]
        self.kept_edge = [[[FREE] * n, [FREE] * n], [[FREE] * n, [FREE] * n]]
        self.kept_via = [FREE] * n
        self.zones = [[{}, {}], [{}, {}]]  # layer, direction: {edge index: nets that may run there}
        self.exits = ({}, [{}, {}])  # met4 nodes and edges beside a stack: {index: nets that may use it}
        self.ids = {}
        self.routes = {}

    def id(self, net):
        return self.ids.setdefault(net, len(self.ids) + 1)

    # ------------------------------------------------ blockages

    def block(self, box, layers, keep=0):
        """Keep every wire of the given layers (0 met4, 1 met5) and every via4 keep (dbu) from box."""
        for layer in layers:
            half = dbu(M4_W) // 2 if layer == 0 else dbu(M5_W) // 2
            nodes, edges = self.grid.touching(box, half, keep)
            for k in nodes:
                self.blocked_node[layer][k] = 1
            for k, d in edges:
                self.blocked_edge[layer][d][k] = 1
        if 0 in layers:
            for k in self.grid.touching(box, dbu(VIA4_M4) // 2, keep)[0]:
                self.blocked_via[k] = 1

    def quiet(self, box, net, keep):
        """Keep other nets' wires from running along box (a sensitive spine) closer than keep (dbu),
        on both layers; they may still cross it."""
        along = 1 if box.height() >= box.width() else 0
        owner = self.id(net)
        for layer, width in ((0, M4_W), (1, M5_W)):
            for k, d in self.grid.touching(box, dbu(width) // 2, keep)[1]:
                if d == along:
                    self.zones[layer][d].setdefault(k, set()).add(owner)

    def _keep(self, marks, k, owner):
        marks[k] = owner if marks[k] in (FREE, owner) else SHARED

    def _keep_met4_off(self, box, owner):
        """Met4 wires and via4 pads kept their spacing from a met4 box of owner: other nets' from
        all of it, owner's own from it unless they overlap it, since a wire just apart from the box
        would leave a notch under the spacing."""
        for half, marks, edge_marks in ((dbu(M4_W) // 2, self.kept_node[0], self.kept_edge[0]),
                                        (dbu(VIA4_M4) // 2, self.kept_via, None)):
            nodes, edges = self.grid.touching(box, half, dbu(M4_S))
            over_nodes, over_edges = self.grid.touching(box, half, 0)
            over_nodes, over_edges = set(over_nodes), set(over_edges)
            for k in nodes:
                marks[k] = SHARED if k not in over_nodes else owner if marks[k] in (FREE, owner) else SHARED
            for k, d in edges if edge_marks is not None else ():
                mark = edge_marks[d]
                mark[k] = SHARED if (k, d) not in over_edges else owner if mark[k] in (FREE, owner) else SHARED

    def _keep_met5_off(self, box, owner):
        nodes, edges = self.grid.touching(box, dbu(M5_W) // 2, dbu(M5_S))
        for k in nodes:
            self._keep(self.kept_node[1], k, owner)
        for k, d in edges:
            self._keep(self.kept_edge[1][d], k, owner)

    # ------------------------------------------------ element tests

    def node_free(self, layer, k, owner):
        exit = self.exits[0].get(k) if layer == 0 else None
        return (not self.blocked_node[layer][k] and self.used_node[layer][k] in (FREE, owner)
                and self.kept_node[layer][k] in (FREE, owner) and (exit is None or owner in exit))

    def edge_free(self, layer, k, d, owner):
        zone = self.zones[layer][d].get(k)
        exit = self.exits[1][d].get(k) if layer == 0 else None
        return (not self.blocked_edge[layer][d][k] and self.used_edge[layer][d][k] in (FREE, owner)
                and self.kept_edge[layer][d][k] in (FREE, owner) and (zone is None or owner in zone)
                and (exit is None or owner in exit))

    def via_free(self, k, owner):
        return (not self.blocked_via[k] and self.used_via[k] in (FREE, owner) and self.kept_via[k] in (FREE, owner)
                and self.node_free(0, k, owner) and self.node_free(1, k, owner))

    # ------------------------------------------------ stacks

    def stack_free(self, net, stack, placed):
        """Whether a stack of net may stand here: its node free, its stub clear of other nets' met4,
        and its met2, met3, met4 and cuts clear of the stacks already placed, of any net."""
        owner = self.id(net)
        k = self.grid.index(*stack.node)
        if not self.node_free(0, k, owner):
            return False
        blob = stack.stub
        nodes, edges = self.grid.touching(blob, dbu(M4_W) // 2, dbu(M4_S))
        if any(self.used_node[0][n] not in (FREE, owner) for n in nodes):
            return False
        if any(self.used_edge[0][d][n] not in (FREE, owner) for n, d in edges):
            return False
        if any(self.used_via[n] not in (FREE, owner) for n in self.grid.touching(blob, dbu(VIA4_M4) // 2, dbu(M4_S))[0]):
            return False
        keeps = {"met2": M2_KEEP, "met3": M3_S, "met4": M4_S, "via1": CUT_KEEP, "via2": CUT_KEEP, "via3": CUT_KEEP}
        for _, other in placed:
            for layer, keep in keeps.items():
                mine = blob if layer == "met4" else stack.shapes[layer][0]
                theirs = other.stub if layer == "met4" else other.shapes[layer][0]
                if mine.enlarged(dbu(keep), dbu(keep)).overlaps(theirs):
                    return False
        return True

    def place_stack(self, net, stack):
        """Place a stack of net. The met4 nodes beside it, and the edges to them, stay the net's way
        out until it is wired: other nets may not wall a stack in."""
        owner = self.id(net)
        k = self.grid.index(*stack.node)
        i, j = stack.node
        grid = self.grid
        beside = [(k + 1, (k, 0)) if i + 1 < grid.nx else None, (k - 1, (k - 1, 0)) if i > 0 else None,
                  (k + grid.nx, (k, 1)) if j + 1 < grid.ny else None, (k - grid.nx, (k - grid.nx, 1)) if j > 0 else None]
        route = self.routes.setdefault(net, Route(net))
        for node, (edge, d) in filter(None, beside):
            self.exits[0].setdefault(node, set()).add(owner)
            self.exits[1][d].setdefault(edge, set()).add(owner)
            route.exits.append((node, (edge, d)))
        self.used_node[0][k] = owner
        self._keep_met4_off(stack.stub, owner)
        route.stacks.append(stack)
        route.nodes.add((0, k))

    def wired(self, net):
        """A net wired whole gives up the ways out it kept beside its stacks."""
        owner = self.id(net)
        for node, (edge, d) in self.routes[net].exits:
            for marks, key in ((self.exits[0], node), (self.exits[1][d], edge)):
                marks.get(key, set()).discard(owner)
                if key in marks and not marks[key]:
                    del marks[key]
        self.routes[net].exits = []

    # ------------------------------------------------ search

    def search(self, net, sources, targets):
        """Cheapest path of states (layer * size + index) from any source to any target, or None."""
        owner, grid = self.id(net), self.grid
        size, nx = grid.size, grid.nx
        points = [divmod(s % size, nx) for s in targets]
        j0, j1 = min(p[0] for p in points), max(p[0] for p in points)
        i0, i1 = min(p[1] for p in points), max(p[1] for p in points)

        def guess(k):
            j, i = divmod(k, nx)
            return STEP_M4 * (max(i0 - i, 0, i - i1) + max(j0 - j, 0, j - j1))

        steps = (STEP_M4, STEP_M5)
        best = {s: 0 for s in sources}
        came = {s: None for s in sources}
        heap = [(guess(s % size), 0, s) for s in sources]
        heapq.heapify(heap)
        while heap:
            _, cost, state = heapq.heappop(heap)
            if cost > best[state]:
                continue
            if state in targets:
                path = []
                while state is not None:
                    path.append(state)
                    state = came[state]
                return path[::-1]
            layer, k = divmod(state, size)
            j, i = divmod(k, nx)
            moves = []
            if i + 1 < nx and self.edge_free(layer, k, 0, owner):
                moves.append((k + 1, steps[layer]))
            if i > 0 and self.edge_free(layer, k - 1, 0, owner):
                moves.append((k - 1, steps[layer]))
            if j + 1 < grid.ny and self.edge_free(layer, k, 1, owner):
                moves.append((k + nx, steps[layer]))
            if j > 0 and self.edge_free(layer, k - nx, 1, owner):
                moves.append((k - nx, steps[layer]))
            for n, step in moves:
                if self.node_free(layer, n, owner):
                    self._relax(heap, best, came, state, layer * size + n, cost + step, guess(n))
            if self.via_free(k, owner):
                self._relax(heap, best, came, state, (1 - layer) * size + k, cost + STEP_VIA, guess(k))
        return None

    @staticmethod
    def _relax(heap, best, came, state, new, cost, guess):
        if cost < best.get(new, cost + 1):
            best[new] = cost
            came[new] = state
            heapq.heappush(heap, (cost + guess, cost, new))

    def connect(self, net, stack):
        """Wire a placed stack of net to the net's wiring so far; raises RoutingError if no path."""
        route = self.routes[net]
        source = self.grid.index(*stack.node)
        if not route.tree or source in route.tree:
            route.tree.add(source)
            return
        path = self.search(net, [source], route.tree)
        if path is None:
            raise RoutingError(f"no path for net {net} to its stack at ({stack.x / 1000:.2f}, {stack.y / 1000:.2f}) um", net)
        self._commit(net, path)

    def _commit(self, net, path):
        owner, size, grid = self.id(net), self.grid.size, self.grid
        route = self.routes[net]
        half5 = dbu(M5_W) // 2
        for a, b in zip(path, path[1:]):
            (la, ka), (lb, kb) = divmod(a, size), divmod(b, size)
            if ka == kb:
                self.used_via[ka] = owner
                route.vias.add(ka)
                continue
            k, d = (min(ka, kb), 0 if abs(ka - kb) == 1 else 1)
            self.used_edge[la][d][k] = owner
            route.edges.add((la, k, d))
        for state in path:
            layer, k = divmod(state, size)
            route.tree.add(state)
            self.used_node[layer][k] = owner
            route.nodes.add((layer, k))
            if layer == 1:
                x, y = grid.point(k)
                self._keep_met5_off(db.Box(x - half5, y - half5, x + half5, y + half5), owner)
        for layer, k, d in route.edges:
            if layer == 1:
                (x, y), step = grid.point(k), grid.pitch
                box = db.Box(x - half5, y - half5, x + half5 + (step if d == 0 else 0), y + half5 + (step if d == 1 else 0))
                self._keep_met5_off(box, owner)

    # ------------------------------------------------ shapes

    def shapes(self, net):
        """{layer name: db.Region} of the net's wiring and stacks, merged."""
        route, grid = self.routes[net], self.grid
        found = {name: db.Region() for name in ("met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")}
        for stack in route.stacks:
            for layer, boxes in stack.shapes.items():
                found[layer].insert(boxes)
            found["met4"].insert(stack.stub)
        for layer, name, width in ((0, "met4", dbu(M4_W)), (1, "met5", dbu(M5_W))):
            half = width // 2
            for each, k in route.nodes:
                if each == layer:
                    x, y = grid.point(k)
                    found[name].insert(db.Box(x - half, y - half, x + half, y + half))
            for each, k, d in route.edges:
                if each == layer:
                    x, y = grid.point(k)
                    found[name].insert(db.Box(x - half, y - half, x + half + (grid.pitch if d == 0 else 0),
                                              y + half + (grid.pitch if d == 1 else 0)))
        for k in route.vias:
            x, y = grid.point(k)
            found["via4"].insert(lo.centred(x, y, dbu(VIA4), dbu(VIA4)))
            found["met4"].insert(lo.centred(x, y, dbu(VIA4_M4), dbu(VIA4_M4)))
            found["met5"].insert(lo.centred(x, y, dbu(M5_W), dbu(M5_W)))
        return {name: region.merged() for name, region in found.items()}

