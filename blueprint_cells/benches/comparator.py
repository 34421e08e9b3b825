# ------------------------------------------------------------------------------------------------
# comparator.py: the comparator bench's thresholds as the loop sees them
# ------------------------------------------------------------------------------------------------
"""The deck writes into its run folder a manifest, comparator_cases.txt:
    vcm 1.65
    vdd 3.3
    t_clk 4e-06
    slope s0 1000                          V/s: s0 the slow ramp, s1 and s2 the loop's slopes
    run static V O D C                     a run's waveforms: VIN, OUT, D, CLK (wrdata: time, value)
    steps static 6000                      the count of time points at which that run stopped, or would have
    sampler search D C 2e-07               one more sampler of that run: its D and CLK, and the delay of the
                                           copy of OUT it reads (0 when left out)
    step s1 2.26e-08                       the search's step in time at that slope
    window RUN SLOPE rise|fall T0 T1 U1    one judged ramp of that run at that slope, in seconds, and U at T1
    current comparator I T0 T1             supply current waveform (wrdata, the source's current) and the span
                                           of its mean
    current sampler I C                    the measured sampler's supply current and its CLK
On the slow ramp (s0) the threshold is U = VIN - VCM (rise) or VCM - VIN (fall) where OUT first crosses
mid-supply on the last window of each sense. At the loop's slopes every rising CLK edge of each sampler, over
every window of the slope, gives U at the edge less the sampler's delay, and whether that sampler caught the
crossing (D after it). The loop's threshold is the smallest U caught, bracketed within RESOLUTION_MV by an
edge below it that was not. D may change only within T_CQ_MAX after a rising edge of its own CLK. The
comparator's delay on a ramp at slope s is (U at OUT's crossing - static threshold) / (s - s0), with the
static threshold's own lag removed.

A comparator that makes no threshold in a window (OUT never crosses or first moves the wrong way, the search
is undecided, a sampler did not hold, or its run stopped at its count before the window's end) reads as U
at the window's end, which lies above MISS_FLOOR and so outside any threshold band. Anything missing or
garbled in the folder is an error (exit 1), never a figure.
"""
import bisect
import sys
from pathlib import Path

from blueprint_cells.benches.range import RangeError, _float, manifest_lines, read_waveform, run_post

MANIFEST = "comparator_cases.txt"
SLOPES = ("s0", "s1", "s2")
SENSES = ("rise", "fall")
SIGNALS = ("vin", "out", "d", "clk")
CURRENTS = ("comparator", "sampler")
# Largest gap in U between the smallest caught edge and the largest missed one below it.
RESOLUTION_MV = 2.5
# A window's VIN must change at its slope within this fraction.
SLOPE_TOL = 0.01
# Least U at a window's end, so that a window read as a miss can't pass for a threshold.
MISS_FLOOR = 0.15
# D moves from T_CQ_EARLY before a rising CLK edge's mid-supply crossing (its 1 ns edge has begun) to
# T_CQ_MAX after it, or the sampler did not hold.
T_CQ_EARLY = 2e-9
T_CQ_MAX = 100e-9


class ComparatorError(RangeError):
    """A run that can't be judged."""


class ComparatorMiss(ComparatorError):
    """A window in which the comparator made no threshold."""


def _file(name, where, folder):
    """A waveform file named in the manifest: a plain name inside the run folder."""
    if Path(name).name != name:
        raise ComparatorError(f"{where}: waveform {name!r} is not a file of the run folder")
    return folder / name


def read_manifest(path):
    """Conditions, slopes, runs, windows and currents of a run folder's manifest."""
    path = Path(path)
    folder = path.parent
    found = {"slopes": {}, "runs": {}, "steps": {}, "counts": {}, "windows": [], "samplers": [], "currents": {}}
    for where, words in manifest_lines(path, ComparatorError, "cases"):
        line = " ".join(words)
        key = words[0]
        try:
            if key in ("vcm", "vdd", "t_clk") and len(words) == 2 and key not in found:
                found[key] = _float(words[1], where)
            elif key == "slope" and len(words) == 3 and words[1] in SLOPES and words[1] not in found["slopes"]:
                found["slopes"][words[1]] = _float(words[2], where)
            elif key == "step" and len(words) == 3 and words[1] in SLOPES[1:] and words[1] not in found["steps"]:
                found["steps"][words[1]] = _float(words[2], where)
            elif key == "run" and len(words) == 2 + len(SIGNALS) and words[1] not in found["runs"]:
                found["runs"][words[1]] = dict(zip(SIGNALS, (_file(w, where, folder) for w in words[2:])))
            elif key == "steps" and len(words) == 3 and words[1] not in found["counts"]:
                count = _float(words[2], where)
                if count < 2 or count != int(count):
                    raise ComparatorError(f"{where}: a count of {words[2]} time points")
                found["counts"][words[1]] = int(count)
            elif key == "sampler" and len(words) in (4, 5):
                delay = _float(words[4], where) if len(words) == 5 else 0.0
                if delay < 0:
                    raise ComparatorError(f"{where}: a sampler's delay {delay:g} s is negative")
                found["samplers"].append((words[1], _file(words[2], where, folder), _file(words[3], where, folder),
                                          delay))
            elif (key == "current" and words[1:2] == ["comparator"] and len(words) == 6
                  and "comparator" not in found["currents"]):
                t0, t1 = _float(words[4], where), _float(words[5], where)
                if not t1 > t0:
                    raise ComparatorError(f"{where}: current span {t0:g} to {t1:g} s is empty")
                found["currents"]["comparator"] = (words[2], _file(words[3], where, folder), t0, t1)
            elif (key == "current" and words[1:2] == ["sampler"] and len(words) == 5
                  and "sampler" not in found["currents"]):
                found["currents"]["sampler"] = (words[2], _file(words[3], where, folder),
                                                _file(words[4], where, folder))
            elif key == "window" and len(words) == 7 and words[2] in SLOPES and words[3] in SENSES:
                t0, t1, u1 = _float(words[4], where), _float(words[5], where), _float(words[6], where)
                if not t1 > t0:
                    raise ComparatorError(f"{where}: window {t0:g} to {t1:g} s is empty")
                if u1 < MISS_FLOOR:
                    raise ComparatorError(f"{where}: U at the window's end, {u1 * 1e3:.1f} mV, is under "
                                          f"{MISS_FLOOR * 1e3:.0f} mV: a miss there could pass for a threshold")
                found["windows"].append((words[1], words[2], words[3], t0, t1, u1))
            else:
                raise ComparatorError(f"{where}: unparsed line {line!r}")
        except RangeError as error:
            raise ComparatorError(str(error)) from None
    for key in ("vcm", "vdd", "t_clk"):
        if key not in found:
            raise ComparatorError(f"{path.name}: no {key} line")
    for name in SLOPES:
        if name not in found["slopes"]:
            raise ComparatorError(f"{path.name}: no slope {name} line")
        if found["slopes"][name] <= 0:
            raise ComparatorError(f"{path.name}: slope {name} {found['slopes'][name]:g} is not positive")
    if found["vdd"] <= 0 or found["t_clk"] <= 0:
        raise ComparatorError(f"{path.name}: vdd and t_clk must be positive")
    for run in found["counts"]:
        if run not in found["runs"]:
            raise ComparatorError(f"{path.name}: a steps line names run {run!r}, not listed")
    for run in found["runs"]:
        if run not in found["counts"]:
            raise ComparatorError(f"{path.name}: no steps line for run {run!r}")
    for run, slope, sense, t0, *_ in found["windows"]:
        if run not in found["runs"]:
            raise ComparatorError(f"{path.name}: window {slope} {sense} at {t0:g} s names run {run!r}, not listed")
    for run, *_ in found["samplers"]:
        if run not in found["runs"]:
            raise ComparatorError(f"{path.name}: a sampler names run {run!r}, not listed")
    for name in CURRENTS:
        if name not in found["currents"]:
            raise ComparatorError(f"{path.name}: no current {name} line")
        if found["currents"][name][0] not in found["runs"]:
            raise ComparatorError(f"{path.name}: the {name} current names run {found['currents'][name][0]!r}, "
                                  f"not listed")
    for slope in SLOPES:
        for sense in SENSES:
            if not any(w[1] == slope and w[2] == sense for w in found["windows"]):
                raise ComparatorError(f"{path.name}: no {sense} window at slope {slope}")
    return found


class Run:
    """The waveforms of one run on their common time base: VIN, OUT and each sampler's D and CLK, with the
    delay of the copy of OUT each sampler reads."""

    def __init__(self, name, paths, count, extra=()):
        self.name = name
        self.count = count
        self.times = None
        self.values = {}
        self.samplers = [("d", "clk", 0.0)]
        for signal in SIGNALS:
            self._read(signal, paths[signal])
        for k, (d_path, clk_path, delay) in enumerate(extra, 1):
            self._read(f"d{k}", d_path)
            self._read(f"clk{k}", clk_path)
            self.samplers.append((f"d{k}", f"clk{k}", delay))

    def _read(self, signal, path):
        try:
            times, values = read_waveform(path)
        except RangeError as error:
            raise ComparatorError(f"run {self.name}: {error}") from None
        if self.times is None:
            self.times = times
        elif len(times) != len(self.times) or any(a != b for a, b in zip(times, self.times)):
            raise ComparatorError(f"run {self.name}: {path.name} is not on the run's time base")
        self.values[signal] = values

    def stopped(self):
        """True when the run ended at its count of time points, not at its end time."""
        return len(self.times) >= self.count

    def reaches(self, t):
        """True when the waveforms cover time t. A run that doesn't, and did not stop at its count, was
        written short: an error."""
        if self.times[-1] >= t:
            return True
        if not self.stopped():
            raise ComparatorError(f"run {self.name}: waveforms end at {self.times[-1]:g} s after "
                                  f"{len(self.times)} of its {self.count} time points, before {t:g} s")
        return False

    def at(self, signal, t):
        """signal at time t, linear between points; outside the waveform is an error."""
        times, values = self.times, self.values[signal]
        if not times[0] <= t <= times[-1]:
            raise ComparatorError(f"run {self.name}: {signal} at {t:g} s lies outside its waveform "
                                  f"({times[0]:g} to {times[-1]:g} s)")
        k = bisect.bisect_left(times, t)
        if times[k] == t or k == 0:
            return values[k]
        t0, t1 = times[k - 1], times[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)

    def crossings(self, signal, level, t0, t1):
        """(time, +1 rising / -1 falling) where signal crosses level inside [t0, t1]."""
        times, values = self.times, self.values[signal]
        if times[0] > t0 or times[-1] < t1:
            raise ComparatorError(f"run {self.name}: waveform covers {times[0]:g} to {times[-1]:g} s, "
                                  f"not the window {t0:g} to {t1:g} s")
        found = []
        start = max(bisect.bisect_left(times, t0) - 1, 0)
        for k in range(start, len(times) - 1):
            if times[k] > t1:
                break
            a, b = values[k] - level, values[k + 1] - level
            if (a < 0 <= b) or (a >= 0 > b):
                t = times[k] + (times[k + 1] - times[k]) * a / (a - b)
                if t0 <= t <= t1:
                    found.append((t, 1 if b > a else -1))
        return found


def _u(run, t, sense, vcm):
    """U at time t: VIN - VCM on a rising ramp, VCM - VIN on a falling one."""
    vin = run.at("vin", t)
    return vin - vcm if sense == "rise" else vcm - vin


def check_slope(run, window, slope):
    """VIN changes at the window's slope, in its sense, over the window."""
    _, name, sense, t0, t1, _ = window
    got = (run.at("vin", t1) - run.at("vin", t0)) / (t1 - t0)
    want = slope if sense == "rise" else -slope
    if abs(got - want) > SLOPE_TOL * slope:
        raise ComparatorError(f"run {run.name}: {sense} window {t0:g} to {t1:g} s: VIN moves at "
                              f"{got * 1e-3:.3f} mV/us, not slope {name} ({want * 1e-3:.3f} mV/us)")


def first_crossing(run, window, vmid):
    """Time at which OUT first crosses mid-supply in the window's sense; any other first move is an error."""
    _, name, sense, t0, t1, _ = window
    found = run.crossings("out", vmid, t0, t1)
    if not found:
        raise ComparatorMiss(f"run {run.name}: {name} {sense} ramp {t0:g} to {t1:g} s: OUT never crosses mid-supply")
    t, direction = found[0]
    if direction != (1 if sense == "rise" else -1):
        raise ComparatorMiss(f"run {run.name}: {name} {sense} ramp {t0:g} to {t1:g} s: OUT first moves the "
                             f"wrong way at {t:g} s")
    return t, len(found)


def static_threshold(run, window, vcm, vmid):
    """(U at OUT's first crossing, number of OUT crossings) on a slow ramp."""
    t, count = first_crossing(run, window, vmid)
    return _u(run, t, window[2], vcm), count


def edge_decisions(run, window, vcm, vdd, t_clk):
    """(U at the edge, caught) for each rising CLK edge of each sampler in the window, and the count of D's
    glitches (a change undone before the next edge): caught when D after the edge has taken the ramp's side
    (high on a rise, low on a fall), read half a period later; a D between the rails, or one that changes
    away from an edge of its own CLK, is undecided. A sampler reading OUT delayed by d judges the window d
    later, and U at its edge is VIN's d earlier."""
    sense = window[2]
    pairs, glitches = [], 0
    for d_name, clk_name, delay in run.samplers:
        t0, t1 = window[3] + delay, window[4] + delay
        edges = [t for t, direction in run.crossings(clk_name, vdd / 2, t0, t1) if direction > 0]
        # Every rising edge of the run, so that a D move just inside the window finds the edge before it.
        every = [t for t, direction in run.crossings(clk_name, vdd / 2, run.times[0], run.times[-1]) if direction > 0]
        moves = run.crossings(d_name, vdd / 2, t0, t1)
        for t, _ in moves:
            k = bisect.bisect_right(every, t + T_CQ_EARLY) - 1
            if k < 0 or t - every[k] > T_CQ_MAX:
                raise ComparatorMiss(f"run {run.name}: {d_name.upper()} crosses mid-supply at {t:g} s, away from a "
                                     f"rising edge of {clk_name.upper()}: the sampler did not hold, undecided")
        glitches += sum(1 for (ta, da), (tb, db) in zip(moves, moves[1:]) if da != db and tb - ta < t_clk / 2)
        for t in edges:
            d = run.at(d_name, t + t_clk / 2)
            if d > 0.9 * vdd:
                high = True
            elif d < 0.1 * vdd:
                high = False
            else:
                raise ComparatorMiss(f"run {run.name}: {d_name.upper()} is {d:.3f} V half a period after the edge "
                                     f"at {t:g} s: undecided")
            pairs.append((_u(run, t - delay, sense, vcm), high == (sense == "rise")))
    return pairs, glitches


def loop_threshold(pairs, resolution_mv=RESOLUTION_MV):
    """(the smallest U caught, its gap to the largest U missed below it), from (U, caught) pairs in any order.
    No edge caught, none missed below, a gap over the resolution, or a miss above the threshold: no threshold."""
    caught = [u for u, c in pairs if c]
    if not caught:
        raise ComparatorMiss("no edge caught the crossing: undecided")
    u_loop = min(caught)
    missed = [u for u, c in pairs if not c]
    above = [u for u in missed if u > u_loop]
    if above:
        raise ComparatorMiss(f"an edge at U = {min(above) * 1e3:.3f} mV missed the crossing above the smallest caught "
                             f"one ({u_loop * 1e3:.3f} mV): the decision is no threshold, undecided")
    if not missed:
        raise ComparatorMiss(f"every edge caught the crossing (smallest {u_loop * 1e3:.3f} mV): none below, undecided")
    gap = u_loop - max(missed)
    if gap * 1e3 > resolution_mv:
        raise ComparatorMiss(f"smallest caught edge {u_loop * 1e3:.3f} mV lies {gap * 1e3:.3f} mV above the largest "
                             f"missed one, over the resolution {resolution_mv} mV: undecided")
    return u_loop, gap


def comparator_delay(run, window, threshold, slope, slope0, vcm, vmid):
    """The comparator's delay on one ramp: U at OUT's first crossing less the static threshold, over the
    difference of the slopes (the static threshold holds slope0 x the same delay)."""
    t_out, _ = first_crossing(run, window, vmid)
    return (_u(run, t_out, window[2], vcm) - threshold) / (slope - slope0)


def mean_current(times, values, t0, t1):
    """Mean of -values over [t0, t1] from the charge: the trapezoidal integral at each point, linear between
    points (a source's current is negative when it supplies). The supplies' currents ring from step to step
    under trapezoidal integration, by up to 17 uA at the sampler's, and the ringing cancels in the charge
    but not in a current cut at t0 or t1."""
    charge = [0.0]
    for k in range(1, len(times)):
        charge.append(charge[-1] + (times[k] - times[k - 1]) * (values[k] + values[k - 1]) / 2)

    def at(t):
        if not times[0] <= t <= times[-1]:
            raise ComparatorError(f"current at {t:g} s lies outside its waveform ({times[0]:g} to {times[-1]:g} s)")
        k = bisect.bisect_left(times, t)
        if times[k] == t or k == 0:
            return charge[k]
        return charge[k - 1] + (charge[k] - charge[k - 1]) * (t - times[k - 1]) / (times[k] - times[k - 1])

    return -(at(t1) - at(t0)) / (t1 - t0)


def supply_currents(manifest, runs, vdd, t_clk):
    """(lines, comparator nA, sampler nA): the comparator's mean over its span, and the sampler's over one
    period about each rising edge of its CLK, a quarter period before it to three quarters after. None
    where the run stopped at its count first, or the sampler never clocked."""
    lines = []
    name, path, t0, t1 = manifest["currents"]["comparator"]
    times, values = _waveform(path)
    i_cmp = None
    if times[0] > t0 or times[-1] < t1:
        if times[-1] >= t1 or not runs[name].stopped():
            raise ComparatorError(f"{path.name}: covers {times[0]:g} to {times[-1]:g} s, not the span "
                                  f"{t0:g} to {t1:g} s")
        lines.append("comparator current: not measured, its run stopped at its count")
    else:
        i_cmp = mean_current(times, values, t0, t1) * 1e9

    name, path, clk_path = manifest["currents"]["sampler"]
    times, values = _waveform(path)
    clk_times, clk_values = _waveform(clk_path)
    edges = []
    for k in range(len(clk_times) - 1):
        a, b = clk_values[k] - vdd / 2, clk_values[k + 1] - vdd / 2
        if a < 0 <= b:
            edges.append(clk_times[k] + (clk_times[k + 1] - clk_times[k]) * a / (a - b))
    spans = [(e - t_clk / 4, e + 3 * t_clk / 4) for e in edges]
    covered = [(a, b) for a, b in spans if times[0] <= a and b <= times[-1]]
    if len(covered) < len(spans) and not runs[name].stopped():
        raise ComparatorError(f"{path.name}: covers {times[0]:g} to {times[-1]:g} s, not a whole period about "
                              f"each clock edge")
    i_smp = None
    if not covered:
        lines.append("sampler current: not measured, its CLK has no rising edge with a whole period about it")
    else:
        i_smp = sum(mean_current(times, values, a, b) for a, b in covered) / len(covered) * 1e9
        lines.append(f"sampler current: mean over {len(covered)} periods")
    return lines, i_cmp, i_smp


def _waveform(path):
    try:
        return read_waveform(path)
    except RangeError as error:
        raise ComparatorError(str(error)) from None


def _judge_window(run, window, slope, what):
    """Raise ComparatorMiss when the run stopped before the window's end; check VIN's slope over it."""
    if not run.reaches(window[4] + max(delay for *_, delay in run.samplers)):
        raise ComparatorMiss(f"run {run.name} stopped at its count of {run.count} time points at "
                             f"{run.times[-1]:g} s, before the {what} window's end")
    check_slope(run, window, slope)


def evaluate(folder):
    """Judge a run folder: (lines to print, {(case, sense): threshold in mV})."""
    folder = Path(folder)
    manifest = read_manifest(folder / MANIFEST)
    vcm, vdd, t_clk = manifest["vcm"], manifest["vdd"], manifest["t_clk"]
    vmid = vdd / 2
    slopes = manifest["slopes"]
    runs = {name: Run(name, paths, manifest["counts"][name],
                      [(d, c, late) for run, d, c, late in manifest["samplers"] if run == name])
            for name, paths in manifest["runs"].items()}
    windows = sorted(manifest["windows"], key=lambda w: (w[0], w[3]))
    lines = [f"slope{k}_mv_per_us = {slopes[f's{k}'] * 1e-3:.4g}" for k in range(3)]
    lines += [f"run {name}: {len(run.times)} of {run.count} time points"
              + (", stopped at its count" if run.stopped() else "") for name, run in runs.items()]
    figures = {}

    # Static: the last window of each sense; the earlier ones are printed beside it.
    static = {}
    for sense in SENSES:
        found = []
        for window in (w for w in windows if w[1] == "s0" and w[2] == sense):
            run = runs[window[0]]
            try:
                _judge_window(run, window, slopes["s0"], f"slow {sense}")
                u, count = static_threshold(run, window, vcm, vmid)
                found.append((u, f"{u * 1e3:.3f} mV, OUT crossed mid-supply {count} times", True))
            except ComparatorMiss as miss:
                found.append((window[5], f"no threshold ({miss}); read as U at the window's end, "
                                         f"{window[5] * 1e3:.3f} mV", False))
        for k, (_, text, _) in enumerate(found, 1):
            lines.append(f"slow {sense} {k} of {len(found)}: {text}")
        static[sense] = found[-1][0] if found[-1][2] else None
        figures[("static", sense)] = found[-1][0] * 1e3
    lines.append(f"delta_pos_mv = {figures[('static', 'rise')]:.3f}")
    lines.append(f"delta_neg_mv = {figures[('static', 'fall')]:.3f}")

    # Loop slopes: the smallest caught edge over every window of the slope.
    delays, glitches = [], 0
    for name in SLOPES[1:]:
        slope = slopes[name]
        for sense, figure in (("rise", "delta_pos_mv"), ("fall", "delta_neg_mv")):
            mine = [w for w in windows if w[1] == name and w[2] == sense]
            t_cmp = []
            try:
                pairs = []
                for window in mine:
                    _judge_window(runs[window[0]], window, slope, f"{name} {sense}")
                    found, count = edge_decisions(runs[window[0]], window, vcm, vdd, t_clk)
                    pairs += found
                    glitches += count
                u_loop, gap = loop_threshold(pairs)
            except ComparatorMiss as miss:
                u_end = min(w[5] for w in mine)
                figures[(name, sense)] = u_end * 1e3
                lines.append(f"slope {name} {sense}: no threshold ({miss}); read as U at the windows' end, "
                             f"{u_end * 1e3:.3f} mV")
                lines.append(f"{figure} = {u_end * 1e3:.3f}")
                continue
            if static[sense] is not None:
                t_cmp = [comparator_delay(runs[w[0]], w, static[sense], slope, slopes["s0"], vcm, vmid) for w in mine]
            delays += t_cmp
            figures[(name, sense)] = u_loop * 1e3
            lines.append(f"slope {name} {sense}: {len(pairs)} edges on {len(mine)} ramps, "
                         f"{sum(c for _, c in pairs)} caught"
                         + (f"; delay {min(t_cmp) * 1e9:.1f} to {max(t_cmp) * 1e9:.1f} ns" if t_cmp else
                            "; no delay, the slow threshold is missing"))
            lines.append(f"{figure} = {u_loop * 1e3:.3f}")
            lines.append(f"res_{sense}_{name}_mv = {gap * 1e3:.3f}")
            if t_cmp:
                lines.append(f"t_cmp_{sense}_{name}_ns = {sum(t_cmp) / len(t_cmp) * 1e9:.1f}")
                lines.append(f"t_loop_{sense}_{name}_ns = {(u_loop - static[sense]) / slope * 1e9:.1f}")
    # The slow ramp's own lag, taking the longest delay measured at the loop's slopes.
    if delays:
        lines.append(f"static_lag_mv = {slopes['s0'] * max(delays) * 1e3:.3f}")
    else:
        lines.append("static lag: no delay measured")
    # D changes undone before the next edge (each within T_CQ_MAX of an edge): printed, not judged here.
    lines.append(f"sampler_glitches = {glitches}")

    # Supply current of the comparator and its sampler, each measured alone.
    more, i_cmp, i_smp = supply_currents(manifest, runs, vdd, t_clk)
    lines += more
    if i_cmp is not None:
        lines.append(f"i_cmp_alone_na = {i_cmp:.2f}")
    if i_smp is not None:
        lines.append(f"i_sampler_na = {i_smp:.2f}")
    if i_cmp is not None and i_smp is not None:
        lines.append(f"i_comparator_na = {i_cmp + i_smp:.2f}")
    return lines, figures


def main(argv=None):
    return run_post("comparator", evaluate)


if __name__ == "__main__":
    sys.exit(main())
