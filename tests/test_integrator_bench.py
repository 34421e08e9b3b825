"""The integrator bench's gain figure on stand-in cells of known gain (a second simulation of the
measurement): the lowest gain is picked in both orders, readings just under 60 dB and far under it
read as such, and an amplifier that can't reach the window, or a missing include, gives no gain_db."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# Stand-in cells: bias drives fixed gates; the amplifier is a piecewise-linear transfer about VREF,
# slope a_lo below VREF and a_hi above, clamped at VREF +/- clamp.
STANDIN = """* stand-in cells for the measurement test (bench parts only)
.subckt bias AVDD AVSS IBIAS VBP VCP VCN VBN VBNC VBPC
vbp VBP 0 2.5
vcp VCP 0 2.0
vcn VCN 0 1.0
vbn VBN 0 0.6
vbnc VBNC 0 0.6
vbpc VBPC 0 2.5
rib IBIAS 0 1meg
.ends
.subckt integrator_ota AVDD AVSS INP INN OUT VBP VCP VCN VBN
bout OUT 0 V = min(1.5 + {clamp}, max(1.5 - {clamp}, v(INP,INN) < 0 ? 1.5 + {a_lo}*v(INP,INN) : 1.5 + {a_hi}*v(INP,INN)))
.ends
"""


def run_bench(tmp_path, a_lo, a_hi, clamp=1.2, with_conditions=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / "integrator.sp").read_text().split("\n", 1)[1]
    if with_conditions:
        shutil.copy(BENCHES / "conditions.sp", tmp_path / "conditions.sp")
    text = "* integrator bench on stand-in cells\n" + STANDIN.format(a_lo=a_lo, a_hi=a_hi, clamp=clamp) + \
        ".param vdd=3.3\n" + deck
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    found = re.findall(r"^gain_db\s*=\s*(\S+)", out, re.M)
    return [float(v) for v in found], out


def db(a):
    import math
    return 20 * math.log10(a)


@pytest.mark.parametrize("a_lo,a_hi", [(1000.0, 3162.3), (3162.3, 1000.0)])
def test_lowest_gain_in_both_orders(tmp_path, a_lo, a_hi):
    values, out = run_bench(tmp_path, a_lo, a_hi)
    assert values == [pytest.approx(60.0, abs=0.02)], out[-2000:]
    at = float(re.search(r"^out_at_min\s*=\s*(\S+)", out, re.M)[1])
    assert (at < 1.5) == (a_lo < a_hi)


def test_reading_just_under_the_limit(tmp_path):
    values, out = run_bench(tmp_path, 10 ** (59.9 / 20), 10 ** (59.9 / 20))
    assert values == [pytest.approx(59.9, abs=0.02)], out[-2000:]


def test_reading_far_under_the_limit(tmp_path):
    values, out = run_bench(tmp_path, 10 ** (50 / 20), 10 ** (50 / 20))  # out needs 2.7 mV at INN at the edges
    assert values == [pytest.approx(50.0, abs=0.02)], out[-2000:]


def test_window_not_reached_gives_no_figure(tmp_path):
    values, out = run_bench(tmp_path, 1e4, 1e4, clamp=0.5)  # V_sw is 0.88 V: the edges are out of reach
    assert values == [] and "ERROR" in out


def test_missing_conditions_gives_no_figure(tmp_path):
    values, out = run_bench(tmp_path, 1e4, 1e4, with_conditions=False)
    assert values == []
