# ------------------------------------------------------------------------------------------------
# test_start_post.py: the start bench's post script on small written runs
# ------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from blueprint_cells.benches import start

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/start"

# ================================================================================================
# Written runs
# ================================================================================================
VDD, VCM, T_CLK = 3.0, 1.65, 4e-6
EDGE = 1e-9


def vertices_value(points, times):
    """A piecewise-linear signal given by its vertices, at the given times."""
    xs, ys = zip(*sorted(points))
    return np.interp(times, xs, ys)


def run_columns(run_periods, sync_period, flips, iavdd_ua, sync_fall=None, sync=True):
    """Columns of a written run: CLK of period T_CLK, SYNC rising 6 ns after the clock edge of
    sync_period, the comparator flipping at each (period, phase, rising, mV) with U - VCM (rising)
    or VCM - U (falling) at that mV, D taking the comparator's state at each clock edge, and an AVDD
    current whose mean over any whole period from sync_period on is iavdd_ua. Before that the
    source draws 50 uA, which the judged span must leave out."""
    t_end = run_periods * T_CLK
    clock = []
    for k in range(run_periods + 1):
        t = k * T_CLK
        clock += [(t, 0.0), (t + EDGE, VDD), (t + T_CLK / 2, VDD), (t + T_CLK / 2 + EDGE, 0.0)]
    clock = [(t, v) for t, v in clock if t <= t_end]

    t_sync = sync_period * T_CLK
    sync_points = [(0.0, 0.0), (t_end, 0.0)]
    if sync:
        sync_points = [(0.0, 0.0), (t_sync + EDGE, 0.0), (t_sync + 11 * EDGE, VDD), (t_end, VDD)]
        if sync_fall is not None:
            t_fall = sync_fall * T_CLK
            sync_points = sync_points[:-1] + [(t_fall + EDGE, VDD), (t_fall + 11 * EDGE, 0.0), (t_end, 0.0)]

    decision, u, state = [(0.0, 0.0)], [(0.0, VCM)], False
    changes = []
    for period, phase, rising, mv in flips:
        assert rising != state, "flips alternate"
        t = (period + phase) * T_CLK
        level = VCM + mv * 1e-3 if rising else VCM - mv * 1e-3
        decision += [(t - EDGE, VDD * state), (t + EDGE, VDD * rising)]
        u += [(t - EDGE, level), (t + EDGE, level)]
        changes.append((t, rising))
        state = rising
    decision.append((t_end, VDD * state))
    u.append((t_end, VCM))

    d, held = [(0.0, 0.0)], False
    for k in range(1, run_periods + 1):
        t = k * T_CLK
        now = next((rising for when, rising in reversed(changes) if when < t), False)
        if now != held:
            d += [(t + 2 * EDGE, VDD * held), (t + 4 * EDGE, VDD * now)]
            held = now
    d.append((t_end, VDD * held))

    # Triangle about the mean, lowest at each clock edge and highest at mid-period
    current = [(0.0, -50e-6), (t_sync - EDGE, -50e-6)]
    for k in range(sync_period, run_periods + 1):
        current += [(k * T_CLK, -iavdd_ua * 0.5e-6), (k * T_CLK + T_CLK / 2, -iavdd_ua * 1.5e-6)]
    current = [(t, v) for t, v in current if t <= t_end]

    signals = {"decision": decision, "u": u, "vcm": [(0.0, VCM), (t_end, VCM)], "sync": sync_points,
               "clk": clock, "d": d, "i_vdd": current}
    times = np.unique(np.concatenate([[t for t, _ in points] for points in signals.values()]))
    return {"time": times} | {name: vertices_value(points, times) for name, points in signals.items()}


def write_run(folder, run_periods, sync_period, flips, iavdd_ua, **options):
    folder.mkdir(parents=True, exist_ok=True)
    columns = run_columns(run_periods, sync_period, flips, iavdd_ua, **options)
    rows = zip(*(columns[name] for name in start.COLUMNS))
    (folder / "start_wave.txt").write_text("".join(" " + "  ".join(f"{value:.10g}" for value in row) + "\n" for row in rows))
    (folder / start.MANIFEST).write_text(f"vdd {VDD:g}\nt_clk {T_CLK:g}\nrun_periods {run_periods}\niin_na -100\n"
                                         f"columns {' '.join(start.COLUMNS)}\nwaveform start_wave.txt\n")


# Each case: run periods, SYNC's period, flips (period, phase, rising, mV), mean current in uA, options.
# settled has two flips and a large current before SYNC rises, and three flips in period 40, of which D
# follows one. inside runs exactly 60 periods; short and sync_falls leave 59.
SETTLED_FLIPS = [(5, 0.5, True, 20.0), (6, 0.5, False, 150.0),
                 (12, 0.3, True, 100.0), (15, 0.6, False, 98.5), (21, 0.2, True, 101.5),
                 (40, 0.1, False, 97.0), (40, 0.4, True, 95.0), (40, 0.7, False, 103.0), (55, 0.5, True, 99.0)]
RUNS = {
    "settled":       (70, 8, SETTLED_FLIPS, 1.5, {}),
    "inside":        (69, 8, [(10, 0.5, True, 80.1), (14, 0.5, False, 80.1), (20, 0.5, True, 119.9),
                              (24, 0.5, False, 119.9)], 1.99, {}),
    "outside":       (70, 8, [(10, 0.5, True, 79.9), (14, 0.5, False, 79.9), (20, 0.5, True, 120.1),
                              (24, 0.5, False, 120.1)], 2.01, {}),
    "falling_first": (70, 8, [(9, 0.5, True, 100.0), (12, 0.5, False, 90.0), (16, 0.5, True, 110.0)], 1.5, {}),
    "short":         (68, 8, SETTLED_FLIPS, 1.5, {}),
    "sync_falls":    (70, 8, SETTLED_FLIPS, 1.5, {"sync_fall": 67}),
    "sync_never":    (70, 8, SETTLED_FLIPS, 1.5, {"sync": False}),
    "no_falling":    (70, 8, [(12, 0.5, True, 100.0)], 1.5, {}),
}


def write_cases(folder):
    for name, (run_periods, sync_period, flips, iavdd_ua, options) in RUNS.items():
        write_run(folder / name, run_periods, sync_period, flips, iavdd_ua, **options)


def case(name, tmp_path):
    """A copy of a committed case, free to be spoilt."""
    shutil.copytree(CASES / name, tmp_path / name)
    return tmp_path / name


def figures(name):
    return start.evaluate(CASES / name)[1]


# ================================================================================================
# The committed cases
# ================================================================================================
def test_cases_are_what_the_writer_gives(tmp_path):
    # Rewrite them with `PYTHONPATH=$PWD python3 tests/test_start_post.py`.
    write_cases(tmp_path)
    for name in RUNS:
        for file in ("start_wave.txt", start.MANIFEST):
            assert (CASES / name / file).read_text() == (tmp_path / name / file).read_text(), f"{name}/{file}"


# ================================================================================================
# Figures
# ================================================================================================
def test_settled_run_prints_each_flip_of_the_span():
    found = figures("settled")
    assert found["sync_periods"] == [61]
    assert found["delta_pos_mv"] == pytest.approx([100.0, 101.5, 95.0, 99.0], abs=1e-6)
    assert found["delta_neg_mv"] == pytest.approx([98.5, 97.0, 103.0], abs=1e-6)
    assert found["iavdd_ua"] == pytest.approx([1.5], rel=1e-6)
    assert found["flips"] == [7]


def test_d_follows_one_of_three_flips_in_a_period():
    assert figures("settled")["unfollowed_flips"] == [2]
    assert figures("inside")["unfollowed_flips"] == [0]


@pytest.mark.parametrize("name,pos,neg", [("settled", [100.0, 101.5, 95.0, 99.0], [98.5, 97.0, 103.0]),
                                          ("falling_first", [100.0, 110.0], [90.0])])
def test_each_sense_is_judged_in_either_order(name, pos, neg):
    found = figures(name)
    assert found["delta_pos_mv"] == pytest.approx(pos, abs=1e-6)
    assert found["delta_neg_mv"] == pytest.approx(neg, abs=1e-6)


def test_sixty_periods_are_enough():
    assert figures("inside")["sync_periods"] == [60]


def test_main_prints_the_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "blueprint_cells.benches.start"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(CASES / "settled"), PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "iavdd_ua = 1.50000" in done.stdout.splitlines()
    assert done.stdout.count("delta_pos_mv = ") == 4 and done.stdout.count("delta_neg_mv = ") == 3


# ================================================================================================
# Against the project's rows
# ================================================================================================
def rows():
    table = tomllib.loads((ROOT / "signoff/channel.cells.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row for row in table["spec"] if row["figure"].startswith("start.")}


def failing(found):
    """The figures whose values break their row's limits, with those values."""
    broken = {}
    for name, row in rows().items():
        bad = [v for v in found[name] if v < row.get("min", -np.inf) or v > row.get("max", np.inf)]
        if bad:
            broken[name] = bad
    return broken


def test_rows_name_the_three_figures():
    assert sorted(rows()) == ["delta_neg_mv", "delta_pos_mv", "iavdd_ua"]


def test_just_inside_every_limit_passes():
    assert failing(figures("inside")) == {}


def test_just_outside_every_limit_fails():
    broken = failing(figures("outside"))
    assert broken["iavdd_ua"] == pytest.approx([2.01], rel=1e-6)
    assert broken["delta_pos_mv"] == pytest.approx([79.9, 120.1], abs=1e-6)
    assert broken["delta_neg_mv"] == pytest.approx([79.9, 120.1], abs=1e-6)


# ================================================================================================
# Runs that can't be judged
# ================================================================================================
@pytest.mark.parametrize("name,words", [("short", "59 synchronous periods"), ("sync_falls", "59 synchronous periods"),
                                        ("sync_never", "SYNC never rises"), ("no_falling", "no falling flip")])
def test_undecided_runs_fail(name, words):
    with pytest.raises(start.StartError, match=words):
        start.evaluate(CASES / name)


def spoil(folder, file, old, new, count=1):
    path = folder / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_missing_manifest_fails(tmp_path):
    folder = case("settled", tmp_path)
    (folder / start.MANIFEST).unlink()
    with pytest.raises(start.StartError, match="no manifest"):
        start.evaluate(folder)


def test_missing_waveform_fails(tmp_path):
    folder = case("settled", tmp_path)
    (folder / "start_wave.txt").unlink()
    with pytest.raises(start.StartError, match="waveform missing"):
        start.evaluate(folder)


@pytest.mark.parametrize("old,new,words", [
    ("run_periods 70", "run_periods seventy", "is not a number"),
    ("run_periods 70\n", "run_periods 70\nperiods 70\n", "unparsed line"),
    ("iin_na -100\n", "", "no iin_na line"),
    ("iin_na -100\n", "iin_na -100\niin_na 0\n", "given twice"),
    ("clk d i_vdd", "d clk i_vdd", "are not"),
    ("waveform start_wave.txt", "waveform ../start_wave.txt", "not a file of the run folder"),
])
def test_garbled_manifest_fails(tmp_path, old, new, words):
    folder = case("settled", tmp_path)
    spoil(folder, start.MANIFEST, old, new)
    with pytest.raises(start.StartError, match=words):
        start.evaluate(folder)


def test_garbled_row_fails(tmp_path):
    folder = case("settled", tmp_path)
    lines = (folder / "start_wave.txt").read_text().splitlines()
    words = lines[100].split()
    for spoilt, message in ((words[:3] + ["1.6x"] + words[4:], "is not a number"),
                            (words[:-1], "garbled row of 7 words"),
                            (words[:3] + ["nan"] + words[4:], "not finite")):
        (folder / "start_wave.txt").write_text("\n".join(lines[:100] + [" ".join(spoilt)] + lines[101:]) + "\n")
        with pytest.raises(start.StartError, match=message):
            start.evaluate(folder)


def test_time_running_backwards_fails(tmp_path):
    folder = case("settled", tmp_path)
    lines = (folder / "start_wave.txt").read_text().splitlines()
    (folder / "start_wave.txt").write_text("\n".join(lines[:100] + [lines[101], lines[100]] + lines[102:]) + "\n")
    with pytest.raises(start.StartError, match="time runs backwards"):
        start.evaluate(folder)


def test_run_cut_short_fails(tmp_path):
    folder = case("settled", tmp_path)
    lines = (folder / "start_wave.txt").read_text().splitlines()
    (folder / "start_wave.txt").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(start.StartError, match="not the run of"):
        start.evaluate(folder)


def test_main_fails_with_no_figure(tmp_path):
    folder = case("short", tmp_path)
    done = subprocess.run([sys.executable, "-m", "blueprint_cells.benches.start"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT)), cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == "" and "ERROR start: 59 synchronous periods" in done.stderr


# ================================================================================================
# Hand check
# ================================================================================================
def test_mean_current_and_one_flip_by_hand():
    """The settled case computed directly: SYNC's rise and the flip at period 21 found on their own
    edges, the current integrated by numpy over the 61 periods from SYNC's rise."""
    data = np.loadtxt(CASES / "settled/start_wave.txt")
    time, decision, u, sync, current = data[:, 0], data[:, 1], data[:, 2], data[:, 4], data[:, 7]

    # SYNC crosses 1.5 V halfway up its 10 ns edge
    rise = np.flatnonzero((sync[:-1] < 1.5) & (sync[1:] >= 1.5))[0]
    t0 = np.interp(1.5, sync[rise:rise + 2], time[rise:rise + 2])
    assert t0 == pytest.approx(8 * T_CLK + 6e-9, abs=1e-15)
    t1 = t0 + 61 * T_CLK
    span = (time > t0) & (time < t1)
    t = np.concatenate([[t0], time[span], [t1]])
    i = np.interp(t, time, current)
    by_hand = -np.trapezoid(i, t) / (t1 - t0) * 1e6

    # The rising flip at period 21: the decision's crossing of 1.5 V, then U there
    k = np.flatnonzero((decision[:-1] < 1.5) & (decision[1:] >= 1.5) & (time[:-1] > 21 * T_CLK))[0]
    t_flip = np.interp(1.5, decision[k:k + 2], time[k:k + 2])
    u_flip = np.interp(t_flip, time, u)

    found = figures("settled")
    assert found["iavdd_ua"][0] == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(1.5, rel=1e-6)
    assert found["delta_pos_mv"][1] == pytest.approx((u_flip - VCM) * 1e3, abs=1e-9)


# ================================================================================================
# Committed cases
# ================================================================================================
if __name__ == "__main__":
    write_cases(CASES)
