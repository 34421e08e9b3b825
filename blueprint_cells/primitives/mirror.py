# ------------------------------------------------------------------------------------------------
# mirror.py: cascoded current mirror rows with dummies
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from .. import magic


def spread(branches):
    """Order of branch names along a row: each branch's units evenly spaced over the row."""
    total = sum(count for _, count in branches)
    slots = [((k + 0.5) * total / count, n, name) for n, (name, count) in enumerate(branches) for k in range(count)]
    return [name for _, _, name in sorted(slots)]


def mirror_rows(prefix, kind, w, l, wc, lc, branches, gate, cascode_gate, rail, bulk, dummies=True, inner=None):
    """The logical description: [mirror row, cascode row].

    The mirror units (gate, rail, inner node) stand under their cascodes (cascode gate, inner node,
    output). A branch whose output is the gate net itself is the diode of a low-voltage cascode
    mirror. Each row spreads its branches' units so every branch's centroid sits near its centre.

    branches is [(output net, mirror units)] or [(output net, mirror units, cascode units)]: a folded
    branch carries less current in its cascode than in its mirror unit. inner names the node between a
    branch's mirror units and its cascodes where a block uses it (a folding node); the others get names
    of their own.
    """
    if not branches:
        raise ValueError("mirror: no branch")
    branches = [(b[0], b[1], b[1]) if len(b) == 2 else tuple(b) for b in branches]
    outs = [out for out, _, _ in branches]
    if len(set(outs)) != len(outs):
        raise ValueError(f"mirror: an output is named twice in {outs}")
    for out, count, count_c in branches:
        if not out:
            raise ValueError("mirror: an empty output name")
        for c in (count, count_c):
            if not (isinstance(c, int) and 1 <= c <= 32):
                raise ValueError(f"mirror branch {out}: {c} units, 1 to 32")
    if sum(c for _, c, _ in branches) > 48 or sum(c for _, _, c in branches) > 48:
        raise ValueError("mirror: more than 48 units in a row")
    magic.check_params(kind, w, l)
    magic.check_params(kind, wc, lc)
    for key, value in (("gate", gate), ("cascode_gate", cascode_gate), ("rail", rail)):
        if not value:
            raise ValueError(f"mirror {key} is empty")
    inner = {out: f"{prefix}_x{out}" for out in outs} | dict(inner or {})
    if set(inner) - set(outs):
        raise ValueError(f"mirror: inner nodes named for no branch: {sorted(set(inner) - set(outs))}")
    bottom, top = [], []
    for out in spread([(o, c) for o, c, _ in branches]):
        bottom.append(lo.Unit(f"{prefix}_m{out}_{len(bottom) + 1}", kind, w, l, rail, gate, inner[out], bulk))
    for out in spread([(o, c) for o, _, c in branches]):
        top.append(lo.Unit(f"{prefix}_c{out}_{len(top) + 1}", kind, wc, lc, inner[out], cascode_gate, out, bulk))
    if dummies:
        bottom = [lo.Unit(f"{prefix}_dummy0l", kind, w, l, rail, rail, rail, bulk, dummy=True)] + bottom + \
                 [lo.Unit(f"{prefix}_dummy0r", kind, w, l, rail, rail, rail, bulk, dummy=True)]
        top = [lo.Unit(f"{prefix}_dummy1l", kind, wc, lc, rail, rail, rail, bulk, dummy=True)] + top + \
              [lo.Unit(f"{prefix}_dummy1r", kind, wc, lc, rail, rail, rail, bulk, dummy=True)]
    # An nfet mirror hangs from the rail below, a pfet one from the rail above.
    return [bottom, top] if kind == "nfet" else [top, bottom]
