# ------------------------------------------------------------------------------------------------
# cap_bank.py: layout plan of the 3-bit MIM integrating capacitor
# ------------------------------------------------------------------------------------------------
"""The MIM units lie in one array inside a ring of dummy units on AVSS, their top plates joined and
their bottom plates wired per bit. The select switches and inverters follow, one group per
transistor kind. Sizes and nets come from the schematic.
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
