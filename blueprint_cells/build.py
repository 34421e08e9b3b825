# ------------------------------------------------------------------------------------------------
# build.py: every cell's layout and netlist, written under build/
# ------------------------------------------------------------------------------------------------
"""Draws every block's layout, then the channel's, into build/gds/ (`make layout`).

It also writes each cell's netlist, drawn from the same description, to build/netlists/.
tests/test_blocks.py and tests/test_channel.py compare those netlists with the hand-written
schematics in cells/. The channel takes the blocks drawn in the same run as they are.
"""
import argparse
import sys
from pathlib import Path

from . import channel
from .blocks import BLOCKS
from .magic import root

CELLS = list(BLOCKS) + [channel.NAME]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default=str(root() / "build"), help="build folder")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        parser.error(f"no cell named {', '.join(unknown)}; cells: {', '.join(CELLS)}")
    out = Path(args.out)
    drawn = {}
    for name in args.cells or CELLS:
        built = channel.build(blocks=drawn) if name == channel.NAME else BLOCKS[name]()
        drawn[name] = built
        built.write_gds(out / "gds" / f"{name}.gds")
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        (out / "netlists" / f"{name}.layout.spice").write_text(built.netlist)
        box = built.cell.dbbox()
        print(f"{name}: {len(built.units)} units, {box.width():.2f} x {box.height():.2f} um -> {out / 'gds' / (name + '.gds')}")
        if name == channel.NAME:
            print(f"{name}: {channel.summary(built)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
