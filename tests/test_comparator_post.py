# ------------------------------------------------------------------------------------------------
# test_comparator_post.py: comparator post script on synthetic waveforms
# ------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from blueprint_cells.benches import comparator as post

ROOT = Path(__file__).resolve().parent.parent
VCM, VDD, T = 1.65, 3.3, 4e-6
SLOPES = {"s0": 1e3, "s1": 66.4e3, "s2": 119.5e3}
A = 0.25
EDGE = 1e-9
I_CMP, I_SMP = 310.5, 41.25
STEPS = 100000


def comparator_out(corners, dp, dn, td_r, td_f):
    """OUT's transitions (time, state) for VIN given by PWL corners, starting low."""
    state, moves = 0, []
    for (ta, va), (tb, vb) in zip(corners, corners[1:]):
        level = VCM + dp if state == 0 else VCM - dn
        if state == 0 and va < level <= vb or state == 1 and va > level >= vb:
            t = ta + (tb - ta) * (level - va) / (vb - va)
            state = 1 - state
            moves.append((t + (td_r if state else td_f), state))
    return moves


def pwl_at(points, t):
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
    return points[-1][1] if t > points[-1][0] else points[0][1]


def write_run(folder, name, corners, t_end, dp, dn, td_r, td_f, clock=True, d_stray=None):
    """The run's four waveforms on one time base: VIN from corners, OUT from an ideal comparator, CLK rising at
    T/2 + kT, D = OUT at each rising edge (1 ns later); d_stray = t flips D there, away from any edge."""
    moves = comparator_out(corners, dp, dn, td_r, td_f)
    out = [(0.0, 0.0)]
    for t, s in moves:
        out += [(t - EDGE / 2, (1 - s) * VDD), (t + EDGE / 2, s * VDD)]
    out.append((t_end, out[-1][1]))
    clk, d = [(0.0, 0.0)], [(0.0, 0.0)]
    e = T / 2
    while clock and e + T / 2 + EDGE < t_end:
        clk += [(e - EDGE / 2, 0.0), (e + EDGE / 2, VDD), (e + T / 2 - EDGE / 2, VDD), (e + T / 2 + EDGE / 2, 0.0)]
        level = pwl_at(out, e)
        d += [(e + EDGE, d[-1][1]), (e + 2 * EDGE, VDD if level > VDD / 2 else 0.0)]
        e += T
    if d_stray is not None:
        was = pwl_at(d, d_stray)
        d = [p for p in d if p[0] < d_stray] + [(d_stray, was), (d_stray + EDGE, VDD - was), (t_end, VDD - was)]
    clk.append((t_end, clk[-1][1]))
    d.append((t_end, d[-1][1]))
    times = sorted({round(t, 15) for wave in (corners, out, clk, d) for t, _ in wave if 0 <= t <= t_end})
    waves = {"vin": corners, "out": out, "d": d, "clk": clk}
    files = []
    for signal, points in waves.items():
        fname = f"cmp_{name}_{signal}.txt"
        (folder / fname).write_text("".join(f" {t:.12e}  {pwl_at(points, t):.12e} \n" for t in times))
        files.append(fname)
    return f"run {name} " + " ".join(files)


def slow_run(folder, dp, dn, td_r, td_f):
    """The manifest's conditions and slopes, then the slow triangle's run and its windows."""
    lines = [f"vcm {VCM}", f"vdd {VDD}", f"t_clk {T}"] + [f"slope {k} {v:g}" for k, v in SLOPES.items()]
    s0 = SLOPES["s0"]
    t1, t2, t3 = 2 * A / s0, 4 * A / s0, 6 * A / s0
    corners = [(0.0, VCM - A), (t1, VCM + A), (t2, VCM - A), (t3, VCM + A), (t3 + T, VCM + A)]
    lines.append(write_run(folder, "static", corners, t3 + T, dp, dn, td_r, td_f, clock=False))
    lines.append(f"steps static {STEPS}")
    u_end = A - 50e-9 * s0
    for t0, t1_ in ((0, t1), (t2, t3)):
        lines.append(f"window static s0 rise {t0 + 50e-9:.9e} {t1_ - 50e-9:.9e} {u_end:.6f}")
    lines.append(f"window static s0 fall {t1 + 50e-9:.9e} {t2 - 50e-9:.9e} {u_end:.6f}")
    return lines


def write_currents(folder, run, t_end, clk_file, ringing=0.0):
    """Constant supply currents I_CMP and I_SMP on run's time base, as the sources' currents (negative), each
    point moved by +/-ringing in turn; the manifest's current lines."""
    times = [float(line.split()[0]) for line in (folder / f"cmp_{run}_vin.txt").read_text().splitlines()]
    for name, current in (("icmp", I_CMP), ("ismp", I_SMP)):
        (folder / f"cmp_{run}_{name}.txt").write_text("".join(
            f" {t:.12e}  {-current * 1e-9 + (ringing if k % 2 else -ringing):.12e} \n" for k, t in enumerate(times)))
    return [f"current comparator {run} cmp_{run}_icmp.txt {T:.6e} {t_end - T:.6e}",
            f"current sampler {run} cmp_{run}_ismp.txt {clk_file}"]


def make_folder(folder, dp=0.1, dn=0.1, td_r=0.0, td_f=0.0, drop=(), d_stray=None, n=10, step_mv=1.5, n_lo=4):
    """A run folder as the deck writes it: the slow triangle, then a search per loop slope whose candidate edges
    step by step_mv in U from n_lo steps below the crossing (rises and falls each aligned to their own edge)."""
    lines = slow_run(folder, dp, dn, td_r, td_f)
    for name in ("s1", "s2"):
        s = SLOPES[name]
        tr, dt = 2 * A / s, step_mv * 1e-3 / s
        corners, windows = [(0.0, VCM - A)], []
        for i in range(n):
            x = (i - n_lo) * dt
            # Rise: OUT crosses x before the edge at T/2 + (8i + 2) T; fall: likewise at the edge 4 T later.
            edge = T / 2 + (8 * i + 2) * T
            start = edge - x - td_r - (A + dp) / s
            top = start + tr
            fall = edge + 4 * T - x - td_f - (A + dn) / s
            corners += [(start, VCM - A), (top, VCM + A), (fall, VCM + A), (fall + tr, VCM - A)]
            windows += [f"window {name} {name} rise {start + 50e-9:.9e} {top - 50e-9:.9e}",
                        f"window {name} {name} fall {fall + 50e-9:.9e} {fall + tr - 50e-9:.9e}"]
        t_end = T / 2 + 8 * n * T + T
        corners.append((t_end, VCM - A))
        lines.append(write_run(folder, name, corners, t_end, dp, dn, td_r, td_f,
                               d_stray=d_stray if name == "s1" else None))
        lines.append(f"steps {name} {STEPS}")
        lines.append(f"step {name} {dt:.6e}")
        lines += [f"{w} {A - 50e-9 * s:.6f}" for w in windows]
    lines += write_currents(folder, "s2", t_end, "cmp_s2_clk.txt")
    lines = [line for line in lines if line.split()[0] not in drop]
    (folder / post.MANIFEST).write_text("\n".join(lines) + "\n")


def make_bank_folder(folder, dp=0.1, dn=0.1, td_r=0.0, td_f=0.0, n_bank=4, n_lo=1, step_mv=1.5, stray=None,
                     delay=0.0, ringing=0.0):
    """A run folder as the deck writes it with a sampler bank: the slow triangle, then one run holding a rise
    and a fall per loop slope, sampler k clocking once per ramp at OUT's crossing plus (k - n_lo) steps;
    samplers after the first read OUT delay later, and clock delay later too; stray = (k, t) flips sampler
    k's D at t, away from its edges."""
    lines = slow_run(folder, dp, dn, td_r, td_f)

    # Search run: s1 rise, s1 fall, s2 rise, s2 fall, each ramp 2 T after the last.
    corners, ramps, t = [(0.0, VCM - A)], [], 2 * T
    for name in ("s1", "s2"):
        tr = 2 * A / SLOPES[name]
        corners += [(t, VCM - A), (t + tr, VCM + A), (t + tr + 2 * T, VCM + A), (t + 2 * tr + 2 * T, VCM - A)]
        ramps += [(name, "rise", t, t + tr), (name, "fall", t + tr + 2 * T, t + 2 * tr + 2 * T)]
        t += 2 * tr + 4 * T
    t_end = t + T
    corners.append((t_end, VCM - A))
    moves = comparator_out(corners, dp, dn, td_r, td_f)
    out = [(0.0, 0.0)]
    for tm, state in moves:
        out += [(tm - EDGE / 2, (1 - state) * VDD), (tm + EDGE / 2, state * VDD)]
    out.append((t_end, out[-1][1]))
    waves = {"vin": corners, "out": out}
    for k in range(n_bank):
        clk, d = [(0.0, 0.0)], [(0.0, 0.0)]
        late = delay if k else 0.0
        for (name, sense, ta, _), (tm, _) in zip(ramps, moves[-len(ramps):]):
            e = tm + late + (k - n_lo) * step_mv * 1e-3 / SLOPES[name]
            clk += [(e - EDGE / 2, 0.0), (e + EDGE / 2, VDD), (e + T / 2 - EDGE / 2, VDD), (e + T / 2 + EDGE / 2, 0.0)]
            d += [(e + EDGE, d[-1][1]), (e + 2 * EDGE, VDD if pwl_at(out, e - late) > VDD / 2 else 0.0)]
        if stray is not None and stray[0] == k:
            was = pwl_at(d, stray[1])
            d = [p for p in d if p[0] < stray[1]] + [(stray[1], was), (stray[1] + EDGE, VDD - was)]
        clk.append((t_end, 0.0))
        d.append((t_end, d[-1][1]))
        waves[f"d{k}"], waves[f"clk{k}"] = d, clk
    times = sorted({round(t, 15) for wave in waves.values() for t, _ in wave if 0 <= t <= t_end})
    for signal, points in waves.items():
        (folder / f"cmp_search_{signal}.txt").write_text("".join(f" {t:.12e}  {pwl_at(points, t):.12e} \n"
                                                                 for t in times))
    lines.append("run search " + " ".join(f"cmp_search_{s}.txt" for s in ("vin", "out", "d0", "clk0")))
    lines.append(f"steps search {STEPS}")
    lines += [f"sampler search cmp_search_d{k}.txt cmp_search_clk{k}.txt" + (f" {delay:g}" if delay else "")
              for k in range(1, n_bank)]
    lines += [f"window search {name} {sense} {ta + 50e-9:.9e} {tb - 50e-9:.9e} {A - 50e-9 * SLOPES[name]:.6f}"
              for name, sense, ta, tb in ramps]
    lines += write_currents(folder, "search", t_end, f"cmp_search_clk{n_bank - 1}.txt", ringing)
    (folder / post.MANIFEST).write_text("\n".join(lines) + "\n")


def figures(folder):
    return post.evaluate(folder)[1]


def assert_missed(folder, cases, says):
    """Each case in cases reads as U at its windows' end, above the miss floor, with the reason printed."""
    lines, got = post.evaluate(folder)
    for case in cases:
        slope = SLOPES["s0" if case[0] == "static" else case[0]]
        assert got[case] == pytest.approx((A - 50e-9 * slope) * 1e3, abs=1e-3)
        assert got[case] > post.MISS_FLOOR * 1e3
    assert any("no threshold" in line and says in line for line in lines), lines
    return lines


def test_equal_thresholds(tmp_path):
    make_folder(tmp_path)
    got = figures(tmp_path)
    assert got[("static", "rise")] == pytest.approx(100, abs=0.01)
    assert got[("static", "fall")] == pytest.approx(100, abs=0.01)
    for name in ("s1", "s2"):
        for sense in ("rise", "fall"):
            # The smallest caught edge: at or above the threshold, within one step.
            assert 100 - 0.01 <= got[(name, sense)] <= 100 + post.RESOLUTION_MV


@pytest.mark.parametrize("dp,dn", [(0.115, 0.085), (0.09, 0.11)])
def test_unequal_thresholds_each_way(tmp_path, dp, dn):
    make_folder(tmp_path, dp=dp, dn=dn)
    got = figures(tmp_path)
    assert got[("static", "rise")] == pytest.approx(dp * 1e3, abs=0.01)
    assert got[("static", "fall")] == pytest.approx(dn * 1e3, abs=0.01)
    for name in ("s1", "s2"):
        assert dp * 1e3 - 0.01 <= got[(name, "rise")] <= dp * 1e3 + post.RESOLUTION_MV
        assert dn * 1e3 - 0.01 <= got[(name, "fall")] <= dn * 1e3 + post.RESOLUTION_MV


def test_delay_adds_slope_times_delay(tmp_path):
    make_folder(tmp_path, dp=0.09, dn=0.11, td_r=300e-9, td_f=500e-9)
    lines, got = post.evaluate(tmp_path)
    assert got[("static", "rise")] == pytest.approx(90 + 0.3, abs=0.01)
    assert got[("static", "fall")] == pytest.approx(110 + 0.5, abs=0.01)
    for name in ("s1", "s2"):
        s = SLOPES[name] * 1e3  # mV/s
        assert 90 + s * 300e-9 - 0.01 <= got[(name, "rise")] <= 90 + s * 300e-9 + post.RESOLUTION_MV
        assert 110 + s * 500e-9 - 0.01 <= got[(name, "fall")] <= 110 + s * 500e-9 + post.RESOLUTION_MV
        assert any(line.startswith(f"t_cmp_rise_{name}_ns = 300.") or line.startswith(f"t_cmp_rise_{name}_ns = 299.9")
                   for line in lines)


@pytest.mark.parametrize("dp,dn", [(0.0799, 0.1201), (0.1201, 0.0799)])
def test_just_past_each_limit_reads_as_it_is(tmp_path, dp, dn):
    make_folder(tmp_path, dp=dp, dn=dn)
    lines, got = post.evaluate(tmp_path)
    assert f"delta_pos_mv = {dp * 1e3:.3f}" in lines
    assert f"delta_neg_mv = {dn * 1e3:.3f}" in lines
    assert got[("s1", "rise")] >= dp * 1e3 - 0.01 and got[("s2", "fall")] >= dn * 1e3 - 0.01


def test_six_values_printed(tmp_path):
    make_folder(tmp_path)
    lines, _ = post.evaluate(tmp_path)
    assert sum(line.startswith("delta_pos_mv = ") for line in lines) == 3
    assert sum(line.startswith("delta_neg_mv = ") for line in lines) == 3
    assert "slope1_mv_per_us = 66.4" in lines and "slope2_mv_per_us = 119.5" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_search_takes_the_smallest_caught_edge(order):
    pairs = [(0.1000, False), (0.1015, False), (0.1030, True), (0.1045, True), (0.2500, True), (-0.3, False)]
    u, gap = post.loop_threshold(pairs[::order])
    assert u == pytest.approx(0.1030) and gap == pytest.approx(0.0015)


@pytest.mark.parametrize("pairs,says", [
    ([(0.10, False), (0.11, False)], "no edge caught"),
    ([(0.10, True), (0.11, True)], "every edge caught"),
    ([(0.10, False), (0.11, True)], "over the resolution"),
    ([(0.100, False), (0.101, True), (0.102, False)], "no threshold"),
])
def test_undecided_search_fails(pairs, says):
    with pytest.raises(post.ComparatorError, match=says):
        post.loop_threshold(pairs)


def test_search_not_reaching_the_threshold_reads_as_a_miss(tmp_path):
    # Every candidate edge comes after the crossing: the largest miss below is an edge a period earlier.
    make_folder(tmp_path, n_lo=-2)
    assert_missed(tmp_path, [(name, sense) for name in ("s1", "s2") for sense in ("rise", "fall")],
                  "over the resolution")


def test_comparator_that_never_switches_reads_as_a_miss(tmp_path):
    make_folder(tmp_path, dp=0.3)
    lines = assert_missed(tmp_path, [("static", "rise"), ("static", "fall"), ("s1", "rise"), ("s2", "fall")],
                          "never crosses")
    assert not any(line.startswith("t_cmp_") for line in lines)
    assert "static lag: no delay measured" in lines


def test_missing_waveform_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "cmp_s2_d.txt").unlink()
    with pytest.raises(post.ComparatorError, match="cmp_s2_d.txt: waveform missing"):
        figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    make_folder(tmp_path)
    path = tmp_path / "cmp_static_out.txt"
    text = path.read_text().splitlines()
    text[3] = " 1.0e-06  3.3e+00junk"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(post.ComparatorError, match="cmp_static_out.txt:4"):
        figures(tmp_path)


@pytest.mark.parametrize("key", ["vcm", "vdd", "slope", "step_not_needed", "window"])
def test_missing_manifest_line_fails(tmp_path, key):
    if key == "step_not_needed":
        make_folder(tmp_path, drop=("step",))
        assert figures(tmp_path)  # the step lines are for reading, the search needs none
        return
    make_folder(tmp_path, drop=(key,))
    with pytest.raises(post.ComparatorError, match=f"no {key}|no rise window|no fall window"):
        figures(tmp_path)


def test_manifest_with_vref_for_vcm_fails(tmp_path):
    make_folder(tmp_path)
    path = tmp_path / post.MANIFEST
    path.write_text(path.read_text().replace(f"vcm {VCM}", f"vref {VCM}"))
    with pytest.raises(post.ComparatorError, match="unparsed line 'vref"):
        figures(tmp_path)


def test_missing_manifest_fails(tmp_path):
    with pytest.raises(post.ComparatorError, match="no manifest"):
        figures(tmp_path)


def test_sampler_that_did_not_hold_reads_as_a_miss(tmp_path):
    # D flips 1 us after an edge, with no edge near.
    make_folder(tmp_path, d_stray=T / 2 + 9 * T + 1e-6)
    assert_missed(tmp_path, [("s1", "rise")], "did not hold")


def run_cli(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "blueprint_cells.benches.comparator"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    make_folder(tmp_path, dp=0.09, dn=0.11)
    done = run_cli(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "delta_pos_mv = 90.000" in done.stdout.splitlines()


def test_cli_fails_loudly_without_figure(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "cmp_s1_vin.txt").write_text("")
    done = run_cli(tmp_path)
    assert done.returncode != 0 and "delta_" not in done.stdout
    assert "waveform empty" in done.stderr


# ---------------------------------------------------------------- sampler bank
@pytest.mark.parametrize("dp,dn", [(0.1, 0.1), (0.115, 0.085), (0.085, 0.115)])
def test_bank_finds_each_threshold(tmp_path, dp, dn):
    make_bank_folder(tmp_path, dp=dp, dn=dn, td_r=300e-9, td_f=500e-9)
    got = figures(tmp_path)
    for name in ("s1", "s2"):
        s = SLOPES[name] * 1e3
        assert dp * 1e3 + s * 300e-9 - 0.01 <= got[(name, "rise")] <= dp * 1e3 + s * 300e-9 + post.RESOLUTION_MV
        assert dn * 1e3 + s * 500e-9 - 0.01 <= got[(name, "fall")] <= dn * 1e3 + s * 500e-9 + post.RESOLUTION_MV


def test_bank_placed_past_the_crossing_reads_as_a_miss(tmp_path):
    # Every sampler clocks after OUT's crossing: none misses, so nothing brackets the threshold.
    make_bank_folder(tmp_path, n_lo=-1)
    assert_missed(tmp_path, [(name, sense) for name in ("s1", "s2") for sense in ("rise", "fall")],
                  "every edge caught")


@pytest.mark.parametrize("k", [0, 2])
def test_bank_sampler_that_did_not_hold_reads_as_a_miss(tmp_path, k):
    make_bank_folder(tmp_path, stray=(k, 3 * T))
    assert_missed(tmp_path, [("s1", "rise")], f"D{k if k else ''} crosses mid-supply")


def test_sampler_line_naming_no_run_fails(tmp_path):
    make_bank_folder(tmp_path)
    path = tmp_path / post.MANIFEST
    path.write_text(path.read_text().replace("sampler search", "sampler elsewhere", 1))
    with pytest.raises(post.ComparatorError, match="names run 'elsewhere'"):
        figures(tmp_path)


def test_currents_summed(tmp_path):
    make_bank_folder(tmp_path)
    lines, _ = post.evaluate(tmp_path)
    assert f"i_comparator_na = {I_CMP + I_SMP:.2f}" in lines
    assert f"i_sampler_na = {I_SMP:.2f}" in lines


@pytest.mark.parametrize("edit,says", [
    (lambda text: text.replace("current sampler", "# sampler"), "unparsed line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("current comparator")),
     "no current comparator line"),
    (lambda text: text.replace("cmp_search_icmp.txt 4.0", "cmp_search_icmp.txt 4x"), "not a number"),
    (lambda text: text.replace("current sampler search", "current sampler elsewhere"), "names run 'elsewhere'"),
    (lambda text: text.replace("cmp_search_ismp.txt", "cmp_search_gone.txt"), "waveform missing"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("steps search")),
     "no steps line for run 'search'"),
    (lambda text: text.replace("steps search", "steps elsewhere"), "names run 'elsewhere'"),
    (lambda text: text.replace(f"steps search {STEPS}", "steps search 12.5"), "a count of 12.5"),
])
def test_missing_or_garbled_current_or_steps_line_fails(tmp_path, edit, says):
    make_bank_folder(tmp_path)
    path = tmp_path / post.MANIFEST
    path.write_text(edit(path.read_text()))
    with pytest.raises(post.ComparatorError, match=says):
        figures(tmp_path)


def test_garbled_current_waveform_fails(tmp_path):
    make_bank_folder(tmp_path)
    path = tmp_path / "cmp_search_icmp.txt"
    rows = path.read_text().splitlines()
    rows[5] = rows[5] + "x"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(post.ComparatorError, match="cmp_search_icmp.txt:6"):
        figures(tmp_path)


def test_ringing_supply_current_averages_to_its_charge(tmp_path):
    # 17 uA of step-to-step ringing over 41.25 nA, as the sampler's supply shows after extraction.
    make_bank_folder(tmp_path, ringing=17e-6)
    lines, _ = post.evaluate(tmp_path)
    i_smp = float(next(line for line in lines if line.startswith("i_sampler_na = ")).split()[-1])
    assert i_smp == pytest.approx(I_SMP, abs=0.5)


@pytest.mark.parametrize("t0,t1,want", [(0.0, 4.0, 2.0), (1.0, 3.0, 2.0), (0.5, 1.5, 1.0), (3.0, 4.0, 3.5)])
def test_mean_current_by_hand(t0, t1, want):
    # A source current of -t on 0 to 4 s: its mean over [t0, t1] is (t0 + t1) / 2. Inside a step the charge is
    # taken as linear, so an end off the points is exact only where the step is centred on it.
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert post.mean_current(times, [-t for t in times], t0, t1) == pytest.approx(want)


def test_mean_current_outside_its_waveform_fails():
    with pytest.raises(post.ComparatorError, match="outside its waveform"):
        post.mean_current([0.0, 1.0], [0.0, 0.0], 0.5, 1.5)


# ---------------------------------------------------------------- runs stopped at their count
def cut_run(folder, run, t_cut, steps):
    """Every waveform of run kept up to t_cut, and its steps line set to steps."""
    kept = None
    for path in folder.glob(f"cmp_{run}_*.txt"):
        rows = [row for row in path.read_text().splitlines() if float(row.split()[0]) <= t_cut]
        kept = len(rows)
        path.write_text("\n".join(rows) + "\n")
    manifest = folder / post.MANIFEST
    manifest.write_text(manifest.read_text().replace(f"steps {run} {STEPS}", f"steps {run} {steps or kept}"))
    return kept


def test_run_stopped_at_its_count_reads_as_a_miss(tmp_path):
    make_bank_folder(tmp_path)
    windows = [line.split() for line in (tmp_path / post.MANIFEST).read_text().splitlines()
               if line.startswith("window search s2 rise")]
    cut_run(tmp_path, "search", float(windows[0][4]) + 1e-6, None)
    lines = assert_missed(tmp_path, [("s2", "rise"), ("s2", "fall")], "stopped at its count")
    _, got = post.evaluate(tmp_path)
    assert got[("s1", "rise")] == pytest.approx(100, abs=post.RESOLUTION_MV)
    assert "comparator current: not measured, its run stopped at its count" in lines
    assert not any(line.startswith("i_comparator_na") for line in lines)


def test_run_written_short_of_its_count_fails(tmp_path):
    make_bank_folder(tmp_path)
    windows = [line.split() for line in (tmp_path / post.MANIFEST).read_text().splitlines()
               if line.startswith("window search s2 rise")]
    kept = cut_run(tmp_path, "search", float(windows[0][4]) + 1e-6, None)
    manifest = tmp_path / post.MANIFEST
    manifest.write_text(manifest.read_text().replace(f"steps search {kept}", f"steps search {kept + 1}"))
    with pytest.raises(post.ComparatorError, match="before"):
        figures(tmp_path)


@pytest.mark.parametrize("u_end,fails", [(post.MISS_FLOOR - 1e-4, True), (post.MISS_FLOOR + 1e-4, False)])
def test_window_end_just_past_the_miss_floor(tmp_path, u_end, fails):
    make_bank_folder(tmp_path)
    path = tmp_path / post.MANIFEST
    rows = path.read_text().splitlines()
    k = next(i for i, row in enumerate(rows) if row.startswith("window search s1 rise"))
    rows[k] = " ".join(rows[k].split()[:6] + [f"{u_end:.6f}"])
    path.write_text("\n".join(rows) + "\n")
    if fails:
        with pytest.raises(post.ComparatorError, match="under 150 mV"):
            figures(tmp_path)
    else:
        assert figures(tmp_path)[("s1", "rise")] == pytest.approx(100, abs=post.RESOLUTION_MV)


@pytest.mark.parametrize("delay", [150e-9, 2e-6])
def test_bank_on_a_late_copy_reads_u_that_much_earlier(tmp_path, delay):
    make_bank_folder(tmp_path, dp=0.095, dn=0.105, td_r=300e-9, td_f=500e-9, delay=delay)
    got = figures(tmp_path)
    for name in ("s1", "s2"):
        s = SLOPES[name] * 1e3
        assert 95 + s * 300e-9 - 0.01 <= got[(name, "rise")] <= 95 + s * 300e-9 + post.RESOLUTION_MV
        assert 105 + s * 500e-9 - 0.01 <= got[(name, "fall")] <= 105 + s * 500e-9 + post.RESOLUTION_MV


def test_bank_delay_left_out_of_the_manifest_reads_as_a_miss(tmp_path):
    # The late copy's delay not given: every edge reads U too late, and the bracket is lost.
    make_bank_folder(tmp_path, delay=2e-6)
    path = tmp_path / post.MANIFEST
    path.write_text(path.read_text().replace(" 2e-06", ""))
    assert_missed(tmp_path, [("s1", "rise")], "undecided")


@pytest.mark.parametrize("word,says", [("-2e-07", "negative"), ("2e-07x", "not a number")])
def test_bank_delay_garbled_fails(tmp_path, word, says):
    make_bank_folder(tmp_path, delay=2e-7)
    path = tmp_path / post.MANIFEST
    path.write_text(path.read_text().replace(" 2e-07", f" {word}"))
    with pytest.raises(post.ComparatorError, match=says):
        figures(tmp_path)


@pytest.mark.parametrize("ends", [(0.2, 0.3), (0.3, 0.2)])
def test_miss_reads_the_least_window_end_in_either_order(tmp_path, ends):
    # A comparator that never switches, its s1 rise windows ending at unequal U: the least one is printed.
    make_folder(tmp_path, dp=0.3)
    path = tmp_path / post.MANIFEST
    rows = path.read_text().splitlines()
    picks = [k for k, row in enumerate(rows) if row.startswith("window s1 s1 rise")]
    for k, u_end in zip((picks[0], picks[-1]), ends):
        rows[k] = " ".join(rows[k].split()[:6] + [f"{u_end:.6f}"])
    path.write_text("\n".join(rows) + "\n")
    assert figures(tmp_path)[("s1", "rise")] == pytest.approx(200.0)
