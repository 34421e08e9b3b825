"""integrator_gain at one point (tt, 3.3 V, 27 C, output at VCM) against a hand calculation from the
small-signal parameters that ngspice reports for the same operating point.

A = gm_in * (R_n || R_p): R_n is the NMOS cascode over the folding node (sink and input pair drain
in parallel), R_p the PMOS cascode over the mirror load. A factor of 2 is 6 dB; the bound is 1.5 dB.
"""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "ota_op.sp"


@pytest.fixture(scope="module")
def op():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A").is_dir():
        pytest.fail("the sky130A kit is not under PDK_ROOT")
    done = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", done.stdout, re.M)}
    needed = ["gm_in", "gds_in", "gds_sink", "gm_casc_n", "gmbs_casc_n", "gds_casc_n", "gm_casc_p",
              "gmbs_casc_p", "gds_casc_p", "gds_load", "gain_db_op", "vout"]
    missing = [n for n in needed if n not in values]
    assert not missing, f"ota_op printed no {missing}: {done.stdout[-1500:]}{done.stderr[-1500:]}"
    return values


def hand_gain_db(v):
    r_f = 1 / (v["gds_sink"] + v["gds_in"])                       # folding node to ground
    r_n = r_f + (1 + (v["gm_casc_n"] + v["gmbs_casc_n"]) * r_f) / v["gds_casc_n"]
    r_l = 1 / v["gds_load"]
    r_p = r_l + (1 + (v["gm_casc_p"] + v["gmbs_casc_p"]) * r_l) / v["gds_casc_p"]
    r_out = r_n * r_p / (r_n + r_p)
    return 20 * math.log10(v["gm_in"] * r_out)


def test_operating_point_is_the_window_centre(op):
    assert op["vout"] == pytest.approx(1.65, abs=2e-3)


def test_gain_matches_hand_calculation(op):
    assert op["gain_db_op"] == pytest.approx(hand_gain_db(op), abs=1.5)


def test_hand_calculation_would_see_a_factor_of_two(op):
    halved = dict(op, gm_in=op["gm_in"] / 2)
    assert abs(op["gain_db_op"] - hand_gain_db(halved)) > 1.5
