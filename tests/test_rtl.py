# ------------------------------------------------------------------------------------------------
# test_rtl.py: the RTL bench runner fails on planted faults
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# ================================================================================================
# Runner on a copy of rtl/
# ================================================================================================
def run(root, *benches, path=None):
    """Exit status and output of rtl/tests/run in root, on the named benches or all of them."""
    env = dict(os.environ, RTL_BUILD=str(root / "build"))
    if path is not None:
        env["PATH"] = path
    args = ["bash", str(root / "rtl/tests/run"), *(str(root / "rtl/tests" / b) for b in benches)]
    done = subprocess.run(args, env=env, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def plant(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {path.name}"
    path.write_text(text.replace(old, new))


# ================================================================================================
# Tests
# ================================================================================================
def test_unchanged_copy_passes(copy):
    status, out = run(copy, "tb_conversion.v")
    assert status == 0, out
    assert "PASS tb_conversion" in out


def test_code_one_past_expected_fails(copy):
    plant(copy / "rtl/tests/tb_conversion.v", 'report("first",  0, 808,', 'report("first",  0, 809,')
    status, out = run(copy, "tb_conversion.v")
    assert status != 0
    assert "FAIL first_code: 808, expected 809" in out
    assert "FAIL tb_conversion" in out


def test_sequencer_taking_decision_in_reset_fails(copy):
    # A high decision left from reset must not make the first low a fall.
    plant(copy / "rtl/sequencer.v", "decision_before <= 1'b0;\n                        periods ",
          "decision_before <= decision;\n                        periods ")
    status, out = run(copy, "tb_start.v")
    assert status != 0
    assert "FAIL high_in_reset_start_periods: 1, expected 5" in out


def test_last_compensation_period_uncounted_fails(copy):
    plant(copy / "rtl/sequencer.v", "assign count         = (phase == CONVERTING) || (phase == COMPENSATE);",
          "assign count         = (phase == CONVERTING) || (phase == COMPENSATE && !fell);")
    status, out = run(copy, "tb_conversion.v")
    assert status != 0
    assert "FAIL first_code: 809, expected 808" in out


def test_garbled_bench_fails(copy):
    bench = copy / "rtl/tests/tb_conversion.v"
    bench.write_text(bench.read_text()[:2000])
    status, out = run(copy, "tb_conversion.v")
    assert status != 0
    assert "FAIL tb_conversion: does not compile" in out


def test_bench_without_verdict_fails(copy):
    plant(copy / "rtl/tests/tb_conversion.v", "        finish_bench;\n    end", "        $finish;\n    end")
    status, out = run(copy, "tb_conversion.v")
    assert status != 0
    assert "FAIL tb_conversion: exit 0" in out


def test_missing_bench_fails(copy):
    status, out = run(copy, "tb_nothing.v")
    assert status != 0
    assert "FAIL tb_nothing: does not compile" in out


def test_missing_simulator_fails(copy, tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    for tool in ("bash", "basename", "dirname", "mkdir", "cat", "grep"):
        (bare / tool).symlink_to(shutil.which(tool))
    status, out = run(copy, "tb_conversion.v", path=str(bare))
    assert status != 0
    assert "FAIL rtl-test: iverilog is not on PATH" in out


def test_reset_released_with_clock_high_fails(copy):
    plant(copy / "rtl/sequencer.v", "always @(negedge clock or posedge reset) begin\n        if (reset)\n            channel_reset",
          "always @(posedge clock or posedge reset) begin\n        if (reset)\n            channel_reset")
    status, out = run(copy, "tb_conversion.v")
    assert status != 0
    assert "FAIL tb_conversion: RST changed with CLK high" in out


# ================================================================================================
# N and P, the same in the benches' conditions and the RTL
# ================================================================================================
def spice_param(text, name):
    """The value of `.param name = value` in a deck; a missing or garbled one fails."""
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0] == ".param" and words[1] == name and words[2] == "=":
            assert words[3].isdigit(), f".param {name} = {words[3]} is not a whole number"
            return int(words[3])
    raise AssertionError(f"no .param {name} with a whole value")


def verilog_default(text, name):
    """The default of `parameter integer name = value`; a missing one fails."""
    for line in text.splitlines():
        words = line.replace("=", " = ").replace(",", " ").split()
        if words[:3] == ["parameter", "integer", name] and words[3] == "=":
            assert words[4].isdigit(), f"parameter {name} = {words[4]} is not a whole number"
            return int(words[4])
    raise AssertionError(f"no parameter {name}")


def test_n_and_p_agree_between_conditions_and_rtl():
    conditions = (ROOT / "benches/conditions.sp").read_text()
    assert spice_param(conditions, "n_sync") == verilog_default((ROOT / "rtl/sequencer.v").read_text(), "PERIODS")
    assert spice_param(conditions, "p_preset") == verilog_default((ROOT / "rtl/counter.v").read_text(), "PRESET")


def test_a_missing_or_garbled_parameter_fails():
    with pytest.raises(AssertionError):
        spice_param(".param n_sync = many\n", "n_sync")
    with pytest.raises(AssertionError):
        spice_param(".param other = 3\n", "n_sync")
    with pytest.raises(AssertionError):
        verilog_default("parameter integer WIDTH = 16\n", "PRESET")
    assert spice_param(".param n_sync   = 664\n", "n_sync") == 664
