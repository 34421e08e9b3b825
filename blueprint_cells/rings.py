# ------------------------------------------------------------------------------------------------
# rings.py: tap rings of the protected groups, checked on GDS
# ------------------------------------------------------------------------------------------------
"""Checks that each protected group of the built GDS lies in a closed tap ring (`make check-rings`).

A group passes when it lies in the single hole of a closed tap ring of the right type. Else the check
says "ring open" or "ring missing".

A group is found by its subcell's name (layout.stack draws each group in a cell BLOCK__GROUP); its
devices are the diffusions of that subcell. Rings are read from the whole flattened layout, so a ring
drawn anywhere counts, and a ring's type is its implant: nsdm over an n-tap in nwell, psdm over a p-tap.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layout as lo
from . import tech

# (block, group subcell, ring type): the integrator's PMOS input pair sits in an n-tap ring, the
# reference sink's matched nfet chains in a p-tap ring and the source's pfet chains in an n-tap ring.
# The input buffer's pass device with its cascode, and its amplifier's nfet input pair, each sit in
# a p-tap ring. The channel holds the same five groups, its blocks placed in it unchanged.
GROUPS = [
    ("integrator",   "integrator__xota_pair",        "n"),
    ("references",   "references__sink_chains",      "p"),
    ("references",   "references__source_chains",    "n"),
    ("input_buffer", "input_buffer__pass_cascode",   "p"),
    ("input_buffer", "input_buffer__input_pair",     "p"),
]
PROTECTED = GROUPS + [("channel", group, want) for _, group, want in GROUPS]
SEARCH = 3000  # dbu around a group in which tap counts as its ring, open or closed


class RingCheckError(RuntimeError):
    """The check could not run: a missing or unreadable GDS, or no such group."""


@dataclass
class Verdict:
    ok: bool
    text: str


def _region(layout, cell, name):
    """A layer of the cell and all below it, flattened and merged."""
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def read(path):
    return lo.read_gds(path, RingCheckError)


def group_devices(layout, top, group):
    """The diffusion boxes of every placement of the group's subcell, in top's coordinates."""
    sub = layout.cell(group)
    if sub is None:
        raise RingCheckError(f"{top.name}: no group {group} in the layout")
    index = layout.find_layer(*tech.LAYERS["diff"])
    found = []
    it = top.begin_instances_rec()
    while not it.at_end():
        if it.inst_cell().cell_index() == sub.cell_index():
            trans = it.trans() * it.inst_trans()
            found.append([trans * p for p in db.Region(sub.begin_shapes_rec(index)).merged().each()])
        it.next()
    if not found or not any(found):
        raise RingCheckError(f"{top.name}: group {group} is not placed, or holds no device")
    return found


def ring_type(layout, top, polygon):
    """'n' or 'p' by the implant over the tap polygon; '?' when neither covers it whole."""
    tap = db.Region(polygon)
    for kind, implant in (("n", "nsdm"), ("p", "psdm")):
        if (tap - _region(layout, top, implant)).is_empty():
            if kind == "n" and not (tap - _region(layout, top, "nwell")).is_empty():
                return "?"
            return kind
    return "?"


def check_group(layout, top, group, want):
    """Verdict for one placement of a protected group."""
    verdicts = []
    for devices in group_devices(layout, top, group):
        verdicts.append(_check_devices(layout, top, group, want, devices))
    bad = [v for v in verdicts if not v.ok]
    return bad[0] if bad else verdicts[0]


def _check_devices(layout, top, group, want, devices):
    extent = db.Box()
    for p in devices:
        extent += p.bbox()
    taps = _region(layout, top, "tap")
    holding = []
    for polygon in taps.each():
        for h in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(h))))
            if all((db.Region(p) - hole).is_empty() for p in devices):
                holding.append(polygon)
    if holding:
        kinds = {ring_type(layout, top, p) for p in holding}
        if want in kinds:
            return Verdict(True, f"{group}: in the single hole of a closed {want}-tap ring")
        return Verdict(False, f"ring missing: {group} lies in a closed ring of type {'/'.join(sorted(kinds))}, not {want}-tap")
    near = taps & db.Region(extent.enlarged(SEARCH, SEARCH))
    if not near.is_empty() and extent.inside(near.bbox()):
        return Verdict(False, f"ring open: the tap around {group} does not close on itself")
    return Verdict(False, f"ring missing: no closed tap ring holds all of {group}")


def check(gds_dir, protected=PROTECTED):
    """[(block, group, Verdict)] for every protected group; raises RingCheckError if one can't be checked."""
    results = []
    for block, group, want in protected:
        layout, top = read(Path(gds_dir) / f"{block}.gds")
        results.append((block, group, check_group(layout, top, group, want)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds_dir", nargs="?", default="build/gds")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds_dir)
    except RingCheckError as error:
        print(f"ring check failed to run: {error}")
        return 2
    for block, group, verdict in results:
        print(f"{'pass' if verdict.ok else 'FAIL'} {block}: {verdict.text}")
    failed = [r for r in results if not r[2].ok]
    print(f"ring check: {len(results) - len(failed)} of {len(results)} protected groups in their rings")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
