# ------------------------------------------------------------------------------------------------
# bias.py: layout plan of the bias distributor
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from ..primitives.switched_source import chain_rows
from .common import arranged, chain_segments, row_of, swapped

WHAT = "bias distributor"

# Ports: their spines stand nearest the rings, the gates of the OTA first.
SHORT = ("VBN", "VBP", "VCN", "VCP", "VBNC", "VBPC", "IBIAS")

DUMMY_L = 1.0  # um, end dummies of the rows


# ---------------------------------------------------------------- chains

def chain(sch, name, turn=False):
    """The segments x{name}_1 up in one run, rail end first, or turned end for end: (units, series nodes).

    The segments must run from the bulk rail on one gate and size, and their series nodes may reach
    no other device, so that each joins its two segments in place.
    """
    segments, inner, top = chain_segments(sch, name)
    first = segments[0]
    (row,) = chain_rows(name, first["kind"], first["w"], first["l"], len(segments), len(segments), first["g"],
                        first["b"], top, first["b"], dummies=False)
    if turn:
        row = [swapped(u) for u in reversed(row)]
    return row, inner[1:]


def row(prefix, runs):
    """One row of runs of units side by side, a short dummy on the bulk at both ends: (row, joined)."""
    units = [u for run, _ in runs for u in run]
    joined = [n for _, nodes in runs for n in nodes]
    ends = [lo.Unit(f"{prefix}_dummy{side}", end.kind, end.w, DUMMY_L, end.bulk, end.bulk, end.bulk, end.bulk, dummy=True)
            for side, end in (("l", units[0]), ("r", units[-1]))]
    return [ends[0]] + units + [ends[1]], joined


def group(name, rows):
    """A group of rows ringed on the bulk of its first unit, the series nodes joined in place and the
    end dummies tied to the ring."""
    units = [r for r, _ in rows]
    joined = tuple(n for _, nodes in rows for n in nodes)
    return lo.Group(name, units[0][0].kind, units, units[0][0].bulk, joined=joined, tie_dummies=True)


def plan(sch):
    # NMOS mirrors of the master, and the comparator's n gate with its feeder
    # Each feeder chain stands beside the diode it copies: VBP's and VCP's feeders either side of
    # the master, VBPC's feeder beside the VBNC diode.
    master_c, master = row_of(sch, "xm", ["xmaster_c", "xmaster"], dummies=False)
    n_mirrors = row("xn", [([master_c], []), chain(sch, "bp_feed", turn=True), ([master], []),
                           chain(sch, "cp_feed"), chain(sch, "bnc", turn=True), chain(sch, "bpc_feed")])

    # PMOS mirrors of the VBP diode, its feeders either side, and the comparator's p gate
    p_mirrors = row("xp", [chain(sch, "cn_feed", turn=True), chain(sch, "bp"), chain(sch, "bnc_feed"),
                           chain(sch, "bpc", turn=True)])

    # Long cascode-gate diodes, a row each
    n_long, p_long = row("xnl", [chain(sch, "cn")]), row("xpl", [chain(sch, "cp")])
    return [group("n_mirrors", [n_mirrors, n_long]), group("p_mirrors", [p_mirrors, p_long])]


# ---------------------------------------------------------------- placement

# One column, each ring's tracks leaving on the left: group, the side its tracks leave on, space below (um).
COLUMNS = [
    [("n_mirrors", "left", 0.0), ("p_mirrors", "left", 0.0)],
]


def arrange(groups):
    """The placement of the plan's groups for placement.columns."""
    return arranged(groups, COLUMNS)
