# ------------------------------------------------------------------------------------------------
# channel.py: the channel's six blocks placed and wired whole
# ------------------------------------------------------------------------------------------------
"""The channel drawn whole (`python -m blueprint_cells.build channel`).

Each block's own drawn cell, the one `make layout` writes for it, is placed unchanged on the
floorplan below, so its signed-off extraction still holds inside the channel. The instances and
their nets come from cells/channel.spice; the wires between blocks run on met4 and met5 and follow
those nets, and the netlist of what was drawn is written from the same description.
"""
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layout as lo
from . import netlist, routing, tech
from .blocks import BLOCKS
from .magic import root
from .tech import dbu

NAME = "channel"
GAP  = 4.0  # um between neighbouring blocks' outlines: HV nwell to nwell (nwell.8, 2.0) and hvi (0.7), margin

ORIENTATIONS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
                "M0": db.Trans.M0, "M45": db.Trans.M45, "M90": db.Trans.M90, "M135": db.Trans.M135}

# ---------------------------------------------------------------- floorplan
# Instance, orientation, and where it stands: beside an instance placed before it, and aligned
# with it by a distance in um between their lower or left edges, by a port of each (their labels
# in line), or by the edge of a third instance.
#
# The references stand under the integrator, turned so their OUT comes up under SUM's spine. The
# comparator stands on its side left of the integrator, its inputs facing the integrator's OUT
# spine. The sampler stands 103.5 um up the comparator's side, so its IN spine is level with the
# comparator's OUT spine in the core. The buffer and the bias share the lowest row.
FLOORPLAN = [
    ("xintegrator", "R0",  None),
    ("xreferences", "M0",  ("below", "xintegrator", ("OUT", "SUM"))),
    ("xcomparator", "R90", ("left",  "xintegrator", 0.0)),
    ("xsampler",    "M90", ("left",  "xcomparator", 103.5)),
    ("xbuffer",     "R0",  ("below", "xreferences", ("left", "xsampler"))),
    ("xbias",       "R0",  ("right", "xbuffer",     0.0)),
]

# Groups that no top-level wire crosses: capacitor arrays, input pairs, matched chains. A pair of
# groups keeps wires off the box around both: the comparator's thresholds, their capacitors and
# the channel of their spines between them.
KEEP_OUT = [
    ("xcomparator", ("mim_up", "ten_up")), ("xcomparator", ("cg_p", "up_load")), ("xcomparator", "pair_up"),
    ("xcomparator", ("ten_dn", "mim_dn")), ("xcomparator", ("dn_load", "tl_p")), ("xcomparator", "pair_dn"),
    ("xintegrator", "xbank_mim"), ("xintegrator", "xota_pair"),
    ("xreferences", "sink_chains"), ("xreferences", "source_chains"),
    ("xbuffer", "pass_cascode"), ("xbuffer", "input_pair"),
]
KEEP_MARGIN = 1.0  # um around a keep-out box

# Spines of the summing node, the electrode's current and U, along which no other net runs; other
# nets may cross them.
QUIET = [("xintegrator", "SUM"), ("xreferences", "OUT"), ("xintegrator", "IIN"), ("xbuffer", "OUT"),
         ("xbuffer", "IIN"), ("xintegrator", "OUT"), ("xcomparator", "VIN")]
QUIET_REACH = 1.2  # um at least between a quiet spine and another net's wire along it

# The summing node, the integrator's output and the decision are wired first, so they take the
# shortest paths.
FIRST = ("sum", "out", "decision")
ATTEMPTS = 12  # wirings tried, each with the nets that failed before it first


# ---------------------------------------------------------------- description

@dataclass
class Instance:
    name: str
    block: str
    nets: dict  # block port: channel net


@dataclass
class Description:
    ports: list
    instances: dict
    nets: dict  # net: [(instance, block port)]


def describe(schematic=None, floorplan=FLOORPLAN):
    """The channel's instances and nets from its schematic, checked with the floorplan before drawing."""
    path = Path(schematic) if schematic else root() / "cells" / f"{NAME}.spice"
    try:
        ports, devices = netlist.read_subckt(path.read_text(), NAME)
    except netlist.NetlistError as error:
        raise lo.LayoutError(f"{NAME}: {error}") from None
    instances = {}
    for inst, nets, model, params in devices:
        if model not in BLOCKS:
            raise lo.LayoutError(f"{NAME}: {inst} is a {model}, which is no block with a layout")
        if params:
            raise lo.LayoutError(f"{NAME}: {inst} carries parameters {sorted(params)}")
        if inst in instances:
            raise lo.LayoutError(f"{NAME}: instance {inst} twice")
        block_path = path.parent / f"{model}.spice"
        try:
            block_ports = netlist.read_subckt(block_path.read_text(), model)[0]
        except (OSError, netlist.NetlistError) as error:
            raise lo.LayoutError(f"{NAME}: {inst}'s block {model} has no readable schematic ({error})") from None
        if len(block_ports) != len(nets):
            raise lo.LayoutError(f"{NAME}: {inst} gives {len(nets)} nets to {model}'s {len(block_ports)} ports")
        instances[inst] = Instance(inst, model, dict(zip(block_ports, nets)))

    # Every port and every net wired
    nets = {}
    for inst in instances.values():
        for port, net in inst.nets.items():
            nets.setdefault(net, []).append((inst.name, port))
    missing = [p for p in ports if p not in nets]
    if missing:
        raise lo.LayoutError(f"{NAME}: ports with no wire: {', '.join(missing)}")
    alone = sorted(net for net, pins in nets.items() if len(pins) == 1 and net not in ports)
    if alone:
        raise lo.LayoutError(f"{NAME}: nets that reach one block port and no channel port: {', '.join(alone)}")

    # Every instance placed once, beside one placed before it
    placed = []
    for inst, orientation, where in floorplan:
        if inst not in instances:
            raise lo.LayoutError(f"{NAME}: the floorplan places {inst}, which the schematic does not hold")
        if inst in placed:
            raise lo.LayoutError(f"{NAME}: the floorplan places {inst} twice")
        if orientation not in ORIENTATIONS:
            raise lo.LayoutError(f"{NAME}: {inst} turned {orientation!r}, not one of {', '.join(ORIENTATIONS)}")
        if where is None:
            if placed:
                raise lo.LayoutError(f"{NAME}: only the first instance stands without a neighbour, not {inst}")
        elif not (isinstance(where, tuple) and len(where) == 3):
            raise lo.LayoutError(f"{NAME}: {inst} stands at {where!r}, not (side, neighbour, alignment)")
        else:
            side, neighbour, align = where
            if side not in ("below", "above", "left", "right") or neighbour not in placed:
                raise lo.LayoutError(f"{NAME}: {inst} stands {side} {neighbour}, which is not placed before it")
            if isinstance(align, tuple) and align[0] in ("left", "bottom") and align[1] not in placed:
                raise lo.LayoutError(f"{NAME}: {inst} is aligned with {align[1]}, which is not placed before it")
        placed.append(inst)
    unplaced = sorted(set(instances) - set(placed))
    if unplaced:
        raise lo.LayoutError(f"{NAME}: instances with no place on the floorplan: {', '.join(unplaced)}")
    return Description(list(ports), instances, nets)


def netlist_text(description, header):
    """The channel's subcircuit: one instance line per block, with its nets in port order."""
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {NAME} {' '.join(description.ports)}")
    width = max(len(name) for name in description.instances)
    for inst in description.instances.values():
        lines.append(f"{inst.name:<{width}} {' '.join(inst.nets.values())} {inst.block}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- blocks into one layout

def adopt(layout, built):
    """A block's cell tree copied unchanged into layout; returns the block's top cell there.

    Cells already present by name, the Magic devices that blocks share, are taken as they are.
    """
    source, top = built.layout, built.cell
    called = set(top.called_cells()) | {top.cell_index()}
    mapping = {}
    for index in source.each_cell_bottom_up():
        if index not in called:
            continue
        cell = source.cell(index)
        existing = layout.cell(cell.name)
        if existing is not None:
            if existing.bbox() != cell.bbox() or existing.child_cells() != cell.child_cells():
                raise lo.LayoutError(f"{NAME}: two different cells named {cell.name}")
            mapping[index] = existing.cell_index()
            continue
        new = layout.create_cell(cell.name)
        for layer in source.layer_indexes():
            shapes = cell.shapes(layer)
            if not shapes.is_empty():
                new.shapes(layout.layer(source.get_info(layer))).insert(shapes)
        for inst in cell.each_inst():
            array = inst.cell_inst.dup()
            array.cell_index = mapping[array.cell_index]
            new.insert(array)
        mapping[index] = new.cell_index()
    return layout.cell(mapping[top.cell_index()])


def group_box(layout, cell, group):
    """Outline of a group's subcell as placed in its block."""
    sub = layout.cell(f"{cell.name}__{group}")
    boxes = [each.bbox() for each in cell.each_inst() if sub is not None and each.cell_index == sub.cell_index()]
    if not boxes:
        raise lo.LayoutError(f"{NAME}: no group {group} in {cell.name}")
    return boxes[0]


def spines(layout, cell, nets, port):
    """The met1 pieces of a port's net drawn in the block's own cell: its spines and pads."""
    l2n, regions = nets
    net = l2n.netlist().circuit_by_name(cell.name).net_by_name(port)
    if net is None:
        raise lo.LayoutError(f"{NAME}: {cell.name} has no net labelled {port}")
    top_met1 = db.Region(cell.shapes(layout.layer(*tech.LAYERS["met1"])))
    return [p.bbox() for p in (top_met1 & l2n.shapes_of_net(net, regions["met1"], True)).merged().each()]


def label_at(cell, text):
    """Position of a met1 label in the cell itself."""
    for shape in cell.shapes(lo.layer(cell.layout(), "met1_label")).each():
        if shape.is_text() and shape.text.string == text:
            return shape.text.trans.disp
    raise lo.LayoutError(f"{NAME}: {cell.name} has no label {text}")


def place(description, cells, floorplan=FLOORPLAN):
    """{instance: db.Trans} of the floorplan."""
    trans, boxes = {}, {}
    gap = dbu(GAP)
    for inst, orientation, where in floorplan:
        cell = cells[description.instances[inst].block]
        turned = db.Trans(ORIENTATIONS[orientation])
        box = turned * cell.bbox()
        if where is None:
            shift = db.Vector(0, 0)
        else:
            side, neighbour, align = where
            other = boxes[neighbour]
            if isinstance(align, tuple) and align[0] in ("left", "bottom"):
                mine_at = {"left": boxes[align[1]].left - box.left, "bottom": boxes[align[1]].bottom - box.bottom}[align[0]]
            elif isinstance(align, tuple):
                mine = turned * label_at(cell, align[0])
                theirs = trans[neighbour] * label_at(cells[description.instances[neighbour].block], align[1])
                mine_at = (theirs.x - mine.x) if side in ("below", "above") else (theirs.y - mine.y)
            else:
                mine_at = (other.left - box.left if side in ("below", "above") else other.bottom - box.bottom) + dbu(align)
            if side == "below":
                shift = db.Vector(mine_at, other.bottom - gap - box.top)
            elif side == "above":
                shift = db.Vector(mine_at, other.top + gap - box.bottom)
            elif side == "left":
                shift = db.Vector(other.left - gap - box.right, mine_at)
            else:
                shift = db.Vector(other.right + gap - box.left, mine_at)
        trans[inst] = db.Trans(turned, shift)
        boxes[inst] = trans[inst] * cell.bbox()
    names = list(boxes)
    for k, a in enumerate(names):
        for b in names[k + 1:]:
            if boxes[a].enlarged(gap - 1, gap - 1).overlaps(boxes[b]):
                raise lo.LayoutError(f"{NAME}: {a} and {b} stand closer than {GAP} um")
    return trans


# ---------------------------------------------------------------- ports of the blocks

def connectivity(layout, cell):
    """The block's metal nets, from li up to met4, named by its met1 port labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm")
    regions = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in names}
    labels = l2n.make_text_layer(layout.layer(*tech.LAYERS["met1_label"]), "labels")
    # A via3 over capm lands on the MIM's top plate, not on the met3 under it.
    on_met3, on_capm = regions["via3"] - regions["capm"], regions["via3"] & regions["capm"]
    l2n.register(on_met3, "via3_met3")
    l2n.register(on_capm, "via3_capm")
    chain = ["li", "mcon", "met1", "via1", "met2", "via2", "met3"]
    for name in chain + ["met4", "capm"]:
        l2n.connect(regions[name])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(regions[a], regions[b])
    for a, b in (("met3", on_met3), (on_met3, "met4"), ("capm", on_capm), (on_capm, "met4")):
        l2n.connect(regions[a] if isinstance(a, str) else a, regions[b] if isinstance(b, str) else b)
    l2n.connect(regions["met1"], labels)
    l2n.extract_netlist()
    return l2n, regions


def port_stacks(layout, cell, nets, trans, ports, grid, keepouts):
    """{port: [routing.Stack]} of every place where a via stack reaches the port from above."""
    l2n, regions = nets
    circuit = l2n.netlist().circuit_by_name(cell.name)
    flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged().transformed(trans)
            for name in ("met2", "met3", "met4", "capm", "via1", "via2", "via3")}
    top_met1 = db.Region(cell.shapes(layout.layer(*tech.LAYERS["met1"]))).merged()
    landing = trans * db.Box(0, 0, dbu(tech.PAD_X), dbu(tech.PAD_Y))
    landing = (landing.width(), landing.height())
    half, half_along = dbu(routing.M4_W) // 2, dbu(tech.PAD_Y) // 2
    found = {}
    for port in ports:
        net = circuit.net_by_name(port)
        if net is None:
            raise lo.LayoutError(f"{NAME}: {cell.name} has no net labelled {port}")
        own = {name: l2n.shapes_of_net(net, regions[name], True).merged().transformed(trans)
               for name in ("met1", "met2", "met3")}
        stacks = []
        for piece in (top_met1 & l2n.shapes_of_net(net, regions["met1"], True)).merged().each():
            box = trans * piece.bbox()
            window = box.enlarged(dbu(3), dbu(3))
            clip = lambda region: region & db.Region(window)
            around = routing.Surroundings(
                own={name: clip(own[name]) for name in own},
                other={name: clip(flat[name]) - clip(own[name]) for name in ("met2", "met3")},
                cuts={name: clip(flat[name]) for name in ("via1", "via2", "via3")},
                capm=clip(flat["capm"]), met4=clip(flat["met4"]))
            for x, y in places_along(box, around, half_along):
                shapes = routing.stack_shapes(x, y, landing)
                if not routing.place_fits(shapes, around):
                    continue
                for node in grid.around(x, y):
                    nx, ny = grid.x0 + node[0] * grid.pitch, grid.y0 + node[1] * grid.pitch
                    # One rectangle over the pad and the node, so no notch opens where a wire leaves.
                    stub = db.Box(nx - half, ny - half, nx + half, ny + half) + shapes["met4"][0]
                    if routing.stub_fits(stub, around, keepouts):
                        stacks.append(routing.Stack(x, y, shapes, stub, node))
        found[port] = stacks
    return found


STACK_STEP = 0.4  # um between the stack centres tried along a spine


def places_along(box, around, half_along):
    """Stack centres tried on a spine: along its centre line, every STACK_STEP where no other net's
    met2 or met3 stands within the stack's reach; a short pad offers its centre alone."""
    centre = box.center()
    upright = box.height() > box.width()
    low, high = (box.bottom, box.top) if upright else (box.left, box.right)
    low, high = low + half_along, high - half_along
    if high - low < dbu(STACK_STEP):
        return [(centre.x, centre.y)]
    line = db.Box(centre.x - 1, low, centre.x + 1, high) if upright else db.Box(low, centre.y - 1, high, centre.y + 1)
    reach = {"met2": dbu(routing.M2_KEEP + tech.VIA2_PAD / 2), "met3": dbu(routing.M3_KEEP + routing.M3_ISLAND / 2)}
    blocked = db.Region([p.bbox().enlarged(reach[name], reach[name]) for name in reach for p in around.other[name].each()])
    places = []
    for piece in (db.Region(line) - blocked).each():
        span = piece.bbox()
        start, end = (span.bottom, span.top) if upright else (span.left, span.right)
        for at in range(-(-start // 5) * 5, end + 1, dbu(STACK_STEP)):
            places.append((centre.x, at) if upright else (at, centre.y))
    return places


# ---------------------------------------------------------------- the channel

@dataclass
class Channel(lo.Built):
    """The drawn channel: each instance's transformation, each net's wiring ({layer: db.Region}) and
    wire length (um), its stacks' met4 pads and stubs (db.Region), the keep-out boxes, the quiet
    spines [(box, net)], and the wiring attempts it took."""
    places: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)
    stubs: dict = field(default_factory=dict)
    lengths: dict = field(default_factory=dict)
    keepouts: list = field(default_factory=list)
    quiet: list = field(default_factory=list)
    attempts: int = 0


def build(schematic=None, blocks=None, floorplan=FLOORPLAN):
    """The channel's layout and netlist. blocks may hold blocks already built ({name: lo.Built})."""
    description = describe(schematic, floorplan)
    blocks = dict(blocks or {})
    for inst in description.instances.values():
        if inst.block not in blocks:
            blocks[inst.block] = BLOCKS[inst.block]()

    # Blocks' cells into one layout, placed
    layout, top = lo.new_cell(NAME)
    cells = {inst.block: adopt(layout, blocks[inst.block]) for inst in description.instances.values()}
    trans = place(description, cells, floorplan)
    for inst, t in trans.items():
        top.insert(db.CellInstArray(cells[description.instances[inst].block].cell_index(), t))
    outline = top.bbox()

    # Keep-out boxes, quiet spines and the blocks' met4
    grid = routing.Grid.over(outline, dbu(1.0))
    keepouts = []
    for inst, groups in KEEP_OUT:
        block = description.instances[inst].block
        box = db.Box()
        for group in groups if isinstance(groups, tuple) else (groups,):
            box += group_box(layout, cells[block], group)
        keepouts.append((trans[inst] * box).enlarged(dbu(KEEP_MARGIN), dbu(KEEP_MARGIN)))
    nets = {block: connectivity(layout, cell) for block, cell in cells.items()}
    quiet = []
    for inst, port in QUIET:
        block = description.instances[inst].block
        quiet += [(trans[inst] * box, description.instances[inst].nets[port])
                  for box in spines(layout, cells[block], nets[block], port)]
    met4 = [p.bbox() for p in db.Region(top.begin_shapes_rec(lo.layer(layout, "met4"))).merged().each()]

    # Via stacks of every block port
    options = {}
    for inst in description.instances.values():
        found = port_stacks(layout, cells[inst.block], nets[inst.block], trans[inst.name], list(inst.nets), grid, keepouts)
        for port, stacks in found.items():
            if not stacks:
                raise routing.RoutingError(f"{NAME}: no via stack reaches {inst.name}'s port {port}")
            options[(inst.name, port)] = stacks

    # Nets wired, the first ones first
    # A net the grid cannot wire goes first in the next attempt.
    order = [n for n in FIRST if n in description.nets] + \
        sorted((n for n in description.nets if n not in FIRST), key=lambda n: spread(options, description.nets[n]))
    for attempt in range(ATTEMPTS):
        router = routing.Router(grid)
        for box in keepouts:
            router.block(box, (0, 1))
        for box in met4:
            router.block(box, (0,), dbu(routing.M4_KEEP))
        for box, net in quiet:
            router.quiet(box, net, dbu(QUIET_REACH))
        chosen = choose_stacks(description, options, router)
        try:
            for net in order:
                for stack in nearest_order([chosen[p] for p in description.nets[net]]):
                    router.connect(net, stack)
                router.wired(net)
            break
        except routing.RoutingError as error:
            if attempt == ATTEMPTS - 1 or error.net not in order:
                raise routing.RoutingError(f"{NAME}: {error} (attempt {attempt + 1} of {ATTEMPTS})", error.net) from None
            order.remove(error.net)
            order.insert(0, error.net)

    # Shapes and labels
    wiring = {net: router.shapes(net) for net in order}
    for net in order:
        for name, region in wiring[net].items():
            top.shapes(lo.layer(layout, name)).insert(region)
        first = chosen[description.nets[net][0]]
        lo.label(top, "met4", net, first.x, first.y)
    lengths = {net: router.routes[net].length(grid) for net in order}

    header = [f"{NAME}: the six blocks placed and wired as the sigma-delta loop",
              "generated by blueprint_cells.channel from the instances of the channel schematic"]
    units = [u for inst in description.instances.values() for u in blocks[inst.block].units]
    stubs = {net: db.Region([stack.stub for stack in router.routes[net].stacks]) for net in order}
    return Channel(layout, top, netlist_text(description, header), list(description.ports), units, places=trans,
                   wiring=wiring, lengths=lengths, stubs=stubs, keepouts=keepouts, quiet=quiet, attempts=attempt + 1)


def summary(drawn):
    """One line on the wires that matter most, for the build's log."""
    wires = ", ".join(f"{net} {drawn.lengths[net]:.1f} um" for net in FIRST if net in drawn.lengths)
    return f"wires {wires}; wired at attempt {drawn.attempts}"


def choose_stacks(description, options, router):
    """One via stack for each block port, clear of the stacks placed before it.

    Ports with the fewest places go first. A net of two ports takes the nearest pair of places;
    a port of a larger net takes the place nearest the middle of the others' places.
    """
    centres = {pin: centre(stacks) for pin, stacks in options.items()}
    placed, chosen = [], {}

    def take(pin, net, stack):
        router.place_stack(net, stack)
        placed.append((net, stack))
        chosen[pin] = stack

    for pin in sorted(options, key=lambda p: (len(options[p]), p)):
        if pin in chosen:
            continue
        net = description.instances[pin[0]].nets[pin[1]]
        others = [p for p in description.nets[net] if p != pin]
        if len(others) == 1 and others[0] not in chosen:
            other = others[0]
            pairs = sorted(((a, b) for a in options[pin] for b in options[other]),
                           key=lambda ab: abs(ab[0].x - ab[1].x) + abs(ab[0].y - ab[1].y))
            for a, b in pairs:
                if router.stack_free(net, a, placed) and router.stack_free(net, b, placed + [(net, a)]):
                    take(pin, net, a)
                    take(other, net, b)
                    break
            else:
                raise routing.RoutingError(f"{NAME}: no pair of via stacks for {net} clear of other nets'")
            continue
        aims = [(chosen[p].x, chosen[p].y) if p in chosen else centres[p] for p in others] or [centres[pin]]
        aim = (sum(x for x, _ in aims) / len(aims), sum(y for _, y in aims) / len(aims))
        for stack in sorted(options[pin], key=lambda s: abs(s.x - aim[0]) + abs(s.y - aim[1])):
            if router.stack_free(net, stack, placed):
                take(pin, net, stack)
                break
        else:
            raise routing.RoutingError(f"{NAME}: every via stack of {pin[0]}'s port {pin[1]} clashes with another net's")
    return chosen


def centre(stacks):
    return sum(s.x for s in stacks) / len(stacks), sum(s.y for s in stacks) / len(stacks)


def spread(options, pins):
    """Half the perimeter of the box around the middles of the pins' via stack places, dbu."""
    middles = [centre(options[pin]) for pin in pins]
    xs, ys = [x for x, _ in middles], [y for _, y in middles]
    return max(xs) - min(xs) + max(ys) - min(ys)


def nearest_order(stacks):
    """The stacks in the order a tree grows from the first: each next one nearest to those before."""
    left, done = list(stacks[1:]), [stacks[0]]
    while left:
        best = min(left, key=lambda s: min(abs(s.x - d.x) + abs(s.y - d.y) for d in done))
        left.remove(best)
        done.append(best)
    return done
