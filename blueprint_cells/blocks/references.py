# ------------------------------------------------------------------------------------------------
# references.py: layout plan of the switched reference source and sink
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from ..primitives.switched_source import series_nodes, unit_rows
from .common import arranged, chain_segments, nearest_first, row_of

WHAT = "reference source and sink, mirrored from IREF and steered by D"

# Steered and high-impedance nodes: their spines stand nearest the groups, the first ones first.
SHORT = ("OUT", "VCM", "D", "db", "sink_a_x", "sink_b_x", "src_a_x", "src_b_x", "feed_x", "pref_x", "iref_x")

# Rails: the order of a switch row puts a unit gated by its rail at the far end.
# The rail's gate track then spans the row, between the switches and the D and db tracks. A D or db
# track next to the switches reached the chains' tops through the switches' strips.
QUIET = ("AVDD", "AVSS")

# Track order of the switch rows, source and drain tracks from the ring up, gate tracks from the row up.
# OUT runs lowest in the n row, on the side its bridge passes, and over VCM in the p row, 5 um from
# the n row's D and db.
ORDERS = {"switches_n": ("OUT", "AVDD", "D", "db"),
          "switches_p": ("VCM", "OUT", "AVSS", "db", "D")}

# OUT crosses the middle column under the n switches, away from the bridges and tracks of D and db.
UNDER = ("OUT",)

PER_ROW = 6    # segments in one row
DUMMY_L = 1.0  # um, end dummies of the chain rows


# ---------------------------------------------------------------- units

def source_of(sch, name, roles):
    """Rows of one unit from its devices x{name}_1 up and its switches x{name}_{role}.

    The segments must form one chain from the bulk rail on one gate and size, each switch hanging
    from its top. End dummies are short, since all chains of a group stand in rows alike and an end
    effect falls on every chain the same.
    """
    segments, _, node = chain_segments(sch, name, skip=("mim",))
    first = segments[0]

    switches = [(role, sch.take(f"x{name}_{role}")) for role in roles]
    sizes = {(d["w"], d["l"]) for _, d in switches}
    wrong = [role for role, d in switches if (d["kind"], d["b"], d["m"], d["s"]) != (first["kind"], first["b"], 1, node)]
    if len(sizes) != 1 or wrong:
        raise lo.LayoutError(f"{sch.name}: the switches of {name} differ in size, kind, bulk or m, or do not hang from {node}")
    (switch_w, switch_l), = sizes
    return unit_rows(name, first["kind"], first["w"], first["l"], len(segments), PER_ROW, first["g"], first["b"], node,
                     [(role, d["d"], d["g"]) for role, d in switches], first["b"], switch_w, switch_l, True, DUMMY_L)


def switches(sch, name, units, extra):
    """A group of one row of the units' switches and the named plain devices, ordered so the steered
    nets reach the channel soonest and the rail's gate the far end, with a dummy at both ends."""
    row = [u for rows in units for u in rows[-1] if not u.dummy] + row_of(sch, "x", extra, dummies=False)
    nets = {n for u in row for n in (u.left, u.gate, u.right)}
    weight = lambda n: 3 if n in SHORT else -1 if n in QUIET else 1
    row = nearest_first(row, {n: weight(n) for n in nets})
    left, right = [u for u in units[0][-1] if u.dummy]
    return group(name, [[left] + row + [right]], order=ORDERS[name])


def group(name, rows, chains=(), order=()):
    """A group ringed on the bulk of its first unit; the chains' series nodes joined in place."""
    joined = tuple(n for chain, count in chains for n in series_nodes(chain, count))
    return lo.Group(name, rows[0][0].kind, rows, rows[0][0].bulk, joined=joined, tie_dummies=True, order=tuple(order))


def plan(sch):
    steer, replica = ("out", "dump"), ("sw",)
    units = {name: source_of(sch, name, steer if name.startswith(("sink", "src")) else replica)
             for name in ("iref", "sink_a", "feed", "sink_b", "src_a", "pref", "src_b")}
    chains = lambda *names: [(n, sum(1 for row in units[n][:-1] for u in row if not u.dummy)) for n in names]
    rows = lambda *names: [row for n in names for row in units[n][:-1]]

    # Matched chains, each reference unit's rows between its two partners' rows
    # The rows are alike and fold alike, so segment k of every chain stands at one x, and the
    # reference's segment k at the mean height of its partners'.
    return [
        group("sink_chains", rows("sink_a", "feed", "sink_b"), chains("sink_a", "feed", "sink_b")),
        group("source_chains", rows("src_a", "pref", "src_b"), chains("src_a", "pref", "src_b")),
        group("iref_chain", rows("iref"), chains("iref")),
        switches(sch, "switches_n", [units[n] for n in ("sink_a", "sink_b", "feed", "iref")], ["xdummy_n"]),
        switches(sch, "switches_p", [units[n] for n in ("src_a", "src_b", "pref")], ["xdummy_p"]),

        # Inverter in rings of its own, so no source or drain track of db runs beside OUT or a chain top
        group("inverter_n", [row_of(sch, "xinvn", ["xinv_n"])]),
        group("inverter_p", [row_of(sch, "xinvp", ["xinv_p"])]),
    ]


# ---------------------------------------------------------------- placement

# Columns left to right, each bottom to top: group, the side its tracks leave on, space below (um).
# The switches stand in the middle column, each facing its chains' tops across one channel, the
# n switches under the p ones, so OUT, VCM, D and db stay short. The inverter stands above them,
# so D and db come to the switches from above while OUT leaves them below.
COLUMNS = [
    [("sink_chains",   "right", 0.0), ("iref_chain",  "right", 0.0)],
    [("switches_n",    "left",  0.0), ("switches_p",  "right", 0.0), ("inverter_n", "left",  0.0),
     ("inverter_p",    "right", 0.0)],
    [("source_chains", "left",  0.0)],
]


def arrange(groups):
    """The placement of the plan's groups for placement.columns."""
    return arranged(groups, COLUMNS)
