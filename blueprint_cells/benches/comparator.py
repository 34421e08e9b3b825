# ------------------------------------------------------------------------------------------------
# comparator.py: the comparator bench's thresholds as the loop sees them
# ------------------------------------------------------------------------------------------------
"""The deck writes into its run folder a manifest, comparator_cases.txt:
    vcm 1.65
    vdd 3.3
    t_clk 4e-06
    slope s0 1000                          V/s: s0 the slow ramp, s1 and s2 the loop's slopes
    run static V O D C                     a run's waveforms: VIN, OUT, D, CLK (wrdata: time, value)
    sampler search D C 2e-07               one more sampler of that run: its D and CLK, and the delay of the
                                           copy of OUT it reads (0 when left out)
    step s1 2.26e-08                       the search's step in time at that slope
    window RUN SLOPE rise|fall T0 T1       one judged ramp of that run at that slope, in seconds
    probe RUN SLOPE rise|fall T0 T1        a ramp that placed the search: for the delay only
    current comparator|sampler I           mean supply current, nA
On the slow ramp (s0) the threshold is U = VIN - VCM (rise) or VCM - VIN (fall) where OUT first crosses
mid-supply on the last window of each sense. At the loop's slopes every rising CLK edge of each sampler, over
every window of the slope, gives U at the edge less the sampler's delay, and whether that sampler caught the
crossing (D after it). The loop's threshold is the smallest U caught, bracketed within RESOLUTION_MV by an
edge below it that was not. D may change only within T_CQ_MAX after a rising edge of its own CLK, and a
sampler that did not hold leaves the result undecided. The comparator's delay on a ramp at slope s is
(U at OUT's crossing - static threshold) / (s - s0), with the static threshold's own lag removed. Anything
missing, garbled or undecided is an error (exit 1), never a figure.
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
# D moves from T_CQ_EARLY before a rising CLK edge's mid-supply crossing (its 1 ns edge has begun) to
# T_CQ_MAX after it, or the sampler did not hold.
T_CQ_EARLY = 2e-9
T_CQ_MAX = 100e-9


class ComparatorError(RangeError):
    """A run that can't be judged."""


def read_manifest(path):
    """Conditions, slopes, runs and windows of a run folder's manifest."""
    path = Path(path)
    found = {"slopes": {}, "runs": {}, "steps": {}, "windows": [], "probes": [], "samplers": [], "currents": {}}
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
                for name in words[2:]:
                    if Path(name).name != name:
                        raise ComparatorError(f"{where}: waveform {name!r} is not a file of the run folder")
                found["runs"][words[1]] = dict(zip(SIGNALS, (path.parent / w for w in words[2:])))
            elif key == "sampler" and len(words) in (4, 5):
                for name in words[2:4]:
                    if Path(name).name != name:
                        raise ComparatorError(f"{where}: waveform {name!r} is not a file of the run folder")
                delay = _float(words[4], where) if len(words) == 5 else 0.0
                if delay < 0:
                    raise ComparatorError(f"{where}: a sampler's delay {delay:g} s is negative")
                found["samplers"].append((words[1], path.parent / words[2], path.parent / words[3], delay))
            elif key == "current" and len(words) == 3 and words[1] in CURRENTS and words[1] not in found["currents"]:
                found["currents"][words[1]] = _float(words[2], where)
            elif key in ("window", "probe") and len(words) == 6 and words[2] in SLOPES and words[3] in SENSES:
                t0, t1 = _float(words[4], where), _float(words[5], where)
                if not t1 > t0:
                    raise ComparatorError(f"{where}: {key} {t0:g} to {t1:g} s is empty")
                if key == "probe" and words[2] == "s0":
                    raise ComparatorError(f"{where}: a probe at the slow slope")
                found[key + "s"].append((words[1], words[2], words[3], t0, t1))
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
    for run, slope, sense, t0, _ in found["windows"] + found["probes"]:
        if run not in found["runs"]:
            raise ComparatorError(f"{path.name}: window {slope} {sense} at {t0:g} s names run {run!r}, not listed")
    for run, *_ in found["samplers"]:
        if run not in found["runs"]:
            raise ComparatorError(f"{path.name}: a sampler names run {run!r}, not listed")
    for name in CURRENTS:
        if name not in found["currents"]:
            raise ComparatorError(f"{path.name}: no current {name} line")
    for slope in SLOPES:
        for sense in SENSES:
            if not any(w[1] == slope and w[2] == sense for w in found["windows"]):
                raise ComparatorError(f"{path.name}: no {sense} window at slope {slope}")
    return found


class Run:
    """The waveforms of one run on their common time base: VIN, OUT and each sampler's D and CLK, with the
    delay of the copy of OUT each sampler reads."""

    def __init__(self, name, paths, extra=()):
        self.name = name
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
    _, name, sense, t0, t1 = window
    got = (run.at("vin", t1) - run.at("vin", t0)) / (t1 - t0)
    want = slope if sense == "rise" else -slope
    if abs(got - want) > SLOPE_TOL * slope:
        raise ComparatorError(f"run {run.name}: {sense} window {t0:g} to {t1:g} s: VIN moves at "
                              f"{got * 1e-3:.3f} mV/us, not slope {name} ({want * 1e-3:.3f} mV/us)")


def first_crossing(run, window, vmid):
    """Time at which OUT first crosses mid-supply in the window's sense; any other first move is an error."""
    _, name, sense, t0, t1 = window
    found = run.crossings("out", vmid, t0, t1)
    if not found:
        raise ComparatorError(f"run {run.name}: {name} {sense} ramp {t0:g} to {t1:g} s: OUT never crosses mid-supply")
    t, direction = found[0]
    if direction != (1 if sense == "rise" else -1):
        raise ComparatorError(f"run {run.name}: {name} {sense} ramp {t0:g} to {t1:g} s: OUT first moves the "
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
    _, _, sense, t0, t1 = window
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
                raise ComparatorError(f"run {run.name}: {d_name.upper()} crosses mid-supply at {t:g} s, away from a "
                                      f"rising edge of {clk_name.upper()}: the sampler did not hold, undecided")
        glitches += sum(1 for (ta, da), (tb, db) in zip(moves, moves[1:]) if da != db and tb - ta < t_clk / 2)
        for t in edges:
            d = run.at(d_name, t + t_clk / 2)
            if d > 0.9 * vdd:
                high = True
            elif d < 0.1 * vdd:
                high = False
            else:
                raise ComparatorError(f"run {run.name}: {d_name.upper()} is {d:.3f} V half a period after the edge "
                                      f"at {t:g} s: undecided")
            pairs.append((_u(run, t - delay, sense, vcm), high == (sense == "rise")))
    return pairs, glitches


def loop_threshold(pairs, resolution_mv=RESOLUTION_MV):
    """(the smallest U caught, its gap to the largest U missed below it), from (U, caught) pairs in any order.
    No edge caught, none missed below, a gap over the resolution, or a miss above the threshold: undecided."""
    caught = [u for u, c in pairs if c]
    if not caught:
        raise ComparatorError("no edge caught the crossing: undecided")
    u_loop = min(caught)
    missed = [u for u, c in pairs if not c]
    above = [u for u in missed if u > u_loop]
    if above:
        raise ComparatorError(f"an edge at U = {min(above) * 1e3:.3f} mV missed the crossing above the smallest caught "
                              f"one ({u_loop * 1e3:.3f} mV): the decision is no threshold, undecided")
    if not missed:
        raise ComparatorError(f"every edge caught the crossing (smallest {u_loop * 1e3:.3f} mV): none below, undecided")
    gap = u_loop - max(missed)
    if gap * 1e3 > resolution_mv:
        raise ComparatorError(f"smallest caught edge {u_loop * 1e3:.3f} mV lies {gap * 1e3:.3f} mV above the largest "
                              f"missed one, over the resolution {resolution_mv} mV: undecided")
    return u_loop, gap


def comparator_delay(run, window, threshold, slope, slope0, vcm, vmid):
    """The comparator's delay on one ramp: U at OUT's first crossing less the static threshold, over the
    difference of the slopes (the static threshold holds slope0 x the same delay)."""
    t_out, _ = first_crossing(run, window, vmid)
    return (_u(run, t_out, window[2], vcm) - threshold) / (slope - slope0)


def evaluate(folder):
    """Judge a run folder: (lines to print, {(case, sense): threshold in mV})."""
    folder = Path(folder)
    manifest = read_manifest(folder / MANIFEST)
    vcm, vdd, t_clk = manifest["vcm"], manifest["vdd"], manifest["t_clk"]
    vmid = vdd / 2
    slopes = manifest["slopes"]
    runs = {name: Run(name, paths, [(d, c, late) for run, d, c, late in manifest["samplers"] if run == name])
            for name, paths in manifest["runs"].items()}
    windows = sorted(manifest["windows"], key=lambda w: (w[0], w[3]))
    probes = sorted(manifest["probes"], key=lambda w: (w[0], w[3]))
    for window in windows + probes:
        check_slope(runs[window[0]], window, slopes[window[1]])
    lines = [f"slope{k}_mv_per_us = {slopes[f's{k}'] * 1e-3:.4g}" for k in range(3)]
    figures = {}

    # Static: the last window of each sense; the earlier ones are printed beside it.
    static = {}
    for sense in SENSES:
        found = [static_threshold(runs[w[0]], w, vcm, vmid) for w in windows if w[1] == "s0" and w[2] == sense]
        static[sense] = found[-1][0]
        for k, (u, count) in enumerate(found, 1):
            lines.append(f"slow {sense} {k} of {len(found)}: {u * 1e3:.3f} mV, OUT crossed mid-supply {count} times")
    figures[("static", "rise")] = static["rise"] * 1e3
    figures[("static", "fall")] = static["fall"] * 1e3
    lines.append(f"delta_pos_mv = {static['rise'] * 1e3:.3f}")
    lines.append(f"delta_neg_mv = {static['fall'] * 1e3:.3f}")

    # Loop slopes: the smallest caught edge over every window of the slope.
    delays, glitches = [], 0
    for name in SLOPES[1:]:
        slope = slopes[name]
        for sense, figure in (("rise", "delta_pos_mv"), ("fall", "delta_neg_mv")):
            mine = [w for w in windows if w[1] == name and w[2] == sense]
            pairs = []
            for window in mine:
                found, count = edge_decisions(runs[window[0]], window, vcm, vdd, t_clk)
                pairs += found
                glitches += count
            try:
                u_loop, gap = loop_threshold(pairs)
            except ComparatorError as error:
                raise ComparatorError(f"slope {name} {sense}: {error}") from None
            ramps = mine + [w for w in probes if w[1] == name and w[2] == sense]
            t_cmp = [comparator_delay(runs[w[0]], w, static[sense], slope, slopes["s0"], vcm, vmid) for w in ramps]
            delays += t_cmp
            figures[(name, sense)] = u_loop * 1e3
            lines.append(f"slope {name} {sense}: {len(pairs)} edges on {len(mine)} ramps, "
                         f"{sum(c for _, c in pairs)} caught; delay on {len(ramps)} ramps, "
                         f"{min(t_cmp) * 1e9:.1f} to {max(t_cmp) * 1e9:.1f} ns")
            lines.append(f"{figure} = {u_loop * 1e3:.3f}")
            lines.append(f"res_{sense}_{name}_mv = {gap * 1e3:.3f}")
            lines.append(f"t_cmp_{sense}_{name}_ns = {sum(t_cmp) / len(t_cmp) * 1e9:.1f}")
            lines.append(f"t_loop_{sense}_{name}_ns = {(u_loop - static[sense]) / slope * 1e9:.1f}")
    # The slow ramp's own lag, taking the longest delay measured at the loop's slopes.
    lines.append(f"static_lag_mv = {slopes['s0'] * max(delays) * 1e3:.3f}")
    # D changes undone before the next edge (each within T_CQ_MAX of an edge): printed, not judged here.
    lines.append(f"sampler_glitches = {glitches}")

    # Supply current of the comparator and its sampler, each measured alone.
    currents = manifest["currents"]
    lines.append(f"i_cmp_alone_na = {currents['comparator']:.2f}")
    lines.append(f"i_sampler_na = {currents['sampler']:.2f}")
    lines.append(f"i_comparator_na = {currents['comparator'] + currents['sampler']:.2f}")
    return lines, figures


def main(argv=None):
    return run_post("comparator", evaluate)


if __name__ == "__main__":
    sys.exit(main())
