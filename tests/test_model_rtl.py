# ------------------------------------------------------------------------------------------------
# test_model_rtl.py: model decisions replayed into the RTL
# ------------------------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from blueprint_cells.model import Parameters, convert, trace

ROOT = Path(__file__).resolve().parent.parent

DECISIONS = ROOT / "rtl/tests/tb_replay.decisions"
INPUTS_PA = (-100000, -37500, 0, 62500, 100000)
FIELDS    = ("code", "error", "start_periods", "synchronous_periods", "compensation_periods",
             "decisions_past_end", "decisions_used", "sync_first_edge")


# ================================================================================================
# Model side
# ================================================================================================
def traces():
    """The ideal model's trace at each input, N = 664 and P = 640."""
    params = Parameters.ideal(n_sync=664, p_preset=640)
    return [trace(params, input_pa * 1e-12) for input_pa in INPUTS_PA]


def decision_text(runs, inputs_pa=INPUTS_PA):
    """The replay bench's file, one record a conversion, D high written as 1."""
    lines = [f"conversions {len(runs)}"]
    for number, (run, input_pa) in enumerate(zip(runs, inputs_pa)):
        lines.append(f"conversion {number} input_pa {input_pa} code {run.code} start {run.start_periods} "
                     f"synchronous {run.sync_periods} compensation {run.compensation_periods} "
                     f"decisions {len(run.decisions)}")
        bits = ["1" if decision > 0 else "0" for decision in run.decisions]
        lines.extend(" ".join(bits[at:at + 32]) for at in range(0, len(bits), 32))
    return "\n".join(lines) + "\n"


# ================================================================================================
# RTL side
# ================================================================================================
def replay(root, text, path=None):
    """Exit status, output and per-conversion figures of tb_replay on the given file text."""
    target = root / "rtl/tests/tb_replay.decisions"
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    env = dict(os.environ, RTL_BUILD=str(root / "build"))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run(["bash", str(root / "rtl/tests/run"), str(root / "rtl/tests/tb_replay.v")],
                          env=env, capture_output=True, text=True, timeout=300)
    out = done.stdout + done.stderr
    return done.returncode, out, figures(out)


def figures(out):
    """{field: value} per conversion from `name = number` lines after each `conversion = i`."""
    found = []
    for line in out.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if not match:
            continue
        name, value = match.group(1), int(match.group(2))
        if name == "conversion":
            assert value == len(found), f"conversion {value} out of order"
            found.append({})
        elif found and name in FIELDS:
            found[-1][name] = value
    return found


def plant(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not once in {path.name}"
    path.write_text(text.replace(old, new))


# ================================================================================================
# Agreement
# ================================================================================================
def test_committed_decisions_are_the_models():
    # make rtl-test replays this file, so it must stay what the model gives now.
    # Rewrite it with `PYTHONPATH=$PWD python3 tests/test_model_rtl.py`.
    assert DECISIONS.read_text() == decision_text(traces())


def test_rtl_code_and_phases_equal_the_models(copy):
    runs = traces()
    status, out, found = replay(copy, decision_text(runs))
    assert status == 0, out
    assert "PASS tb_replay" in out
    assert len(found) == len(runs), out
    for run, input_pa, rtl in zip(runs, INPUTS_PA, found):
        model = {"code": run.code, "error": 0, "start_periods": run.start_periods,
                 "synchronous_periods": run.sync_periods,
                 "compensation_periods": run.compensation_periods,
                 "decisions_past_end": 0, "decisions_used": len(run.decisions)}
        assert {name: rtl.get(name) for name in model} == model, f"{input_pa} pA"


def test_trace_sums_to_the_models_code():
    params = Parameters.ideal(n_sync=664, p_preset=640)
    for run, input_pa in zip(traces(), INPUTS_PA):
        counted = run.decisions[run.sync_first_edge:-1]
        assert len(counted) == run.sync_periods + run.compensation_periods
        assert run.code == params.p_preset + sum(counted) == convert(params, input_pa * 1e-12)


def test_codes_span_the_range():
    # The inputs must reach both ends and the middle, else the comparison proves little.
    codes = [run.code for run in traces()]
    assert codes == sorted(codes, reverse=True)
    assert codes[0] - codes[-1] > 1000


# Listed miss, kept until the model's start follows the sequencer.
@pytest.mark.xfail(strict=True, reason="the model opens the synchronous step on the edge of the start "
                   "phase's fall (D_1 is that fall) while the sequencer sees the fall one edge later and "
                   "raises SYNC then, running the low period after the fall in full without the input, "
                   "as doc/conversion.md section 1 gives. Codes and phase lengths still agree because the "
                   "model counts the start's fall and not the compensation's, the RTL the other way round.")
def test_rtl_opens_the_synchronous_step_on_the_models_edge(copy):
    runs = traces()
    status, out, found = replay(copy, decision_text(runs))
    assert status == 0, out
    assert [rtl["sync_first_edge"] for rtl in found] == [run.sync_first_edge for run in runs]


# ================================================================================================
# Planted faults
# ================================================================================================
def test_one_flipped_decision_moves_the_code_by_two(copy):
    runs = traces()
    run = runs[2]
    at = run.sync_first_edge + run.sync_periods // 2
    flipped = list(run.decisions)
    flipped[at] = -flipped[at]
    runs[2] = type(run)(**{**vars(run), "decisions": tuple(flipped)})
    status, out, found = replay(copy, decision_text(runs))
    assert status != 0
    assert found[2]["code"] == run.code + 2 * flipped[at], out
    assert f"FAIL code: {run.code + 2 * flipped[at]}, expected {run.code}" in out


def test_sequencer_leaving_the_last_fall_uncounted_fails(copy):
    plant(copy / "rtl/sequencer.v", "assign count         = (phase == CONVERTING) || (phase == COMPENSATE);",
          "assign count         = (phase == CONVERTING) || (phase == COMPENSATE && !fell);")
    runs = traces()
    status, out, found = replay(copy, decision_text(runs))
    assert status != 0
    assert [rtl["code"] for rtl in found] == [run.code + 1 for run in runs], out


def test_sequence_shifted_by_one_edge_fails(copy):
    runs = traces()
    run = runs[0]
    runs[0] = type(run)(**{**vars(run), "decisions": run.decisions[:1] + run.decisions[2:]})
    status, out, found = replay(copy, decision_text(runs))
    assert status != 0
    assert found[0]["start_periods"] == run.start_periods - 1, out
    assert f"FAIL start_periods: {run.start_periods - 1}, expected {run.start_periods}" in out


def test_missing_decision_file_fails(copy):
    status, out, found = replay(copy, None)
    assert status != 0
    assert "FAIL tb_replay: cannot open" in out
    assert found == []


GARBLES = {
    "letter":     "garbled decision 0 of conversion 0",
    "two":        "garbled decision 0 of conversion 0",
    "short":      "garbled decision 672 of conversion 4",
    "extra":      "text after the last conversion",
    "header":     "garbled header of conversion 0",
    "opens_high": "conversion 0 opens with D high, RST holds it low",
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_garbled_decision_file_fails(copy, garble):
    lines = decision_text(traces()).splitlines()

    # One fault a case
    if garble == "letter":
        lines[2] = "x" + lines[2][1:]
    elif garble == "two":
        lines[2] = "2" + lines[2][1:]
    elif garble == "short":
        lines = lines[:-1]
    elif garble == "extra":
        lines.append("0")
    elif garble == "header":
        lines[1] = lines[1].replace("code", "cod")
    else:
        lines[2] = "1" + lines[2][1:]

    status, out, found = replay(copy, "\n".join(lines) + "\n")
    assert status != 0
    assert f"FAIL tb_replay: {GARBLES[garble]}" in out
    assert found == []


def test_missing_simulator_fails(copy, tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    for tool in ("bash", "basename", "dirname", "mkdir", "cat", "grep"):
        (bare / tool).symlink_to(shutil.which(tool))
    status, out, found = replay(copy, decision_text(traces()), path=str(bare))
    assert status != 0
    assert "FAIL rtl-test: iverilog is not on PATH" in out
    assert found == []


# ================================================================================================
# Default file for make rtl-test
# ================================================================================================
if __name__ == "__main__":
    DECISIONS.write_text(decision_text(traces()))
