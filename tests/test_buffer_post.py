# ------------------------------------------------------------------------------------------------
# test_buffer_post.py: input buffer post script on synthetic waveforms
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from blueprint_cells.benches import buffer as post

ROOT = Path(__file__).resolve().parent.parent
VREF, T_CLK, Q_REF, R_EL = 1.0, 4e-6, 5.12e-13, 1.0e6
BASELINE, EDGE_1, EDGE_2 = 2 * T_CLK, 3 * T_CLK, 4 * T_CLK
T_END = 20 * T_CLK
I_EL = -100e-9
CASES = ("10p", "1n", "10n")
STEP = T_CLK / 50


# ------------------------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------------------------
def write_pairs(path, points):
    """wrdata layout: each row's values, printed exactly."""
    path.write_text("".join(" " + "  ".join(f"{x:.17g}" for x in row) + " \n" for row in points))
    return path.name


def write_dc(folder, rows):
    """rows of (v_sol, v_iin, i_out), v(sol) = v_sol."""
    return write_pairs(folder / "buffer_dc.txt", [(s, v, s, i, s, s) for s, v, i in rows])


def dc_rows(offsets_na=(-1.0, -1.5, -2.0, -1.0), currents_na=(-20, -5, 15, 30), holds_mv=(0, 0, 0, 0)):
    """DC points with the electrode's current, the output's offset and v(iin) - VREF given."""
    rows = []
    for i_na, offset_na, hold_mv in zip(currents_na, offsets_na, holds_mv):
        v_iin = VREF + 1e-3 * hold_mv
        rows.append((v_iin + 1e-9 * i_na * R_EL, v_iin, 1e-9 * (i_na + offset_na)))
    return rows


def pulse_wave(pulses=(), base=I_EL, end=EDGE_2 + T_CLK):
    """Current on a STEP grid from 0 to end: base plus rectangles (start, width, height), each step
    written as two points at one time."""
    corners = {t for s, w, _ in pulses for t in (s, s + w)}
    times = sorted({k * STEP for k in range(round(end / STEP) + 1)} | corners)
    points = []
    for t in times:
        left = base + sum(h for s, w, h in pulses if s < t <= s + w)
        right = base + sum(h for s, w, h in pulses if s <= t < s + w)
        points.append((t, left))
        if right != left:
            points.append((t, right))
    return points


def kick_pulses(pct_1=0.5, pct_2=0.25):
    """One rectangle after each edge, a tenth of a period wide, carrying pct of q_ref."""
    width = T_CLK / 10
    return [(edge + width, width, pct / 100 * Q_REF / width) for edge, pct in ((EDGE_1, pct_1), (EDGE_2, pct_2))]


def start_wave(peak_mv=25.0, early_mv=300.0):
    """v(iin): early_mv off VREF until the last period, then peak_mv at its middle, 10 mV elsewhere."""
    points = []
    n = round(T_END / (T_CLK / 25))
    for k in range(n + 1):
        t = T_END * k / n
        if t < T_END - T_CLK:
            dv = early_mv
        else:
            dv = peak_mv if k == n - 12 else 10.0
        points.append((t, VREF + 1e-3 * dv))
    return points


def make_run(folder, kicks=None, dc=None, start=None, drop=(), extra=()):
    """A run folder; kicks maps each case to its waveform's points (default: 0.5 % and 0.25 %)."""
    kicks = kicks if kicks is not None else {case: pulse_wave(kick_pulses()) for case in CASES}
    lines = [f"vref {VREF!r}", f"t_clk {T_CLK!r}", f"q_ref {Q_REF!r}", f"r_el {R_EL!r}"]
    lines.append("dc " + write_dc(folder, dc if dc is not None else dc_rows()))
    for case, points in kicks.items():
        name = write_pairs(folder / f"buffer_kick_{case}.txt", points)
        lines.append(f"kick {case} {name} {BASELINE!r} {EDGE_1!r} {EDGE_2!r}")
    lines.append("start " + write_pairs(folder / "buffer_start.txt", start or start_wave()) + f" {T_END!r}")
    lines = [line for line in lines if line.split()[0] not in drop] + list(extra)
    (folder / post.MANIFEST).write_text("\n".join(lines) + "\n")


def figures(folder):
    return post.evaluate(folder)[1]


# ------------------------------------------------------------------------------------------------
# kick
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("pct,above", [(1.0001, True), (0.9999, False)])
def test_kick_either_side_of_one_percent(tmp_path, pct, above):
    make_run(tmp_path, kicks={"1n": pulse_wave(kick_pulses(pct, 0.2))})
    lines, found = post.evaluate(tmp_path)
    assert found["kick_pct"] == [pytest.approx(pct, rel=1e-9)]
    printed = float(next(line for line in lines if line.startswith("kick_pct")).split("=")[1])
    assert (printed > 1) == above and (found["kick_pct"][0] > 1) == above


@pytest.mark.parametrize("pct_1,pct_2", [(0.6, 0.3), (0.3, 0.6)])
def test_worse_edge_in_both_orders(tmp_path, pct_1, pct_2):
    make_run(tmp_path, kicks={"10p": pulse_wave(kick_pulses(pct_1, pct_2))})
    lines, found = post.evaluate(tmp_path)
    assert found["kick_pct"] == [pytest.approx(0.6, rel=1e-9)]
    assert f"kick 10p: edge 1 {pct_1:.4f} %, edge 2 {pct_2:.4f} %" in lines


def test_kick_per_case_in_manifest_order(tmp_path):
    make_run(tmp_path, kicks={"10n": pulse_wave(kick_pulses(0.1, 0.7)), "10p": pulse_wave(kick_pulses(0.4, 0.2))})
    lines, found = post.evaluate(tmp_path)
    assert found["kick_pct"] == [pytest.approx(0.7, rel=1e-9), pytest.approx(0.4, rel=1e-9)]
    assert [line for line in lines if line.startswith("kick")] == [
        "kick 10n: edge 1 0.1000 %, edge 2 0.7000 %", "kick_pct = 0.7",
        "kick 10p: edge 1 0.4000 %, edge 2 0.2000 %", "kick_pct = 0.4"]


def test_kick_hand_constant_step(tmp_path):
    # I over the baseline, I + dI for the period after edge 1: kick = 100 dI t_clk / q_ref.
    d_i = 1.7e-9
    make_run(tmp_path, kicks={"1n": pulse_wave([(EDGE_1, T_CLK, d_i)])})
    found = figures(tmp_path)
    assert found["kick_pct"][0] == pytest.approx(100 * d_i * T_CLK / Q_REF, rel=1e-9)


@pytest.mark.parametrize("d_v", [10e-3, -10e-3])
def test_kick_hand_double_layer_charge(tmp_path, d_v):
    # The electrode moves by dV along two parabolas, so the current through C_dl is a triangle of
    # area C_dl dV on top of the DC current.
    c_dl, width = 1e-12, 20 * STEP
    start, peak = EDGE_1 + 5 * STEP, 2 * c_dl * d_v / width
    points = []
    for t, i in pulse_wave():
        x = (t - start) / width
        points.append((t, i + (peak * (1 - abs(2 * x - 1)) if 0 < x < 1 else 0.0)))
    make_run(tmp_path, kicks={"1n": points})
    found = figures(tmp_path)
    assert found["kick_pct"][0] == pytest.approx(100 * c_dl * abs(d_v) / Q_REF, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# hold, offset and start
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("holds_mv", [(0.4, 0.1, -0.7, 0.2), (-0.4, 0.1, 0.7, -0.2)])
def test_hold_largest_in_both_orders(tmp_path, holds_mv):
    make_run(tmp_path, dc=dc_rows(holds_mv=holds_mv))
    assert figures(tmp_path)["hold_mv"] == pytest.approx(0.7, rel=1e-9)


def test_offset_hand_interpolation(tmp_path):
    # Electrode -5 and +15 nA bracket 0 with offsets -1.5 and -2 nA: a quarter of the way, -1.625 nA.
    make_run(tmp_path)
    lines, found = post.evaluate(tmp_path)
    assert found["offset_na"] == pytest.approx(-1.625, rel=1e-9)
    assert "offset_na = -1.625" in lines


def test_offset_on_a_point_at_zero(tmp_path):
    make_run(tmp_path, dc=dc_rows(currents_na=(-20, 0, 15, 30)))
    assert figures(tmp_path)["offset_na"] == pytest.approx(-1.5, rel=1e-9)


@pytest.mark.parametrize("currents_na", [(5, 10, 15, 30), (-30, -20, -10, -1)])
def test_sweep_not_bracketing_zero_fails(tmp_path, currents_na):
    make_run(tmp_path, dc=dc_rows(currents_na=currents_na))
    with pytest.raises(post.BufferError, match="crosses 0 0 times"):
        figures(tmp_path)


def test_sweep_crossing_zero_twice_fails(tmp_path):
    make_run(tmp_path, dc=dc_rows(currents_na=(-20, 5, -10, 30)))
    with pytest.raises(post.BufferError, match="crosses 0 3 times"):
        figures(tmp_path)


def test_start_judges_the_last_period_only(tmp_path):
    make_run(tmp_path, start=start_wave(peak_mv=-25.5, early_mv=300.0))
    assert figures(tmp_path)["start_mv"] == pytest.approx(25.5, rel=1e-9)


# ------------------------------------------------------------------------------------------------
# runs that can't be judged
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["buffer_dc.txt", "buffer_kick_1n.txt", "buffer_start.txt"])
def test_missing_waveform_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(post.BufferError, match=f"{name}: waveform missing"):
        figures(tmp_path)


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(post.BufferError, match="no manifest"):
        figures(tmp_path)


@pytest.mark.parametrize("name,row", [("buffer_kick_10n.txt", " 1.1e-05  nan-ish"),
                                      ("buffer_dc.txt", " 1.0 1.0 1.0 2e-9 1.0"),
                                      ("buffer_start.txt", " 1.1e-05  1.0  1.0")])
def test_garbled_row_fails(tmp_path, name, row):
    make_run(tmp_path)
    path = tmp_path / name
    text = path.read_text().splitlines()
    text[2] = row
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(post.BufferError, match=f"{name}:3"):
        figures(tmp_path)


def test_dc_columns_out_of_step_fail(tmp_path):
    make_run(tmp_path)
    rows = [(s, v, s, i, s + 1e-3 * (k == 2), s) for k, (s, v, i) in enumerate(dc_rows())]
    write_pairs(tmp_path / "buffer_dc.txt", rows)
    with pytest.raises(post.BufferError, match="disagree on the sweep"):
        figures(tmp_path)


def test_kick_waveform_stopping_short_fails(tmp_path):
    make_run(tmp_path, kicks={"10p": pulse_wave(kick_pulses(), end=EDGE_2 + T_CLK / 2)})
    with pytest.raises(post.BufferError, match="kick 10p: .*not the kick span"):
        figures(tmp_path)


def test_kick_waveform_starting_late_fails(tmp_path):
    points = [p for p in pulse_wave(kick_pulses()) if p[0] >= BASELINE + STEP]
    make_run(tmp_path, kicks={"10p": points})
    with pytest.raises(post.BufferError, match="not the kick span"):
        figures(tmp_path)


def test_start_waveform_stopping_short_fails(tmp_path):
    make_run(tmp_path, start=start_wave()[:-3])
    with pytest.raises(post.BufferError, match="start: .*not the last period"):
        figures(tmp_path)


@pytest.mark.parametrize("key", ["vref", "t_clk", "q_ref", "r_el", "dc", "kick", "start"])
def test_manifest_missing_a_key_fails(tmp_path, key):
    make_run(tmp_path, drop=(key,))
    with pytest.raises(post.BufferError, match=f"no {key} line"):
        figures(tmp_path)


@pytest.mark.parametrize("line", ["q_ref 1e-12", "dc buffer_dc.txt", "start buffer_start.txt 8e-05",
                                  "kick 1n buffer_kick_1n.txt 8e-06 1.2e-05 1.6e-05"])
def test_duplicate_line_fails(tmp_path, line):
    make_run(tmp_path, extra=(line,))
    with pytest.raises(post.BufferError, match="listed twice"):
        figures(tmp_path)


@pytest.mark.parametrize("line", ["kick 1p buffer_kick_1n.txt 8e-06 1.2e-05", "kick 1p ../x.txt 8e-06 1.2e-05 1.6e-05",
                                  "t_clk 4e-06 s", "vdd 3.3", "kick 1p buffer_kick_1n.txt 1e-05 1.2e-05 1.6e-05"])
def test_unreadable_manifest_line_fails(tmp_path, line):
    make_run(tmp_path, extra=(line,))
    with pytest.raises(post.BufferError):
        figures(tmp_path)


def test_non_positive_reference_charge_fails(tmp_path):
    make_run(tmp_path, drop=("q_ref",), extra=("q_ref 0",))
    with pytest.raises(post.BufferError, match="q_ref 0 is not positive"):
        figures(tmp_path)


# ------------------------------------------------------------------------------------------------
# as a script
# ------------------------------------------------------------------------------------------------
def run_cli(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "blueprint_cells.benches.buffer"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    make_run(tmp_path)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:2] == ["hold_mv = 0", "offset_na = -1.625"]
    assert lines.count("kick_pct = 0.5") == 3 and lines.count("kick 1n: edge 1 0.5000 %, edge 2 0.2500 %") == 1
    assert lines[-1] == "start_mv = 25"


def test_cli_fails_loudly_without_figure(tmp_path):
    make_run(tmp_path)
    (tmp_path / "buffer_kick_1n.txt").write_text("")
    done = run_cli(tmp_path)
    assert done.returncode == 1 and "kick_pct" not in done.stdout and "hold_mv" not in done.stdout
    assert done.stderr.startswith("ERROR buffer: kick 1n: buffer_kick_1n.txt: waveform empty")


def test_cli_without_signoff_dir_fails(tmp_path):
    done = run_cli(None)
    assert done.returncode == 1 and done.stdout == ""
    assert "ERROR buffer: SIGNOFF_DIR is not set" in done.stderr
