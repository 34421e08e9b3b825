"""Layout plan of cap_bank, the 3-bit MIM integrating capacitor (architecture, sections 2 and 4).

The MIM units in one array with a dummy ring on AVSS (top plates joined, bottom plates per bit), then
the select switches and inverters, one group per transistor kind. Sizes and nets come from the schematic.
"""
from .. import layout as lo
from .common import kind_groups, mim_of

WHAT = "3-bit MIM cap bank with its select switches"


def plan(sch):
    mims = sch.left("mim")
    if not mims:
        raise lo.LayoutError(f"{sch.name}: no MIM unit in the schematic")
    rows = mim_of(sch, "xm", mims, "AVSS")
    return [lo.Group("mim", "mim", rows, "AVSS")] + kind_groups(sch, "sw")
