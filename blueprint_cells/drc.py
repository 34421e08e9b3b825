# ------------------------------------------------------------------------------------------------
# drc.py: Magic's full rules on one built cell
# ------------------------------------------------------------------------------------------------
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .magic import magicrc

FLAT = "flat_layout"

# Markers of the outermost shapes lie outside the cell, so the box grows before the check.
SCRIPT = """drc off
gds read {gds}
load {cell}
select top cell
expand
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{ puts "RULE [llength $boxes] $why" }}
puts "DRC FINISHED"
quit -noprompt
"""


class DrcError(RuntimeError):
    """The check could not run: a missing or unreadable GDS, no such cell, or Magic stopped early."""


def _flattened(gds, cell, folder):
    """The cell alone, flattened, as a GDS of its own. Magic then sees wells and implants of every
    level in one cell, as sign-off does, and no subcell's boundary."""
    if not Path(gds).is_file():
        raise DrcError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrcError(f"{gds} is not a readable GDS: {str(error)[:200]}") from None
    top = layout.cell(cell)
    if top is None:
        raise DrcError(f"{gds} holds no cell {cell}")
    top.flatten(True)
    top.name = FLAT
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = Path(folder) / f"{FLAT}.gds"
    layout.write(str(path), options)
    return path


def violations(gds, cell):
    """{rule text: markers} of Magic's full rules on the cell; empty when it is clean."""
    if shutil.which("magic") is None:
        raise DrcError("Magic is not on PATH")
    with tempfile.TemporaryDirectory(prefix="drc-") as folder:
        flat = _flattened(gds, cell, folder)
        script = Path(folder) / "drc.tcl"
        script.write_text(SCRIPT.format(gds=flat, cell=FLAT))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                              cwd=folder, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if not re.search(r"^DRC FINISHED$", text, re.M):
        raise DrcError(f"Magic stopped early on {cell}: {text.strip()[-300:]}")
    if not re.search(r"^STYLE drc\(full\)$", text, re.M):
        raise DrcError("Magic did not take its full rules")
    return {why: int(count) for count, why in re.findall(r"^RULE (\d+) (.*)$", text, re.M)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's full rules on one built cell")
    parser.add_argument("gds", help="the built GDS")
    parser.add_argument("cell", nargs="?", help="the cell to check (default: the file's name)")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.gds).stem
    try:
        found = violations(args.gds, cell)
    except DrcError as error:
        print(f"drc {cell}: could not run: {error}")
        return 2
    for why, count in sorted(found.items()):
        print(f"drc {cell}: {count} of '{why}'")
    if not found:
        print(f"drc {cell}: no violation")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
