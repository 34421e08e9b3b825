"""The range bench's post script on waveforms written here (synthetic, small): a trial just inside and
just outside the window, each sign the lower in turn, and runs it must refuse (a missing or garbled
waveform, a trial missing from the list, an empty judged span, no trial passing)."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from blueprint_cells.benches import range as range_post

ROOT = Path(__file__).resolve().parent.parent
VCM, V_SW = 1.5, 0.85
T0, T1 = 80e-6, 280e-6
GRID = (80, 100, 110, 120)


def write_trial(folder, sign, magnitude, low, high, spike=None):
    """A triangle between low and high over 0..T1, 7 points a period; spike = (t, u) adds one point."""
    rows = []
    n = 70 * 7
    for k in range(n + 1):
        t = T1 * k / n
        phase = (k % 7) / 6
        rows.append((t, low + (high - low) * (1 - abs(2 * phase - 1))))
    if spike:
        rows.append(spike)
        rows.sort()
    name = f"range_{sign}_{magnitude}.txt"
    (folder / name).write_text("".join(f" {t:.8e}  {u:.8e} \n" for t, u in rows))
    return name


def make_run(folder, edges=None, skip=(), grid=GRID, judge=(T0, T1)):
    """A run folder: every trial of the grid swings VCM -/+ 0.5 V unless edges[(sign, m)] = (low, high)."""
    edges = edges or {}
    lines = [f"vcm {VCM}", f"v_sw {V_SW}", f"judge {judge[0]:g} {judge[1]:g}", "grid_na " + " ".join(map(str, grid))]
    for sign in ("pos", "neg"):
        for m in grid:
            low, high = edges.get((sign, m), (VCM - 0.5, VCM + 0.5))
            name = write_trial(folder, sign, m, low, high)
            if (sign, m) not in skip:
                lines.append(f"trial {sign} {m} {name}")
    (folder / "range_trials.txt").write_text("\n".join(lines) + "\n")


def fs(folder):
    return range_post.evaluate(folder)[1]


def test_just_inside_passes(tmp_path):
    make_run(tmp_path, {("pos", 120): (VCM - V_SW + 1e-3, VCM + 0.3), ("neg", 120): (VCM - 0.3, VCM + V_SW - 1e-3)})
    assert fs(tmp_path) == 120


def test_just_outside_fails_that_trial(tmp_path):
    make_run(tmp_path, {("pos", 110): (VCM - V_SW - 1e-3, VCM + 0.3)})
    lines, value = range_post.evaluate(tmp_path)
    assert value == 100
    assert "fs_pos_na = 100" in lines and "fs_neg_na = 120" in lines


@pytest.mark.parametrize("low_sign,expect", [("pos", 100), ("neg", 110)])
def test_lower_sign_sets_fs(tmp_path, low_sign, expect):
    # pos limits at 100 nA (110 leaves above), or neg limits at 110 nA (120 leaves below).
    edges = {("pos", 110): (VCM - 0.3, VCM + V_SW + 1e-3)} if low_sign == "pos" else \
        {("neg", 120): (VCM - V_SW - 1e-3, VCM + 0.3)}
    make_run(tmp_path, edges)
    assert fs(tmp_path) == expect


def test_every_smaller_magnitude_must_pass(tmp_path):
    make_run(tmp_path, {("neg", 100): (VCM - V_SW - 0.01, VCM)})
    assert fs(tmp_path) == 80


def test_excursion_before_the_judged_span_is_not_judged(tmp_path):
    make_run(tmp_path)
    write_trial(tmp_path, "pos", 120, VCM - 0.5, VCM + 0.5, spike=(T0 / 2, 3.3))
    assert fs(tmp_path) == 120


def test_missing_waveform_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "range_neg_110.txt").unlink()
    with pytest.raises(range_post.RangeError, match="missing"):
        fs(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "range_pos_100.txt"
    text = path.read_text().splitlines()
    text[40] = " 1.1e-05  nan-ish"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(range_post.RangeError, match="range_pos_100.txt:41"):
        fs(tmp_path)


def test_truncated_waveform_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "range_pos_80.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(range_post.RangeError, match="not the judged span"):
        fs(tmp_path)


def test_trial_missing_from_the_list_fails(tmp_path):
    make_run(tmp_path, skip={("neg", 120)})
    with pytest.raises(range_post.RangeError, match="missing from the list"):
        fs(tmp_path)


def test_empty_judged_span_fails(tmp_path):
    make_run(tmp_path, judge=(T1, T1))
    with pytest.raises(range_post.RangeError, match="empty"):
        fs(tmp_path)


def test_no_trial_passing_fails(tmp_path):
    make_run(tmp_path, {("pos", 80): (VCM - 1.0, VCM)})
    with pytest.raises(range_post.RangeError, match="no pos trial"):
        fs(tmp_path)


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "blueprint_cells.benches.range"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_fs(tmp_path):
    make_run(tmp_path, {("neg", 120): (VCM - V_SW - 1e-3, VCM)})
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "fs_na = 110" in done.stdout.splitlines()


def test_cli_fails_loudly_without_figure(tmp_path):
    make_run(tmp_path)
    (tmp_path / "range_pos_120.txt").write_text("")
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "fs_na" not in done.stdout
    assert "waveform empty" in done.stderr
