# ------------------------------------------------------------------------------------------------
# sampler.py: layout plan of the sampler latch
# ------------------------------------------------------------------------------------------------
"""One group per transistor kind. Sizes and nets come from the schematic."""
from .common import kind_groups

WHAT = "sampler: clocked latch, reset to D_0 = -1"


def plan(sch):
    return kind_groups(sch, "")
