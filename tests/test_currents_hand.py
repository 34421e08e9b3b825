# ------------------------------------------------------------------------------------------------
# test_currents_hand.py: bench supply currents at tt against hand sums
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MASTER_NA = 50.0
UNIT_W_OVER_L = 2 / 4

# Hand sum of the bias cell: the master, then each chain that feeds a diode, in master units. A chain of
# k segments of the unit carries a k-th of it.
BIAS_BRANCHES = {
    "xmaster":   1,
    "xbp_feed":  1 / 2,
    "xcn_feed":  1 / 2,
    "xcp_feed":  1 / 4,
    "xbnc_feed": 1 / 4,
    "xbpc_feed": 1 / 4,
}
# Hand sum of the OTA: its supply current is the two sinks' (tail and loads feed them).
OTA_BRANCHES = {
    "xsink_l": 7,
    "xsink_r": 7,
}

# Bound of the comparison. A factor of 2 either way lies far outside it.
TOLERANCE = 0.10
# The bias cell's bound: its smallest branch, a quarter unit, counted twice lies outside it.
BIAS_TOLERANCE = 0.04


def units(cell, devices):
    """{device or chain: W m / L in master units}, read from the cell's schematic. A chain x{name}_1 .. _k
    counts as one device of k times the segment's length."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = {}
    for name in devices:
        lines = re.findall(rf"^{name}(?:_\d+)?\s.*$", text, re.M)
        assert lines, f"{name} is not in cells/{cell}.spice"
        sizes = [dict(re.findall(r"(\w+)=(\S+)", line)) for line in lines]
        assert all(size == sizes[0] for size in sizes), f"{name}: segments of more than one size"
        size = sizes[0]
        found[name] = float(size["w"]) * float(size.get("m", 1)) / (float(size["l"]) * len(lines)) / UNIT_W_OVER_L
    return found


# ------------------------------------------------------------------------------------------------
# Bench at tt
# ------------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    """{figure: value} of benches/integrator.sp on the schematics, tt models, 3.3 V, 27 C."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (PDK_ROOT / "sky130A").is_dir():
        pytest.fail("the sky130A kit is not under PDK_ROOT")
    folder = tmp_path_factory.mktemp("currents")
    shutil.copy(ROOT / "benches" / "conditions.sp", folder / "conditions.sp")
    deck = (ROOT / "benches" / "integrator.sp").read_text().split("\n", 1)[1]
    head = (f"* integrator bench at tt on the schematics\n"
            f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {ROOT}/cells/bias.spice\n"
            f".include {ROOT}/cells/integrator_ota.spice\n"
            f".temp 27\n"
            f".param vdd=3.3\n")
    (folder / "deck.sp").write_text(head + deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", done.stdout, re.M)}
    missing = [name for name in ("i_ota_na", "i_bias_na") if name not in values]
    assert not missing, f"the bench printed no {missing}: {done.stdout[-1500:]}{done.stderr[-1500:]}"
    return values


# ------------------------------------------------------------------------------------------------
# Hand sums
# ------------------------------------------------------------------------------------------------
def test_hand_sums_follow_the_schematics():
    assert units("bias", BIAS_BRANCHES) == BIAS_BRANCHES
    assert units("integrator_ota", OTA_BRANCHES) == OTA_BRANCHES


def test_bias_current_matches_hand_sum(currents):
    hand = MASTER_NA * sum(BIAS_BRANCHES.values())
    assert currents["i_bias_na"] == pytest.approx(hand, rel=BIAS_TOLERANCE)


def test_bias_comparison_would_see_a_branch_counted_twice(currents):
    hand = MASTER_NA * (sum(BIAS_BRANCHES.values()) + min(BIAS_BRANCHES.values()))
    assert currents["i_bias_na"] != pytest.approx(hand, rel=BIAS_TOLERANCE)


def test_ota_current_matches_hand_sum(currents):
    hand = MASTER_NA * sum(OTA_BRANCHES.values())
    assert currents["i_ota_na"] == pytest.approx(hand, rel=TOLERANCE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_comparison_would_see_a_factor_of_two(currents, factor):
    for figure, branches in (("i_bias_na", BIAS_BRANCHES), ("i_ota_na", OTA_BRANCHES)):
        hand = MASTER_NA * sum(branches.values())
        assert currents[figure] * factor != pytest.approx(hand, rel=TOLERANCE)
