# ------------------------------------------------------------------------------------------------
# test_references_edge.py: charge per toggle against a second simulation
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(tmp_path, deck, name):
    """Figures printed by a deck run on the schematics of bias and references at tt, 3.3 V."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY}: the kit's model library is missing")
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(ROOT / "benches/conditions.sp", folder / "conditions.sp")
    body = deck.read_text().split("\n", 1)[1]
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("bias", "references"))
    text = f"* {name} at tt\n.lib {LIBRARY} tt\n{cells}.param vdd=3.3\n{body}"
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    out = done.stdout + done.stderr
    assert done.returncode == 0, out[-2000:]
    return {key: float(value) for key, value in re.findall(r"^(\w+_fc)\s*=\s*(\S+)", out, re.M)}


# ---------------------------------------------------------------- charge per toggle

def test_charge_per_toggle_matches_a_finer_single_edge_run(tmp_path):
    """The bench takes its held currents from operating points and integrates six toggles on a 100 ns
    step; the second run takes them from the transient itself and integrates one rise and one fall
    on a 1 ns step. Each edge moves about 1.4 fC, rise and fall of opposite sign, and their mean is
    about 0.1 fC; the bounds catch a factor of 2 or a swapped sign in any of the three."""
    bench = simulate(tmp_path, ROOT / "benches/references.sp", "bench")
    edge = simulate(tmp_path, ROOT / "tests/cases/references_edge.sp", "edge")
    for ours, theirs in (("q_rise_fc", "edge_rise_fc"), ("q_fall_fc", "edge_fall_fc")):
        assert abs(edge[theirs]) > 0.5, edge
        assert bench[ours] == pytest.approx(edge[theirs], rel=0.1), (bench, edge)
    assert abs(bench["q_toggle_fc"] - edge["edge_toggle_fc"]) < 0.03, (bench, edge)
