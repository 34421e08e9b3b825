"""Layout plan of integrator_ota, the folded-cascode integrator amplifier (architecture, sections 2, 9).

Three groups, bottom to top: the NMOS sinks under their cascodes (p-tap ring, AVSS); the PMOS input
pair, common-centroid, in its own n-well tied to the tail (n-tap ring; the group the ring check
protects); the PMOS tail and the low-voltage cascode mirror load (n-tap ring, AVDD). Sizes and nets
come from the schematic.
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
