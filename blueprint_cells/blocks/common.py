# ------------------------------------------------------------------------------------------------
# common.py: groups of a block read from its schematic
# ------------------------------------------------------------------------------------------------
from dataclasses import replace
from itertools import permutations
from pathlib import Path

from .. import layout as lo
from .. import netlist, tech
from ..magic import root
from ..primitives import cc_pair, mim_array, mirror

KIND_OF = {model: kind for kind, model in tech.MODELS.items()}


class Schematic:
    """One cell's schematic: its transistors and MIM units by instance name, and its instances of other
    cells of the project (in the same folder).

    A transistor: nets d, g, s, b, kind, w, l, m. A MIM unit: nets t (top plate), b (bottom plate),
    kind "mim", w, l, m. An instance: the cell's name and its nets in port order.
    """

    def __init__(self, name, path=None):
        path = Path(path) if path else root() / "cells" / f"{name}.spice"
        self.name, self.folder = name, path.parent
        self.ports, devices = netlist.read_subckt(path.read_text(), name)
        self.devices, self.instances = {}, {}
        for inst, nets, model, params in devices:
            inst = inst.lower()
            if model not in KIND_OF:
                if (self.folder / f"{model}.spice").is_file() and not params:
                    self.instances[inst] = (model, nets)
                    continue
                raise lo.LayoutError(f"{name}: {inst} is {model}, neither a device the generators draw nor a cell in {self.folder}")
            kind = KIND_OF[model]
            want = 2 if kind == "mim" else 4
            if len(nets) != want:
                raise lo.LayoutError(f"{name}: {inst} has {len(nets)} terminals, not {want}")
            m = params.get("m", 1)
            if m != int(m) or m < 1:
                raise lo.LayoutError(f"{name}: {inst} m={m}")
            self.devices[inst] = dict(zip("tb" if kind == "mim" else "dgsb", nets)) | {
                "kind": kind, "w": params["w"], "l": params["l"], "m": int(m)}
        self.used = set()

    def take(self, inst):
        inst = inst.lower()
        if inst not in self.devices:
            raise lo.LayoutError(f"{self.name}: the schematic has no device {inst}")
        if inst in self.used:
            raise lo.LayoutError(f"{self.name}: device {inst} placed twice")
        self.used.add(inst)
        return self.devices[inst]

    def left(self, kind=None):
        """Names of the devices not yet placed, of one kind or all."""
        return [n for n, d in self.devices.items() if n not in self.used and (kind is None or d["kind"] == kind)]

    def all_placed(self):
        left = sorted(set(self.devices) - self.used)
        if left:
            raise lo.LayoutError(f"{self.name}: devices of the schematic not placed: {', '.join(left)}")


def renamed(group, inst, mapping):
    """A sub-cell's group as it sits in its parent: ports mapped to the parent's nets, the rest prefixed."""
    net = lambda n: n if not n else mapping.get(n, f"{inst}_{n}")
    rows = [[lo.Unit(f"{inst}_{u.name}", u.kind, u.w, u.l, net(u.left), net(u.gate), net(u.right), net(u.bulk), u.dummy)
             for u in row] for row in group.rows]
    return lo.Group(f"{inst}_{group.name}", group.kind, rows, net(group.ring_net))


def groups_of(name, plans, path=None):
    """Every group of a cell: its own devices by plans[name], then each instance's groups, renamed."""
    sch = Schematic(name, path)
    own = plans[name](sch)
    sch.all_placed()
    groups = list(own)
    for inst, (cell, nets) in sch.instances.items():
        if cell not in plans:
            raise lo.LayoutError(f"{name}: {inst} is a {cell}, which has no layout plan")
        sub_path = sch.folder / f"{cell}.spice"
        sub_ports = netlist.read_subckt(sub_path.read_text(), cell)[0]
        if len(sub_ports) != len(nets):
            raise lo.LayoutError(f"{name}: {inst} gives {len(nets)} nets to {cell}'s {len(sub_ports)} ports")
        mapping = dict(zip(sub_ports, nets))
        groups += [renamed(g, inst, mapping) for g in groups_of(cell, plans, sub_path)[1]]
    return sch, groups


def mim_of(sch, prefix, names, dummy, cols=None):
    """Rows of a MIM array from its units: one shared top plate, a branch per bottom-plate net."""
    devs = [sch.take(n) for n in names]
    sizes = {(d["w"], d["l"]) for d in devs}
    tops = {d["t"] for d in devs}
    if len(sizes) != 1 or next(iter(sizes))[0] != next(iter(sizes))[1]:
        raise lo.LayoutError(f"{sch.name}: MIM units must be square and of one size, found {sorted(sizes)}")
    if len(tops) != 1:
        raise lo.LayoutError(f"{sch.name}: MIM units must share one top plate, found {sorted(tops)}")
    branches = {}
    for d in devs:
        branches[d["b"]] = branches.get(d["b"], 0) + d["m"]
    return mim_array.mim_rows(prefix, devs[0]["w"], list(branches.items()), tops.pop(), dummy, cols)


def mirror_of(sch, prefix, pairs):
    """Rows of a cascoded mirror from [(mirror device, its cascode)]: a shared gate, cascode gate and rail."""
    first, first_c = sch.take(pairs[0][0]), sch.take(pairs[0][1])
    devs = [(first, first_c)] + [(sch.take(a), sch.take(b)) for a, b in pairs[1:]]
    branches, inner = [], {}
    for (a, c), (na, nc) in zip(devs, pairs):
        if (a["g"], a["s"], a["kind"], a["w"], a["l"]) != (first["g"], first["s"], first["kind"], first["w"], first["l"]):
            raise lo.LayoutError(f"{sch.name}: {na} differs from {pairs[0][0]} in gate, rail or size")
        if (c["g"], c["w"], c["l"], c["kind"]) != (first_c["g"], first_c["w"], first_c["l"], first_c["kind"]):
            raise lo.LayoutError(f"{sch.name}: {nc} differs from {pairs[0][1]} in gate or size")
        if c["s"] != a["d"]:
            raise lo.LayoutError(f"{sch.name}: {nc} does not sit on {na} (source {c['s']}, drain {a['d']})")
        branches.append((c["d"], a["m"], c["m"]))
        inner[c["d"]] = a["d"]
    return mirror.mirror_rows(prefix, first["kind"], first["w"], first["l"], first_c["w"], first_c["l"], branches,
                              first["g"], first_c["g"], first["s"], first["b"], inner=inner)


def pair_of(sch, prefix, a, b, tie=None):
    """Rows of a common-centroid pair from its two devices; dummies tied to tie, by default the source."""
    da, db_ = sch.take(a), sch.take(b)
    for key in ("kind", "w", "l", "m", "s", "b"):
        if da[key] != db_[key]:
            raise lo.LayoutError(f"{sch.name}: {a} and {b} differ in {key}")
    return cc_pair.pair_rows(prefix, da["kind"], da["w"], da["l"], da["m"], da["g"], db_["g"], da["d"], db_["d"],
                             da["s"], da["b"], tie=tie)


def chain_segments(sch, name, skip=()):
    """The segments x{name}_1 up, taken from the schematic: (segments, series nodes, top node).

    The segments must run from the bulk rail on one gate and size, and their series nodes may reach
    no other device but those of the kinds in skip.
    """
    segments, k = [], 1
    while f"x{name}_{k}" in sch.devices:
        segments.append(sch.take(f"x{name}_{k}"))
        k += 1
    if not segments:
        raise lo.LayoutError(f"{sch.name}: no segments x{name}_1 up")
    first = segments[0]
    node, inner = first["b"], []
    for k, d in enumerate(segments, 1):
        if (d["kind"], d["w"], d["l"], d["g"], d["b"], d["m"]) != (first["kind"], first["w"], first["l"], first["g"], first["b"], 1):
            raise lo.LayoutError(f"{sch.name}: x{name}_{k} differs from x{name}_1 in kind, size, gate, bulk or m")
        if d["s"] != node:
            raise lo.LayoutError(f"{sch.name}: x{name}_{k} does not sit on {node}")
        inner.append(node)
        node = d["d"]

    # Series nodes reach their two segments only
    chain = {f"x{name}_{k}" for k in range(1, len(segments) + 1)}
    tapped = [n for n in inner[1:] if any(n in (d["d"], d["g"], d["s"], d["b"]) for inst, d in sch.devices.items()
                                          if inst not in chain and d["kind"] not in skip)]
    if tapped:
        raise lo.LayoutError(f"{sch.name}: series nodes of {name} reach other devices: {', '.join(tapped)}")
    return segments, inner, node


def row_of(sch, prefix, names, dummies=True):
    """One row of plain units (sources, diodes, switches) of one kind; dummies tied to the bulk."""
    units = []
    for name in names:
        d = sch.take(name)
        units += [lo.Unit(f"{prefix}_{name}_{k}", d["kind"], d["w"], d["l"], d["s"], d["g"], d["d"], d["b"])
                  for k in range(1, d["m"] + 1)]
    kinds, bulks = {u.kind for u in units}, {u.bulk for u in units}
    if len(kinds) != 1 or len(bulks) != 1:
        raise lo.LayoutError(f"{sch.name}: row {names} mixes kinds or bulks")
    if dummies:
        first, last = units[0], units[-1]
        bulk = first.bulk
        units = [lo.Unit(f"{prefix}_dummyl", first.kind, first.w, first.l, bulk, bulk, bulk, bulk, dummy=True)] + units + \
                [lo.Unit(f"{prefix}_dummyr", last.kind, last.w, last.l, bulk, bulk, bulk, bulk, dummy=True)]
    return units


def nearest_first(units, weights):
    """The units of a row reordered, and turned source for drain where that helps, so that the
    weighted reach of the nets from the row's facing end is least; weights maps nets to weights.

    Only for rows whose order carries no matching, as a row of logic. A unit's length is estimated
    from its diffusion (l + 0.58 um, as the generators draw), not read from Magic.
    """
    def cost(row):
        reach, x = {}, 0.0
        for u in row:
            length = u.l + 0.58
            for net, at in ((u.left, x), (u.gate, x + length / 2), (u.right, x + length)):
                reach[net] = max(reach.get(net, 0.0), at)
            x += length + tech.DEVICE_GAP
        return sum(weights.get(net, 0) * at for net, at in reach.items())
    def turned(row):
        """Each unit turned where that lowers the cost, until none does."""
        row, best = list(row), cost(row)
        again = True
        while again:
            again = False
            for i, u in enumerate(row):
                trial = row[:i] + [swapped(u)] + row[i + 1:]
                if cost(trial) < best - 1e-9:
                    row, best, again = trial, cost(trial), True
        return row
    if len(units) <= 6:
        return min((turned(order) for order in permutations(units)), key=cost)
    # Longer rows, moving one unit at a time from the given order
    row = turned(units)
    again = True
    while again:
        again = False
        for i in range(len(row)):
            for j in range(len(row)):
                trial = list(row)
                trial.insert(j, trial.pop(i))
                trial = turned(trial)
                if cost(trial) < cost(row) - 1e-9:
                    row, again = trial, True
    return row


def folded(units, count):
    """A row of units split into count rows of near-equal length, in order, for a group too wide."""
    if not units or not 1 <= count <= len(units):
        raise lo.LayoutError(f"cannot fold {len(units)} units into {count} rows")
    lengths = [u.l + 0.58 + tech.DEVICE_GAP for u in units]
    share, rows, run = sum(lengths) / count, [[]], 0.0
    for unit, length in zip(units, lengths):
        # Next row once this one passes its share of the length
        if rows[-1] and run + length / 2 > share * len(rows) and len(rows) < count:
            rows.append([])
        rows[-1].append(unit)
        run += length
    return rows


def swapped(unit):
    """A unit turned source for drain."""
    return replace(unit, left=unit.right, right=unit.left)


def turned(rows):
    """Rows with every unit turned source for drain, all alike, so a pair keeps its matching."""
    return [[swapped(u) for u in row] for row in rows]


def arranged(groups, columns):
    """The placement of a plan's groups for placement.columns: columns of (group name, side, space
    below in um), left to right and each bottom to top."""
    by_name = {g.name: g for g in groups}
    placed = []
    for column in columns:
        entries = []
        for name, side, space in column:
            if space:
                entries.append(space)
            entries.append((by_name[name], side))
        placed.append(entries)
    return placed


def header(sch, what):
    return [f"{sch.name}: {what}",
            f"generated by blueprint_cells.blocks from the devices of the {sch.name} schematic"]


MAX_ROW = 16  # units in one row before a family is folded onto a second row
MAX_TRACKS = 8  # source/drain nets under one row of plain units
ROWS_PER_RING = 2  # rows of plain units in one ring: every unit then lies within 15 um of its ring


def _chunks(units):
    """Split a row where it would pass MAX_ROW units or MAX_TRACKS source/drain nets: each net is a
    track under the row, and a row's tracks must leave its units within reach of the ring's taps."""
    chunk, nets = [], set()
    for unit in units:
        grown = nets | {unit.left, unit.right}
        if chunk and (len(chunk) == MAX_ROW or len(grown) > MAX_TRACKS):
            yield chunk
            chunk, grown = [], {unit.left, unit.right}
        chunk.append(unit)
        nets = grown
    if chunk:
        yield chunk


def family_rows(sch, prefix, names):
    """Rows of plain units for devices not in a mirror or pair: one row per size family (w, l), its
    devices' units spread along it so alike ratios share a centroid, dummies at both ends."""
    families = {}
    for name in names:
        d = sch.take(name)
        families.setdefault((d["w"], d["l"]), []).append((name, d))
    rows = []
    for (w, l), members in sorted(families.items()):
        order = mirror.spread([(name, d["m"]) for name, d in members])
        byname = dict(members)
        count = {}
        units = []
        for name in order:
            d = byname[name]
            count[name] = count.get(name, 0) + 1
            units.append(lo.Unit(f"{prefix}_{name}_{count[name]}", d["kind"], w, l, d["s"], d["g"], d["d"], d["b"]))
        bulk, kind = units[0].bulk, units[0].kind
        for chunk in _chunks(units):
            k = len(rows)
            rows.append([lo.Unit(f"{prefix}_dummy{k}l", kind, w, l, bulk, bulk, bulk, bulk, dummy=True)] + chunk +
                        [lo.Unit(f"{prefix}_dummy{k}r", kind, w, l, bulk, bulk, bulk, bulk, dummy=True)])
    return rows


def kind_groups(sch, prefix):
    """The devices not yet placed, one group per transistor kind (each ringed on its one bulk)."""
    groups = []
    for kind, short in (("nfet", "n"), ("pfet", "p")):
        names = sch.left(kind)
        if not names:
            continue
        bulks = {sch.devices[n]["b"] for n in names}
        if len(bulks) > 1:
            raise lo.LayoutError(f"{sch.name}: {kind} devices on more than one bulk: {sorted(bulks)}")
        rows, bulk = family_rows(sch, f"x{prefix}{kind}", names), bulks.pop()
        # At most ROWS_PER_RING rows in one ring, so no diffusion lies 15 um from a tap (LU.2, LU.3).
        for k in range(0, len(rows), ROWS_PER_RING):
            suffix = "" if len(rows) <= ROWS_PER_RING else str(k // ROWS_PER_RING)
            groups.append(lo.Group(f"{prefix}{short}{suffix}", kind, rows[k:k + ROWS_PER_RING], bulk))
    return groups
