# ------------------------------------------------------------------------------------------------
# start.py: the start bench's comparator flips and supply current
# ------------------------------------------------------------------------------------------------
"""The deck (benches/start.sp) writes into its run folder a manifest, start_run.txt:
    vdd 3
    t_clk 4e-06
    run_periods 80                    length of the transient in periods
    iin_na -100                       the run's current into IIN
    columns time decision u vcm sync clk d i_vdd
    waveform start_wave.txt           wrdata with one time column, then the columns above in order
The judged span opens where SYNC first rises through mid-supply and holds every whole period from
there with SYNC high, up to SYNC's fall or the end of the run. Over it the script prints the mean
AVDD current (iavdd_ua, the current drawn from the source, both masters included), U - VCM at every
rising flip of the comparator's output (delta_pos_mv) and VCM - U at every falling one
(delta_neg_mv), each flip placed where the output crosses mid-supply. A flip is counted only once
the output has left the band between LOW and HIGH of the supply, so a glitch that turns back inside
it is no flip. D follows one flip of a clock period with an odd count and none of a period with an
even count, and the rest are counted as unfollowed_flips; d_flips counts D's own changes in the span.
Anything missing, garbled or undecided is an error (exit 1), never a figure: a span of fewer than
MIN_PERIODS periods, SYNC never rising, or a sense of flip that never occurs in the span.
"""
import bisect
import math
import sys
from pathlib import Path

from blueprint_cells.benches.range import RangeError, _float, manifest_lines, run_post

MANIFEST = "start_run.txt"
COLUMNS = ("time", "decision", "u", "vcm", "sync", "clk", "d", "i_vdd")
NUMBERS = ("vdd", "t_clk", "run_periods", "iin_na")
MIN_PERIODS = 60
# Band of a logic signal, in fractions of the supply
LOW = 1 / 3
HIGH = 2 / 3
# Spans in periods are rounded down after this much, for the run's end is a sum of steps.
SLACK = 1e-6


class StartError(RangeError):
    """A run that can't be judged."""


def _number(text, where):
    try:
        return _float(text, where)
    except RangeError as error:
        raise StartError(str(error)) from None


# ---------------------------------------------------------------- reading

def read_manifest(path):
    """The numbers, the columns and the waveform's path of a run folder's manifest."""
    path = Path(path)
    found = {}
    for where, words in manifest_lines(path, StartError, "waveforms"):
        key = words[0]
        if key in found:
            raise StartError(f"{where}: {key} given twice")
        if key in NUMBERS and len(words) == 2:
            found[key] = _number(words[1], where)
        elif key == "columns" and len(words) >= 2:
            if tuple(words[1:]) != COLUMNS:
                raise StartError(f"{where}: columns {' '.join(words[1:])} are not {' '.join(COLUMNS)}")
            found[key] = COLUMNS
        elif key == "waveform" and len(words) == 2:
            if Path(words[1]).name != words[1]:
                raise StartError(f"{where}: waveform {words[1]!r} is not a file of the run folder")
            found[key] = path.parent / words[1]
        else:
            raise StartError(f"{where}: unparsed line {' '.join(words)!r}")
    for key in (*NUMBERS, "columns", "waveform"):
        if key not in found:
            raise StartError(f"{path.name}: no {key} line")
    for key in ("vdd", "t_clk", "run_periods"):
        if found[key] <= 0:
            raise StartError(f"{path.name}: {key} {found[key]:g} is not positive")
    return found


def read_waveform(path):
    """{column: values} of the wrdata file, every row of len(COLUMNS) numbers, time never falling."""
    path = Path(path)
    if not path.is_file():
        raise StartError(f"{path.name}: waveform missing")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        if len(words) != len(COLUMNS):
            raise StartError(f"{where}: garbled row of {len(words)} words, not {len(COLUMNS)}")
        row = [_number(word, where) for word in words]
        if columns["time"] and row[0] < columns["time"][-1]:
            raise StartError(f"{where}: time runs backwards")
        for name, value in zip(COLUMNS, row):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise StartError(f"{path.name}: waveform empty")
    return columns


# ---------------------------------------------------------------- waveform measures

def at(times, values, t):
    """values at time t, linear between points; t must lie within times."""
    k = bisect.bisect_left(times, t)
    if k == 0:
        return values[0]
    if k == len(times):
        return values[-1]
    t0, t1 = times[k - 1], times[k]
    if t1 == t0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def transitions(times, values, vdd):
    """(time, rising) of each change of state of a logic signal. The state changes when the signal
    leaves the band between LOW and HIGH of vdd, and the change is placed at the last crossing of
    mid-supply in its direction."""
    low, high, mid = LOW * vdd, HIGH * vdd, vdd / 2
    state = values[0] > mid
    crossed = None
    found = []
    for k in range(1, len(times)):
        v0, v1 = values[k - 1], values[k]
        if (v0 <= mid < v1 and not state) or (v0 >= mid > v1 and state):
            crossed = times[k - 1] + (times[k] - times[k - 1]) * (mid - v0) / (v1 - v0)
        if not state and v1 > high or state and v1 < low:
            state = not state
            found.append((crossed, state))
            crossed = None
    return found


def sync_span(times, sync, vdd, t_clk):
    """(t0, t1, periods): from SYNC's first rise, every whole period until it falls or the run ends."""
    edges = transitions(times, sync, vdd)
    rises = [t for t, rising in edges if rising]
    if not rises:
        raise StartError("SYNC never rises: the sequencer did not reach its synchronous periods")
    t0 = rises[0]
    falls = [t for t, rising in edges if not rising and t > t0]
    end = falls[0] if falls else times[-1]
    periods = math.floor((end - t0) / t_clk + SLACK)
    if periods < MIN_PERIODS:
        raise StartError(f"{periods} synchronous periods from {t0 * 1e6:.3f} us, fewer than {MIN_PERIODS}")
    return t0, t0 + periods * t_clk, periods


def mean(times, values, t0, t1):
    """Time average of values over [t0, t1], trapezoids between points."""
    inside = [k for k, t in enumerate(times) if t0 < t < t1]
    points = [(t0, at(times, values, t0))] + [(times[k], values[k]) for k in inside] + [(t1, at(times, values, t1))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (t1 - t0)


def unfollowed(flips, clock_rises):
    """Flips that D does not follow: of n flips in one clock period, D follows n mod 2."""
    counts = {}
    for t, _ in flips:
        period = bisect.bisect_right(clock_rises, t)
        counts[period] = counts.get(period, 0) + 1
    return sum(n - n % 2 for n in counts.values())


# ---------------------------------------------------------------- judging

def evaluate(folder):
    """Judge a run folder: (lines to print, {figure: values})."""
    folder = Path(folder)
    manifest = read_manifest(folder / MANIFEST)
    vdd, t_clk = manifest["vdd"], manifest["t_clk"]
    wave = read_waveform(manifest["waveform"])
    times = wave["time"]

    # Run reaches its end
    t_end = manifest["run_periods"] * t_clk
    if times[0] > 0 or times[-1] < t_end * (1 - SLACK):
        raise StartError(f"waveform covers {times[0]:g} to {times[-1]:g} s, not the run of {t_end:g} s")

    # Synchronous span
    t0, t1, periods = sync_span(times, wave["sync"], vdd, t_clk)

    # Comparator flips in the span
    flips = [(t, rising) for t, rising in transitions(times, wave["decision"], vdd) if t0 <= t <= t1]
    rising = [t for t, up in flips if up]
    falling = [t for t, up in flips if not up]
    if not rising or not falling:
        sense = "rising" if not rising else "falling"
        raise StartError(f"no {sense} flip of the comparator in {periods} synchronous periods: delta not measured")
    delta_pos = [1e3 * (at(times, wave["u"], t) - at(times, wave["vcm"], t)) for t in rising]
    delta_neg = [1e3 * (at(times, wave["vcm"], t) - at(times, wave["u"], t)) for t in falling]

    # D and the clock
    clock_rises = [t for t, up in transitions(times, wave["clk"], vdd) if up]
    if len([t for t in clock_rises if t0 <= t <= t1]) < periods:
        raise StartError(f"fewer clock rises than the {periods} synchronous periods")
    d_flips = [t for t, _ in transitions(times, wave["d"], vdd) if t0 <= t <= t1]

    # Supply current drawn from the AVDD source
    iavdd = -1e6 * mean(times, wave["i_vdd"], t0, t1)
    missed = unfollowed(flips, clock_rises)

    lines = [f"start run at {manifest['iin_na']:g} nA: synchronous span {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us",
             f"sync_periods = {periods}",
             f"flips = {len(flips)}",
             f"unfollowed_flips = {missed}",
             f"d_flips = {len(d_flips)}",
             f"iavdd_ua = {iavdd:.5f}"]
    lines += [f"delta_pos_mv = {value:.3f}" for value in delta_pos]
    lines += [f"delta_neg_mv = {value:.3f}" for value in delta_neg]
    figures = {"iavdd_ua": [iavdd], "delta_pos_mv": delta_pos, "delta_neg_mv": delta_neg,
               "sync_periods": [periods], "flips": [len(flips)], "unfollowed_flips": [missed]}
    return lines, figures


def main(argv=None):
    return run_post("start", evaluate)


if __name__ == "__main__":
    sys.exit(main())
