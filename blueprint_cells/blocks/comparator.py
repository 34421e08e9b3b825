# ------------------------------------------------------------------------------------------------
# comparator.py: layout plan of the hysteretic comparator
# ------------------------------------------------------------------------------------------------
from .. import layout as lo
from .common import folded, mim_of, nearest_first, pair_of, row_of, turned

WHAT = "hysteretic comparator with programmable delta"

# Fast and high-impedance nodes: their spines stand nearest the groups, the first ones first.
SHORT = ("xu", "xd", "dl", "yu", "yd", "tu", "td", "zu", "zd", "pu", "pd", "sb", "rb",
         "d", "db", "q", "qb", "dn", "vcl")

# Nets whose wire length does not matter when a row is ordered.
QUIET = ("AVDD", "AVSS", "VREF", "VBNC", "VBPC")


# ---------------------------------------------------------------- groups

def logic(sch, prefix, names, first=()):
    """A row of plain units ordered so the fast nets reach the channel soonest, the nets of first
    before all others."""
    units = row_of(sch, prefix, names, dummies=False)
    nets = {n for u in units for n in (u.left, u.gate, u.right)}
    weight = lambda n: 30 if n in first else 3 if n in SHORT else 0 if n in QUIET else 1
    return nearest_first(units, {n: weight(n) for n in nets})


def group(name, rows):
    """A group ringed on the bulk of its first unit."""
    return lo.Group(name, rows[0][0].kind, rows, rows[0][0].bulk)


def plan(sch):
    # Kick drivers' pfets, in a well of their own at VREF
    groups = [group("kick_p", [logic(sch, "xkp", ["xkicku_p", "xkickd_p", "xkickju_p", "xkickjd_p"])])]

    # Detectors: the pair, and every pfet on its high-impedance node in one group above it
    # The lower detector faces left, so its pair is turned to bring the drains nearest the channel.
    for side, node, turn in (("up", "xu", False), ("dn", "xd", True)):
        pair = pair_of(sch, f"xp{side}", f"x{side}_in", f"x{side}_ref", tie="AVSS")
        groups += [
            group(f"pair_{side}", turned(pair) if turn else pair),
            group(f"{side}_tail", [logic(sch, f"x{side}t", [f"x{side}_tail"])]),
            group(f"{side}_load", [logic(sch, f"x{side}g", [f"x{side}_gain", f"x{side}_clamp"], (node,)),
                                   logic(sch, f"x{side}l", [f"x{side}_mirror", f"x{side}_load", f"x{side}_enable"], (node,))]),
        ]

    # Set and reset gates that take zu and zd, with the sinks of zu and zd
    groups += [
        group("ugain_p", [logic(sch, "xugp", ["xset_pa", "xset_ps"])]),
        group("ugain_n", [logic(sch, "xugn", ["xset_na", "xup_sink"])]),
        group("dgain_p", [logic(sch, "xdgp", ["xreset_pa", "xreset_ps"])]),
        group("dgain_n", [logic(sch, "xdgn", ["xreset_na", "xdn_sink"])]),
    ]

    # Every other device gated by d or db, with the stages that drive d and db
    groups += [
        group("hub_p", [logic(sch, "xhp", ["xinvd_p", "xsharp_p", "xreset_pb", "xset_pb",
                                           "xselu_pa", "xseld_pa", "xselju_pa", "xseljd_pa"])]),
        group("hub_n", [logic(sch, "xhn", ["xinvd_n", "xsharp_n", "xreset_nb", "xset_nb",
                                           "xselu_na", "xseld_na", "xselju_na", "xseljd_na"])]),
    ]

    # Latch, output and threshold refresh; the delay stage in a pair of groups of its own
    groups += [
        group("latch_n", [logic(sch, "xln", ["xq_na", "xq_nb", "xqb_na", "xqb_nb", "xout_n", "xoutb_n"]),
                          logic(sch, "xrn", ["xrefresh_up_n", "xrefresh_dn_n"])]),
        group("latch_p", [logic(sch, "xlp", ["xq_pa", "xq_pb", "xqb_pa", "xqb_pb", "xout_p", "xoutb_p"]),
                          logic(sch, "xrp", ["xrefresh_up_p", "xrefresh_dn_p"])]),
        group("delay_n", [logic(sch, "xdln", ["xslow_n", "xdelay_n", "xdelay_sn"], ("dl",))]),
        group("delay_p", [logic(sch, "xdlp", ["xslow_p", "xdelay_p", "xdelay_sp"], ("dl",))]),
    ]

    # Clamp gate, threshold limits, delta selects and kick drivers' nfets
    groups += [
        group("cg_n", [logic(sch, "xcgn", ["xcg_sink"])]),
        group("cg_p", folded(logic(sch, "xcgp", ["xcg_gain", "xcg_clamp"]), 3)),
        group("limit_n", [logic(sch, "xlmn", ["xlimit_up_n", "xlimit_dn_n"])]),
        group("limit_p", [logic(sch, "xlmp", ["xlimit_up_p", "xlimit_dn_p"])]),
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
# Each pair sits under its load group in one column, both facing one channel. The 14 um below
# delay_n lifts it level with delay_p across the upper detector's channel, and keeps their dl
# tracks more than CROSS_KEEP apart so dl takes one spine there.
COLUMNS = [
    [("mim_up",  "right",  0.0), ("cg_p",    "right",  0.0)],
    [("up_tail", "right",  0.0), ("pair_up", "right",  0.0), ("up_load", "right",  0.0), ("ten_up",  "left",   0.0),
     ("limit_n", "left",   0.0), ("delay_p", "right",  0.0)],
    [("ugain_n", "right",  0.0), ("latch_n", "right",  0.0), ("hub_n",   "right",  0.0), ("dgain_n", "right",  0.0),
     ("cg_n",    "right",  0.0), ("delay_n", "left",  14.0)],
    [("ugain_p", "left",   0.0), ("latch_p", "left",   0.0), ("hub_p",   "left",   0.0), ("dgain_p", "left",   0.0),
     ("sel_p",   "left",   0.0)],
    [("dn_tail", "left",   0.0), ("pair_dn", "left",   0.0), ("dn_load", "left",   0.0), ("ten_dn",  "right",  0.0),
     ("limit_p", "right",  0.0), ("kick_p",  "right",  0.0)],
    [("mim_dn",  "left",   0.0), ("sel_n",   "left",   0.0)],
]


def arrange(groups):
    """The placement of the plan's groups for placement.columns."""
    by_name = {g.name: g for g in groups}
    placed = []
    for column in COLUMNS:
        entries = []
        for name, side, space in column:
            if space:
                entries.append(space)
            entries.append((by_name[name], side))
        placed.append(entries)
    return placed
