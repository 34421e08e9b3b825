# ------------------------------------------------------------------------------------------------
# test_integrator_bench.py: integrator bench on stand-ins of known gain and current
# ------------------------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# ------------------------------------------------------------------------------------------------
# Stand-in cells
# ------------------------------------------------------------------------------------------------
# Bias drives fixed gates and draws i_bias from AVDD beside the master. The amplifier is a
# piecewise-linear transfer about centre, slope a_lo below and a_hi above, clamped at centre +/-
# clamp, and draws i_ota from AVDD. Currents in nA.
STANDIN = """* stand-in cells for the measurement test (bench parts only)
.subckt bias AVDD AVSS IBIAS VBP VCP VCN VBN VBNC VBPC
vbp  VBP  0 2.5
vcp  VCP  0 2.0
vcn  VCN  0 1.0
vbn  VBN  0 0.6
vbnc VBNC 0 0.6
vbpc VBPC 0 2.5
rib  IBIAS 0 1meg
iq   AVDD AVSS {i_bias}n
.ends
.subckt integrator_ota AVDD AVSS INP INN OUT VBP VCP VCN VBN
bout OUT 0 V = min({centre} + {clamp}, max({centre} - {clamp}, v(INP,INN) < 0 ? {centre} + {a_lo}*v(INP,INN) : {centre} + {a_hi}*v(INP,INN)))
iq   AVDD AVSS {i_ota}n
.ends
"""
MASTER_NA = 50.0


def run_bench(tmp_path, a_lo, a_hi, clamp=1.2, centre=1.65, i_ota=600.0, i_bias=100.0, with_conditions=True):
    """({figure: [values]}, output) of the bench on the stand-in cells."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (BENCHES / "integrator.sp").read_text().split("\n", 1)[1]
    if with_conditions:
        shutil.copy(BENCHES / "conditions.sp", tmp_path / "conditions.sp")
    cells = STANDIN.format(a_lo=a_lo, a_hi=a_hi, clamp=clamp, centre=centre, i_ota=i_ota, i_bias=i_bias)
    text = "* integrator bench on stand-in cells\n" + cells + ".param vdd=3.3\n" + deck
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", out, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, out


def gain(tmp_path, a_lo, a_hi, **options):
    figures, out = run_bench(tmp_path, a_lo, a_hi, **options)
    return figures.get("gain_db", []), out


# ------------------------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------------------------
def db(a):
    import math
    return 20 * math.log10(a)


@pytest.mark.parametrize("a_lo,a_hi", [(1000.0, 3162.3), (3162.3, 1000.0)])
def test_lowest_gain_in_both_orders(tmp_path, a_lo, a_hi):
    values, out = gain(tmp_path, a_lo, a_hi)
    assert values == [pytest.approx(60.0, abs=0.02)], out[-2000:]
    at = float(re.search(r"^out_at_min\s*=\s*(\S+)", out, re.M)[1])
    assert (at < 1.65) == (a_lo < a_hi)


def test_reading_just_under_the_limit(tmp_path):
    values, out = gain(tmp_path, 10 ** (59.9 / 20), 10 ** (59.9 / 20))
    assert values == [pytest.approx(59.9, abs=0.02)], out[-2000:]


def test_reading_far_under_the_limit(tmp_path):
    values, out = gain(tmp_path, 10 ** (50 / 20), 10 ** (50 / 20))  # out needs 2.7 mV at INN at the edges
    assert values == [pytest.approx(50.0, abs=0.02)], out[-2000:]


def test_window_not_reached_gives_no_figure(tmp_path):
    values, out = gain(tmp_path, 1e4, 1e4, clamp=0.3)  # V_sw is 0.42 V: the edges are out of reach
    assert values == [] and "ERROR" in out


def test_missing_conditions_gives_no_figure(tmp_path):
    values, out = gain(tmp_path, 1e4, 1e4, with_conditions=False)
    assert values == []


# ------------------------------------------------------------------------------------------------
# Supply currents
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("i_ota,i_bias", [(650.0, 95.0), (95.0, 650.0)])
def test_currents_measured_apart_in_both_orders(tmp_path, i_ota, i_bias):
    figures, out = run_bench(tmp_path, 1e4, 1e4, i_ota=i_ota, i_bias=i_bias)
    assert figures.get("i_ota_na") == [pytest.approx(i_ota, abs=0.05)], out[-2000:]
    assert figures.get("i_bias_na") == [pytest.approx(i_bias + MASTER_NA, abs=0.05)], out[-2000:]


def test_currents_just_past_their_targets(tmp_path):
    figures, out = run_bench(tmp_path, 1e4, 1e4, i_ota=700.5, i_bias=150.5 - MASTER_NA)
    assert figures.get("i_ota_na") == [pytest.approx(700.5, abs=0.05)], out[-2000:]
    assert figures.get("i_bias_na") == [pytest.approx(150.5, abs=0.05)], out[-2000:]
    assert figures["i_ota_na"][0] > 700 and figures["i_bias_na"][0] > 150


def test_currents_taken_at_vcm(tmp_path):
    figures, out = run_bench(tmp_path, 1e4, 1e4, clamp=0.3)  # the window's edges are out of reach, VCM is not
    assert figures.get("out_at_currents") == [pytest.approx(1.65, abs=2e-3)], out[-2000:]
    assert "i_ota_na" in figures and "i_bias_na" in figures


def test_output_off_vcm_gives_no_currents(tmp_path):
    figures, out = run_bench(tmp_path, 1e4, 1e4, clamp=0.2, centre=2.0)  # VCM is out of reach
    assert "i_ota_na" not in figures and "i_bias_na" not in figures
    assert "currents not judged" in out


def test_missing_conditions_gives_no_currents(tmp_path):
    figures, out = run_bench(tmp_path, 1e4, 1e4, with_conditions=False)
    assert "i_ota_na" not in figures and "i_bias_na" not in figures
