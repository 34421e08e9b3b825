# ------------------------------------------------------------------------------------------------
# build.py: every block's layout and netlist, written under build/
# ------------------------------------------------------------------------------------------------
"""Draws every block's layout into build/gds/ (`make layout`).

It also writes each block's netlist, drawn from the same description, to build/netlists/.
tests/test_blocks.py compares that netlist with the block's hand-written schematic in cells/.
"""
import argparse
import sys
from pathlib import Path

from .blocks import BLOCKS
from .magic import root


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="blocks to draw (default: all)")
    parser.add_argument("--out", default=str(root() / "build"), help="build folder")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in BLOCKS]
    if unknown:
        parser.error(f"no block named {', '.join(unknown)}; blocks: {', '.join(BLOCKS)}")
    out = Path(args.out)
    for name in args.cells or list(BLOCKS):
        built = BLOCKS[name]()
        built.write_gds(out / "gds" / f"{name}.gds")
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        (out / "netlists" / f"{name}.layout.spice").write_text(built.netlist)
        box = built.cell.dbbox()
        print(f"{name}: {len(built.units)} units, {box.width():.2f} x {box.height():.2f} um -> {out / 'gds' / (name + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
