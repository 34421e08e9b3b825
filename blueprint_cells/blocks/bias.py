"""Layout plan of bias, the bias distributor (architecture, sections 2 and 9).

Two groups: the NMOS branches (master diode, its copies, the cascode-gate diodes) in a p-tap ring on
AVSS, and the PMOS branches in an n-tap ring on AVDD. Each size family is one row with its units
spread along it. Sizes and nets come from the schematic.
"""
from .common import kind_groups

WHAT = "bias distributor"


def plan(sch):
    return kind_groups(sch, "")
