# ------------------------------------------------------------------------------------------------
# range.py: the range bench's full-scale input current
# ------------------------------------------------------------------------------------------------
"""fs_na is the largest input magnitude whose trial kept U inside VCM +/- V_sw over the judged periods,
with every smaller magnitude of that sign passing too, at the lower of the two signs. The window is
the one the integrator bench judges the gain over, so the range never counts a swing where the gain
went unchecked.

The deck (benches/range.sp) writes into its run folder a manifest, range_trials.txt:
    vcm 1.5
    v_sw 0.85
    judge T0 T1                       judged span in seconds
    grid_na 80 100 110 120            the fixed grid of magnitudes, the same for each sign
    trial pos 80 range_pos_80.txt     one line per finished trial (pos: current into IIN)
and one waveform per trial (ngspice wrdata: time, then v(out), in columns).
Anything missing, garbled or undecided is an error (exit 1), never a pass or a zero.
"""
import math
import os
import sys
from pathlib import Path

MANIFEST = "range_trials.txt"
SIGNS = ("pos", "neg")


class RangeError(Exception):
    """A run that can't be judged."""


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RangeError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RangeError(f"{where}: {text!r} is not finite")
    return value


def manifest_lines(path, error, what):
    """(where, words) of each non-empty line of a run folder's manifest; a missing one raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no manifest (the deck did not run to its {what})")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words:
            yield f"{path.name}:{number}", words


def read_manifest(path):
    """The window, the judged span, the grid and the finished trials of a run folder's manifest."""
    path = Path(path)
    found = {"trials": {}}
    for where, words in manifest_lines(path, RangeError, "trials"):
        line = " ".join(words)
        key = words[0]
        if key in ("vcm", "v_sw") and len(words) == 2 and key not in found:
            found[key] = _float(words[1], where)
        elif key == "judge" and len(words) == 3 and key not in found:
            found[key] = (_float(words[1], where), _float(words[2], where))
        elif key == "grid_na" and len(words) >= 2 and key not in found:
            found[key] = [_float(w, where) for w in words[1:]]
        elif key == "trial" and len(words) == 4 and words[1] in SIGNS:
            trial = (words[1], _float(words[2], where))
            if trial in found["trials"]:
                raise RangeError(f"{where}: trial {words[1]} {words[2]} nA listed twice")
            if Path(words[3]).name != words[3]:
                raise RangeError(f"{where}: waveform {words[3]!r} is not a file of the run folder")
            found["trials"][trial] = path.parent / words[3]
        else:
            raise RangeError(f"{where}: unparsed line {line!r}")
    for key in ("vcm", "v_sw", "judge", "grid_na"):
        if key not in found:
            raise RangeError(f"{path.name}: no {key} line")
    if found["v_sw"] <= 0:
        raise RangeError(f"{path.name}: v_sw {found['v_sw']} is not positive")
    if len(set(found["grid_na"])) != len(found["grid_na"]) or any(m <= 0 for m in found["grid_na"]):
        raise RangeError(f"{path.name}: grid {found['grid_na']} is not a list of distinct magnitudes")
    return found


def read_waveform(path):
    """Time and U of one trial's wrdata file: two numeric columns at least, time rising."""
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path.name}: waveform missing")
    times, values = [], []
    width = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        if width is None:
            width = len(words)
        if len(words) != width or width < 2:
            raise RangeError(f"{where}: garbled row {line!r}")
        t, u = _float(words[0], where), _float(words[1], where)
        if times and t < times[-1]:
            raise RangeError(f"{where}: time runs backwards")
        times.append(t)
        values.append(u)
    if len(times) < 2:
        raise RangeError(f"{path.name}: waveform empty")
    return times, values


def judge_trial(times, values, vcm, v_sw, t0, t1):
    """(passed, u_min, u_max) of U over the judged span [t0, t1]; a span the waveform doesn't cover
    is an error, not a pass."""
    if not t1 > t0:
        raise RangeError(f"judged span {t0} to {t1} is empty")
    # The waveform must reach the end of the span: a run cut short is not judged.
    if times[-1] < t1 * (1 - 1e-6) or times[0] > t0:
        raise RangeError(f"waveform covers {times[0]:g} to {times[-1]:g} s, not the judged span {t0:g} to {t1:g} s")
    span = [u for t, u in zip(times, values) if t0 <= t <= t1]
    if len(span) < 2:
        raise RangeError(f"judged span {t0:g} to {t1:g} s holds {len(span)} points")
    u_min, u_max = min(span), max(span)
    passed = vcm - v_sw <= u_min and u_max <= vcm + v_sw
    return passed, u_min, u_max


def full_scale(passed, grid):
    """Per sign, the largest magnitude of the grid whose trial passed with every smaller one passing;
    then fs, the lower of the two. passed maps (sign, magnitude) to a bool for every trial of the grid."""
    per_sign = {}
    for sign in SIGNS:
        best = None
        for magnitude in sorted(grid):
            if (sign, magnitude) not in passed:
                raise RangeError(f"trial {sign} {magnitude:g} nA is missing from the list")
            if not passed[(sign, magnitude)]:
                break
            best = magnitude
        if best is None:
            raise RangeError(f"no {sign} trial stayed in the window (smallest {min(grid):g} nA left it): fs not measured")
        per_sign[sign] = best
    return per_sign, min(per_sign.values())


def evaluate(folder):
    """Judge every trial of a run folder: (lines to print, fs in nA)."""
    folder = Path(folder)
    manifest = read_manifest(folder / MANIFEST)
    vcm, v_sw = manifest["vcm"], manifest["v_sw"]
    t0, t1 = manifest["judge"]
    lines, passed = [], {}
    for sign in SIGNS:
        for magnitude in sorted(manifest["grid_na"]):
            path = manifest["trials"].get((sign, magnitude))
            if path is None:
                raise RangeError(f"trial {sign} {magnitude:g} nA is missing from the list")
            try:
                ok, u_min, u_max = judge_trial(*read_waveform(path), vcm, v_sw, t0, t1)
            except RangeError as error:
                raise RangeError(f"trial {sign} {magnitude:g} nA: {error}") from None
            passed[(sign, magnitude)] = ok
            lines.append(f"trial {sign} {magnitude:g} nA: U {u_min:.4f} to {u_max:.4f} V, "
                         f"window {vcm - v_sw:.4f} to {vcm + v_sw:.4f} V: {'in' if ok else 'OUT'}")
    extra = set(manifest["trials"]) - set(passed)
    if extra:
        raise RangeError(f"trials outside the grid: {sorted(extra)}")
    per_sign, fs = full_scale(passed, manifest["grid_na"])
    lines.append(f"fs_pos_na = {per_sign['pos']:g}")
    lines.append(f"fs_neg_na = {per_sign['neg']:g}")
    lines.append(f"fs_na = {fs:g}")
    return lines, fs


def run_post(bench, judge):
    """A bench's post script: judge the run folder $SIGNOFF_DIR and print its lines; on any error print it
    and exit 1 with no figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"ERROR {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines, _ = judge(folder)
    except RangeError as error:
        print(f"ERROR {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run_post("range", evaluate)


if __name__ == "__main__":
    sys.exit(main())
