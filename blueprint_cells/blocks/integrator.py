# ------------------------------------------------------------------------------------------------
# integrator.py: layout plan of the integrator and its switches
# ------------------------------------------------------------------------------------------------
"""The integrator's own switches and inverters form one group per transistor kind. The amplifier's
and the bank's groups follow from their own plans, renamed under their instance names.
"""
from .common import kind_groups

WHAT = "integrator: amplifier, cap bank, input and steering switches"


def plan(sch):
    return kind_groups(sch, "sw")
