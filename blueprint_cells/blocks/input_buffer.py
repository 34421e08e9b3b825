# ------------------------------------------------------------------------------------------------
# input_buffer.py: layout plan of the electrode's input buffer
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from ..primitives.switched_source import chain_rows, series_nodes
from .common import arranged, chain_segments, nearest_first, pair_of, row_of, swapped

WHAT = "input buffer: pass device, cascode, regulating amplifier and bias pair"

# High-impedance nodes: their spines stand nearest the groups, the first ones first.
# IIN is the electrode, where every um of wire adds leakage and pick-up.
SHORT = ("IIN", "gate", "x", "vcas", "ldiode", "OUT", "tail")

PER_ROW = 6    # segments in one chain row
DUMMY_L = 1.0  # um, end dummies of the chain rows


# ---------------------------------------------------------------- chains

def chain_of(sch, name):
    """The segments x{name}_1 up as one chain: (kind, w, l, segments, gate, rail, top, bulk).

    The segments must run from the bulk rail on one gate and size, and their series nodes may reach
    no other device.
    """
    segments, _, node = chain_segments(sch, name)
    first = segments[0]
    if len(segments) % PER_ROW:
        raise lo.LayoutError(f"{sch.name}: {len(segments)} segments of {name} do not fill rows of {PER_ROW}")
    return first["kind"], first["w"], first["l"], len(segments), first["g"], first["b"], node, first["b"]


def matched_chains(sch, name, long, short):
    """One group of two chains of one kind, gate and size: the short chain's rows in the middle of
    the long chain's rows, every row on the same segment places.

    The long chain's rows stand half below and half above, each half folded in place. The series
    node between the halves passes the short chain's rows, so it runs on tracks to the channel.
    The short chain's row carries two tracks (rail and top) where a long chain's row carries one,
    so its centroid stands half a track pitch above the long chain's.
    """
    chains = {n: chain_of(sch, n) for n in (long, short)}
    first, second = chains[long], chains[short]
    kind, bulk = first[0], first[7]
    if (second[:3], second[4:6]) != (first[:3], first[4:6]):
        raise lo.LayoutError(f"{sch.name}: chains {long} and {short} differ in kind, size, gate or rail")
    rows = {n: chain_rows(n, *c[:3], c[3], PER_ROW, *c[4:], dummies=True, dummy_l=DUMMY_L) for n, c in chains.items()}
    if len(rows[long]) % 2:
        raise lo.LayoutError(f"{sch.name}: chain {long} folds into {len(rows[long])} rows, not an even count")
    half = len(rows[long]) // 2
    between = f"{long}_{half * PER_ROW}"
    joined = tuple(n for chain, c in chains.items() for n in series_nodes(chain, c[3]) if n != between)
    return lo.Group(name, kind, rows[long][:half] + rows[short] + rows[long][half:], bulk, joined=joined,
                    tie_dummies=True)


# ---------------------------------------------------------------- plain groups

def group(name, rows, order=(), joined=()):
    """A group ringed on the bulk of its first unit, dummies tied to the ring in place."""
    return lo.Group(name, rows[0][0].kind, rows, rows[0][0].bulk, order=tuple(order), joined=tuple(joined),
                    tie_dummies=True)


def pass_row(sch):
    """The pass device and its cascode units, ordered and turned so IIN, the pass gate and x reach
    the channel soonest."""
    row = row_of(sch, "xpc", ["xcasc", "xpass"], dummies=False)
    nets = {n for u in row for n in (u.left, u.gate, u.right)}
    return nearest_first(row, {n: 3 if n in ("IIN", "gate") else 2 if n == "x" else 1 for n in nets})


def loads(sch):
    """The amplifier's cascoded loads in one row, each cascode beside its load so the node between
    them joins in place, and the cascode-gate source in a row of its own."""
    casc_ref, load_ref, load_out, casc_out = row_of(sch, "xld", ["xcasc_ref", "xload_ref", "xload_out", "xcasc_out"],
                                                    dummies=False)
    # Left pair turned, so both loads' AVDD strips face each other
    row = [swapped(casc_ref), swapped(load_ref), load_out, casc_out]
    return group("loads", [row, row_of(sch, "xls", ["xlevel_src"], dummies=False)], joined=(row[0].right, row[3].left))


def plan(sch):
    return [
        # Matched chains, each short chain's row between its long partner's halves
        matched_chains(sch, "sink_chains", "feed", "sink"),
        matched_chains(sch, "source_chains", "pdiode", "source"),

        # Pass device with its cascode, and the input pair, each in a ring of its own
        group("pass_cascode", [pass_row(sch)]),
        group("input_pair", pair_of(sch, "xpair", "xin_ref", "xin_sense", tie="AVSS")),

        # Amplifier loads and the cascode-gate source; tail, level diode and capacitors
        loads(sch),
        group("tail_caps", [row_of(sch, "xcap", ["xlevel_cap", "xgate_cap"], dummies=False),
                            row_of(sch, "xtl", ["xtail"], dummies=False), row_of(sch, "xlv", ["xlevel"], dummies=False)]),
    ]


# ---------------------------------------------------------------- placement

# Columns left to right, each bottom to top: group, the side its tracks leave on, space below (um).
# The chains face the first channel and every other group the channel on its left. IIN then joins
# the sink chain, the pass device and the input pair's gate in the first channel alone, with no bridge.
COLUMNS = [
    [("sink_chains",  "right", 0.0), ("source_chains", "right", 0.0)],
    [("pass_cascode", "left",  0.0), ("input_pair",    "left",  0.0)],
    [("tail_caps",    "left",  0.0), ("loads",         "left",  0.0)],
]


def arrange(groups):
    """The placement of the plan's groups for placement.columns."""
    return arranged(groups, COLUMNS)
