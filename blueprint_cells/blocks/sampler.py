"""Layout plan of sampler, the thick-oxide clocked latch reset to D_0 = -1 (architecture, section 2;
design review O1): one group per transistor kind. Sizes and nets come from the schematic.
"""
from .common import kind_groups

WHAT = "sampler: clocked latch, reset to D_0 = -1"


def plan(sch):
    return kind_groups(sch, "")
