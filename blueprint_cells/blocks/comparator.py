"""Layout plan of comparator, the hysteretic comparator with programmable delta (architecture, section 2).

The input pair common-centroid in a ring of its own; the rest (current-starved inverters, delta
selection, bias mirrors) one group per transistor kind, MIM units (if the schematic has any) in an
array with a dummy ring. Sizes and nets come from the schematic.
"""
from .. import layout as lo
from .common import kind_groups, mim_of, pair_of

WHAT = "hysteretic comparator with programmable delta"


def plan(sch):
    pair = pair_of(sch, "xpair", "xin_p", "xin_n")
    groups = [lo.Group("pair", pair[0][0].kind, pair, pair[0][0].bulk)]
    mims = sch.left("mim")
    if mims:
        groups.append(lo.Group("mim", "mim", mim_of(sch, "xm", mims, "AVSS"), "AVSS"))
    return groups + kind_groups(sch, "")
