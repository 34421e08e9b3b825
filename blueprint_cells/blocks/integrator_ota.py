"""Layout of integrator_ota, the folded-cascode integrator amplifier (architecture, sections 2 and 9).

Three groups, bottom to top: the NMOS sinks under their cascodes (p-tap ring, AVSS); the PMOS input
pair, common-centroid, in its own n-well tied to the tail (n-tap ring); the PMOS tail and the
low-voltage cascode mirror load (n-tap ring, AVDD). Sizes and nets come from the schematic.
"""
from .. import layout as lo
from .common import Schematic, header, mirror_of, pair_of, row_of

NAME = "integrator_ota"


def integrator_ota(schematic=None):
    sch = Schematic(NAME, schematic)
    sinks = mirror_of(sch, "xn", [("xsink_l", "xcasc_nl"), ("xsink_r", "xcasc_nr")])
    pair = pair_of(sch, "xp", "xin_p", "xin_n")
    loads = mirror_of(sch, "xl", [("xload_l", "xcasc_pl"), ("xload_r", "xcasc_pr")])
    tail = [row_of(sch, "xt", [n for n in sch.devices if n.startswith("xtail")])]
    sch.all_placed()
    groups = [
        lo.Group("sinks", "nfet", sinks, sinks[0][0].bulk),
        lo.Group("pair", "pfet", pair, pair[0][0].bulk),
        lo.Group("loads", "pfet", loads + tail, loads[0][0].bulk),
    ]
    return lo.stack(NAME, groups, sch.ports, header(sch, "folded-cascode integrator amplifier"))
