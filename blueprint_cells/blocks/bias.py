# ------------------------------------------------------------------------------------------------
# bias.py: layout plan of the bias distributor
# ------------------------------------------------------------------------------------------------
"""The NMOS branches sit in p-tap rings on AVSS and the PMOS branches in n-tap rings on AVDD, at
most two rows to a ring. Each size family is one row with its units spread along it. Sizes and nets
come from the schematic.
"""
from .common import kind_groups

WHAT = "bias distributor"


def plan(sch):
    return kind_groups(sch, "")
