# ------------------------------------------------------------------------------------------------
# switched_source.py: series-chain current unit with its switches
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from .. import magic

MAX_SEGMENTS = 48  # series segments in one chain
MAX_PER_ROW  = 16  # segments in one row
MAX_SWITCHES = 2   # a replica switch, or a steering pair


def series_nodes(prefix, segments):
    """The nodes between a chain's segments, rail end first."""
    return [f"{prefix}_{k}" for k in range(1, segments)]


def check(prefix, kind, w, l, segments, per_row, gate, rail, top, bulk, switches, switch_w, switch_l, dummy_l):
    """Refuse a unit that can't be drawn or would short itself, before anything is drawn."""
    for what, count, most in (("segments", segments, MAX_SEGMENTS), ("segments a row", per_row, MAX_PER_ROW)):
        if not (isinstance(count, int) and not isinstance(count, bool) and 1 <= count <= most):
            raise ValueError(f"switched source {prefix}: {count} {what}, 1 to {most}")
    if segments % per_row:
        raise ValueError(f"switched source {prefix}: {segments} segments do not fill rows of {per_row}")
    magic.check_params(kind, w, l)
    magic.check_params(kind, w, dummy_l)
    magic.check_params(kind, switch_w, switch_l)
    nets = {"prefix": prefix, "gate": gate, "rail": rail, "top": top, "bulk": bulk}
    for key, value in nets.items():
        if not value:
            raise ValueError(f"switched source: {key} is empty")
    inner = set(series_nodes(prefix, segments))
    if len({gate, rail, top}) != 3 or inner & {gate, rail, top, bulk}:
        raise ValueError(f"switched source {prefix}: gate, rail, top and the series nodes need names of their own")
    if not 1 <= len(switches) <= MAX_SWITCHES:
        raise ValueError(f"switched source {prefix}: {len(switches)} switches, 1 to {MAX_SWITCHES}")
    roles, drains = [s[0] for s in switches], [s[1] for s in switches]
    for role, drain, switch_gate in switches:
        if not role or not drain or not switch_gate:
            raise ValueError(f"switched source {prefix}: a switch with an empty role, drain or gate")
        if drain in {top, rail} | inner or switch_gate in {top} | inner:
            raise ValueError(f"switched source {prefix}: switch {role} shorts the chain ({drain}, gate {switch_gate})")
    if len(set(roles)) != len(roles) or len(set(drains)) != len(drains):
        raise ValueError(f"switched source {prefix}: switch roles and drains must differ, found {roles} to {drains}")


# ---------------------------------------------------------------- rows

def chain_rows(prefix, kind, w, l, segments, per_row, gate, rail, top, bulk, dummies=True, dummy_l=None):
    """The chain in rows of per_row segments, rail end first.

    Segment 1 stands at the left of the first row on the rail. Each next row runs back, so its first
    segment stands over the last one of the row below and every series node joins two neighbours or
    two strips one above the other. With an even count of rows the top node ends at the left too.
    With dummies, each row has a dummy at both ends on the bulk, of length dummy_l.
    """
    dummy_l = l if dummy_l is None else dummy_l
    nodes = [rail] + series_nodes(prefix, segments) + [top]
    rows = []
    for r in range(segments // per_row):
        row = []
        for k in range(r * per_row, (r + 1) * per_row):
            row.append(lo.Unit(f"x{prefix}_{k + 1}", kind, w, l, nodes[k], gate, nodes[k + 1], bulk))
        if r % 2:
            row = [lo.Unit(u.name, kind, w, l, u.right, gate, u.left, bulk) for u in reversed(row)]
        if dummies:
            row = [lo.Unit(f"x{prefix}_dummy{r}l", kind, w, dummy_l, bulk, bulk, bulk, bulk, dummy=True)] + row + \
                  [lo.Unit(f"x{prefix}_dummy{r}r", kind, w, dummy_l, bulk, bulk, bulk, bulk, dummy=True)]
        rows.append(row)
    return rows


def switch_row(prefix, kind, w, l, top, switches, bulk, dummies=True):
    """The switches from the top node, one unit each, dummies at both ends on the bulk."""
    row = [lo.Unit(f"x{prefix}_{role}", kind, w, l, top, switch_gate, drain, bulk) for role, drain, switch_gate in switches]
    if dummies:
        row = [lo.Unit(f"x{prefix}_dummysl", kind, w, l, bulk, bulk, bulk, bulk, dummy=True)] + row + \
              [lo.Unit(f"x{prefix}_dummysr", kind, w, l, bulk, bulk, bulk, bulk, dummy=True)]
    return row


def unit_rows(prefix, kind, w, l, segments, per_row, gate, rail, top, switches, bulk=None, switch_w=None,
              switch_l=0.5, dummies=True, dummy_l=None):
    """The logical description of one unit: the chain's rows, then the switch row.

    The chain of segments units of w by l from rail to top shares one gate. Each switch is
    (role, drain, gate), from top to its drain: one always-on replica switch, or a steering pair.
    Units are named x{prefix}_{segment} and x{prefix}_{role}, series nodes {prefix}_{segment}.
    """
    bulk = bulk or rail
    switch_w = w if switch_w is None else switch_w
    dummy_l = l if dummy_l is None else dummy_l
    check(prefix, kind, w, l, segments, per_row, gate, rail, top, bulk, list(switches), switch_w, switch_l, dummy_l)
    return chain_rows(prefix, kind, w, l, segments, per_row, gate, rail, top, bulk, dummies, dummy_l) + \
        [switch_row(prefix, kind, switch_w, switch_l, top, list(switches), bulk, dummies)]
