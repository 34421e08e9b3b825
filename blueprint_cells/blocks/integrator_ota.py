# ------------------------------------------------------------------------------------------------
# integrator_ota.py: layout plan of the folded-cascode amplifier
# ------------------------------------------------------------------------------------------------
"""Three groups, bottom to top. The NMOS sinks sit under their cascodes in a p-tap ring on AVSS. The
PMOS input pair is common-centroid in its own n-well tied to the tail, in an n-tap ring, and the
ring check protects this group. The PMOS tail and the low-voltage cascode mirror load share an n-tap
ring on AVDD. Sizes and nets come from the schematic.
"""
from .. import layout as lo
from .common import mirror_of, pair_of, row_of

WHAT = "folded-cascode integrator amplifier"


def plan(sch):
    sinks = mirror_of(sch, "xn", [("xsink_l", "xcasc_nl"), ("xsink_r", "xcasc_nr")])
    pair = pair_of(sch, "xp", "xin_p", "xin_n")
    loads = mirror_of(sch, "xl", [("xload_l", "xcasc_pl"), ("xload_r", "xcasc_pr")])
    tail = [row_of(sch, "xt", [n for n in sch.devices if n.startswith("xtail")])]
    return [
        lo.Group("sinks", "nfet", sinks, sinks[0][0].bulk),
        lo.Group("pair", "pfet", pair, pair[0][0].bulk),
        lo.Group("loads", "pfet", loads + tail, loads[0][0].bulk),
    ]
