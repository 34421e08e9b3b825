# ------------------------------------------------------------------------------------------------
# comparator.py: layout plan of the hysteretic comparator
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from .common import arranged, folded, mim_of, nearest_first, pair_of, row_of, turned

WHAT = "hysteretic comparator with programmable delta"

# Fast and high-impedance nodes: their spines stand nearest the groups, the first ones first.
SHORT = ("xu", "xd", "dl", "yu", "yd", "tu", "td", "zu", "zd", "pu", "pd", "sb", "rb",
         "d", "db", "q", "qb", "dn", "vcl")

# Nets whose wire length does not matter when a row is ordered.
QUIET = ("AVDD", "AVSS", "VCM", "VBNC", "VBPC")

# Floating threshold nodes, whose spines stand beside shields or empty slots only.
APART   = ("th", "tl")
SHIELDS = ("VCM", "AVSS")


# ---------------------------------------------------------------- groups

def logic(sch, prefix, names, first=()):
    """A row of plain units ordered so the fast nets reach the channel soonest, the nets of first
    before all others."""
    units = row_of(sch, prefix, names, dummies=False)
    nets = {n for u in units for n in (u.left, u.gate, u.right)}
    weight = lambda n: 30 if n in first else 3 if n in SHORT else 0 if n in QUIET else 1
    return nearest_first(units, {n: weight(n) for n in nets})


def group(name, rows, order=()):
    """A group ringed on the bulk of its first unit, its tracks in the given order first."""
    return lo.Group(name, rows[0][0].kind, rows, rows[0][0].bulk, order=tuple(order))


def plan(sch):
    # Kick drivers' pfets, in a well of their own at VCM
    groups = [group("kick_p", [logic(sch, "xkp", ["xkicku_p", "xkickd_p", "xkickju_p", "xkickjd_p"])])]

    # Detectors: the pair, and every pfet on its high-impedance node in one group above it
    # The lower detector faces left, so its pair is turned to bring the drains nearest the channel.
    # Each pair's AVSS gate track runs between VIN and the threshold node and shields one from the other.
    # The set (reset) gate that hears the gain node and the node's sink face the load group across
    # its channel at the gain row's height, so only sb (rb) runs on to the core.
    for side, node, gain, gate, turn in (("up", "xu", "zu", "xset", False), ("dn", "xd", "zd", "xreset", True)):
        gate_p, starve_p, gate_n, lower_n = f"{gate}_pa", f"{gate}_ps", f"{gate}_na", f"{gate}_nb"
        pair = pair_of(sch, f"xp{side}", f"x{side}_in", f"x{side}_ref", tie="AVSS")
        threshold = "th" if side == "up" else "tl"
        groups += [
            group(f"pair_{side}", turned(pair) if turn else pair, ("VIN", "AVSS", threshold)),
            group(f"{side}_tail", [logic(sch, f"x{side}t", [f"x{side}_tail"])]),
            group(f"{side}_load", [logic(sch, f"x{side}g", [f"x{side}_gain", f"x{side}_clamp"], (node,)),
                                   logic(sch, f"x{side}l", [f"x{side}_mirror", f"x{side}_load", f"x{side}_enable"], (node,))]),
            group(f"{side}_set_n", [logic(sch, f"x{side}sn", [f"x{side}_sink", f"x{side}_clear", gate_n, lower_n], (gain,))]),
            group(f"{side}_set_p", [logic(sch, f"x{side}sp", [gate_p, starve_p], (gain,))]),
        ]

    # The delta selects and every other device gated by d or db, with the stages that drive d and db
    groups += [
        group("hub_p", [logic(sch, "xhp", ["xinvd_p", "xsharp_p", "xreset_pb", "xset_pb",
                                           "xselu_pa", "xseld_pa", "xselju_pa", "xseljd_pa"])]),
        group("hub_n", [logic(sch, "xhn", ["xinvd_n", "xsharp_n",
                                           "xselu_na", "xseld_na", "xselju_na", "xseljd_na"])]),
    ]

    # Latch, output and reset; the delay stage in a pair of groups of its own
    groups += [
        group("latch_n", [logic(sch, "xln", ["xq_na", "xq_nb", "xqb_na", "xqb_nb", "xqb_nc", "xout_n",
                                             "xoutb_n", "xoutb_nr", "xinvr_n"])]),
        group("latch_p", [logic(sch, "xlp", ["xq_pa", "xq_pb", "xqb_pa", "xqb_pb", "xqb_pc", "xout_p",
                                             "xoutb_p", "xoutb_pr", "xinvr_p"])]),
        group("delay_n", [logic(sch, "xdln", ["xslow_n", "xdelay_n", "xdelay_nr", "xdelay_sn"], ("dl",))]),
        group("delay_p", [logic(sch, "xdlp", ["xslow_p", "xdelay_p", "xdelay_pr", "xdelay_sp"], ("dl",))]),
    ]

    # Refresh and limit devices of each threshold node, beside its own capacitors
    # th and tl never share a group, so neither couples to the other or to the latch inside one.
    for side, node in (("up", "th"), ("dn", "tl")):
        groups += [
            group(f"{node}_n", [logic(sch, f"x{node}n", [f"xrefresh_{side}_n", f"xlimit_{side}_n"], (node,))]),
            group(f"{node}_p", [logic(sch, f"x{node}p", [f"xrefresh_{side}_p", f"xlimit_{side}_p"], (node,))]),
        ]

    # Clamp gate, delta selects and kick drivers' nfets
    groups += [
        group("cg_n", [logic(sch, "xcgn", ["xcg_sink"])]),
        group("cg_p", folded(logic(sch, "xcgp", ["xcg_gain", "xcg_clamp"]), 3)),
        group("sel_n", [logic(sch, "xsn0", ["xselu_nb", "xseld_nb", "xselju_nb", "xseljd_nb", "xinv0_n", "xinv1_n"]),
                        logic(sch, "xsn1", ["xkicku_n", "xkickd_n", "xkickju_n", "xkickjd_n"])]),
        group("sel_p", [logic(sch, "xsp", ["xselu_pb", "xseld_pb", "xselju_pb", "xseljd_pb", "xinv0_p", "xinv1_p"])]),
    ]

    # Threshold capacitors: the 6 um arrays, and each 2 um unit in a dummy ring of its own
    groups += [
        lo.Group("mim_up", "mim", mim_of(sch, "xmu", ["xcap_up_hold", "xcap_up_kick"], "AVSS", cols=4), "AVSS"),
        lo.Group("mim_dn", "mim", mim_of(sch, "xmd", ["xcap_dn_hold", "xcap_dn_kick"], "AVSS", cols=4), "AVSS"),
        lo.Group("ten_up", "mim", mim_of(sch, "xtu", ["xcap_up_ten"], "AVSS", cols=1), "AVSS"),
        lo.Group("ten_dn", "mim", mim_of(sch, "xtd", ["xcap_dn_ten"], "AVSS", cols=1), "AVSS"),
    ]
    return groups


# ---------------------------------------------------------------- placement

# Columns left to right, each bottom to top: group, the side its tracks leave on, space below (um).
# Each pair sits under its load group in one column. The set and reset gates face their load group
# across its channel at the gain row's height. Everything on th stays left of the first detector and
# everything on tl right of the second, so neither threshold node enters the core's channel.
COLUMNS = [
    [("mim_up",   "right", 0.0), ("th_n",     "right", 0.0), ("th_p",     "right", 0.0), ("cg_p",     "right", 0.0)],
    [("up_tail",  "right", 0.0), ("pair_up",  "right", 0.0), ("up_load",  "right", 0.0), ("ten_up",   "left",  0.0)],
    [("sel_n",    "right", 0.0), ("up_set_p", "left",  0.0), ("up_set_n", "left",  0.0), ("hub_n",    "right", 0.0),
     ("cg_n",     "right", 0.0), ("delay_n",  "right", 0.0), ("latch_n",  "right", 0.0)],
    [("kick_p",   "left",  0.0), ("sel_p",    "left",  0.0), ("dn_set_p", "right", 0.0), ("dn_set_n", "right", 0.0),
     ("hub_p",    "left",  0.0), ("delay_p",  "left",  0.0), ("latch_p",  "left",  0.0)],
    [("dn_tail",  "left",  0.0), ("pair_dn",  "left",  0.0), ("dn_load",  "left",  0.0), ("ten_dn",   "right", 0.0)],
    [("mim_dn",   "left",  0.0), ("tl_n",     "left",  0.0), ("tl_p",     "left",  0.0)],
]


def arrange(groups):
    """The placement of the plan's groups for placement.columns."""
    return arranged(groups, COLUMNS)
