"""Layout of bias, the bias distributor (architecture, sections 2 and 9).

Two groups: the NMOS branches (master diode, its copies, the cascode-gate diodes) in a p-tap ring on
AVSS, and the PMOS branches in an n-tap ring on AVDD. Each size family is one row with its units
spread along it. Sizes and nets come from the schematic.
"""
from .. import layout as lo
from .common import Schematic, family_rows, header

NAME = "bias"


def bias(schematic=None):
    sch = Schematic(NAME, schematic)
    groups = []
    for kind, prefix in (("nfet", "xn"), ("pfet", "xp")):
        names = [n for n, d in sch.devices.items() if d["kind"] == kind]
        bulks = {sch.devices[n]["b"] for n in names}
        if len(bulks) > 1:
            raise lo.LayoutError(f"{NAME}: {kind} devices on more than one bulk: {sorted(bulks)}")
        if names:
            rows = family_rows(sch, prefix, names)
            groups.append(lo.Group(f"{kind}s", kind, rows, bulks.pop()))
    sch.all_placed()
    return lo.stack(NAME, groups, sch.ports, header(sch, "bias distributor"))
