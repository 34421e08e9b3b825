# ------------------------------------------------------------------------------------------------
# buffer.py: the input buffer bench's hold, offset, kick and start
# ------------------------------------------------------------------------------------------------
"""The deck writes into its run folder a manifest, buffer_runs.txt:
    vref 1
    t_clk 4E-06
    q_ref 5.12E-13                        reference charge of one period (C)
    r_el 1.01E+06                         R_sol + R_ct of the electrode model (ohm)
    dc buffer_dc.txt                      wrdata: v(iin), i(vsense), v(sol) against v_sol
    kick 10p buffer_kick_10p.txt B E1 E2  case, wrdata of the electrode's current, baseline start, edges
    start buffer_start.txt T_END          wrdata of v(iin), end time of the start run
A kick compares the charge the electrode delivers over one period after each edge with that of the
baseline period, as a percentage of q_ref. Anything missing, garbled or undecided is an error (exit 1),
never a figure.
"""
import bisect
import sys
from pathlib import Path

from blueprint_cells.benches.range import RangeError, _float, manifest_lines, run_post

MANIFEST = "buffer_runs.txt"
SCALARS = ("vref", "t_clk", "q_ref", "r_el")
# A span's ends come from sums of printed times, so a waveform may fall short of one by rounding.
# Up to this fraction of t_clk is taken as covered.
SLACK = 1e-6


class BufferError(RangeError):
    """A run that can't be judged."""


# ------------------------------------------------------------------------------------------------
# manifest
# ------------------------------------------------------------------------------------------------
def _file(folder, name, where):
    if Path(name).name != name:
        raise BufferError(f"{where}: waveform {name!r} is not a file of the run folder")
    return folder / name


def read_manifest(path):
    """Conditions, the DC sweep, the kick cases in order and the start run of a run folder's manifest."""
    path = Path(path)
    found = {"kicks": {}}
    for where, words in manifest_lines(path, BufferError, "runs"):
        line = " ".join(words)
        key = words[0]
        try:
            if key in SCALARS + ("dc", "start") and key in found:
                raise BufferError(f"{where}: {key} listed twice")
            if key in SCALARS and len(words) == 2:
                found[key] = _float(words[1], where)
            elif key == "dc" and len(words) == 2:
                found[key] = _file(path.parent, words[1], where)
            elif key == "kick" and len(words) == 6:
                case = words[1]
                if case in found["kicks"]:
                    raise BufferError(f"{where}: kick {case} listed twice")
                baseline, edge_1, edge_2 = (_float(w, where) for w in words[3:])
                found["kicks"][case] = (_file(path.parent, words[2], where), baseline, edge_1, edge_2)
            elif key == "start" and len(words) == 3:
                found[key] = (_file(path.parent, words[1], where), _float(words[2], where))
            else:
                raise BufferError(f"{where}: unparsed line {line!r}")
        except RangeError as error:
            raise BufferError(str(error)) from None

    # Required lines
    for key in SCALARS + ("dc", "start"):
        if key not in found:
            raise BufferError(f"{path.name}: no {key} line")
    if not found["kicks"]:
        raise BufferError(f"{path.name}: no kick line")

    # Values
    for key in ("t_clk", "q_ref", "r_el"):
        if found[key] <= 0:
            raise BufferError(f"{path.name}: {key} {found[key]:g} is not positive")
    slack = SLACK * found["t_clk"]
    for case, (_, baseline, edge_1, edge_2) in found["kicks"].items():
        if not (baseline + found["t_clk"] <= edge_1 + slack and edge_1 < edge_2):
            raise BufferError(f"{path.name}: kick {case}: baseline {baseline:g} s and edges {edge_1:g}, "
                              f"{edge_2:g} s are out of order")
    if found["start"][1] <= found["t_clk"]:
        raise BufferError(f"{path.name}: start run ends at {found['start'][1]:g} s, within its first period")
    return found


# ------------------------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------------------------
def read_columns(path, width, timed=True):
    """The columns of a wrdata file with exactly width numeric columns; timed: the first column rises."""
    path = Path(path)
    if not path.is_file():
        raise BufferError(f"{path.name}: waveform missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path.name}:{number}"
        if len(words) != width:
            raise BufferError(f"{where}: garbled row {line!r}")
        try:
            row = [_float(w, where) for w in words]
        except RangeError as error:
            raise BufferError(str(error)) from None
        if timed and rows and row[0] < rows[-1][0]:
            raise BufferError(f"{where}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise BufferError(f"{path.name}: waveform empty")
    return [list(column) for column in zip(*rows)]


def _at(times, values, k, t):
    """Value at t on the segment from point k to point k + 1."""
    t0, t1 = times[k], times[k + 1]
    return values[k] + (values[k + 1] - values[k]) * (t - t0) / (t1 - t0)


def covers(times, start, end, slack, what):
    """Raise unless the waveform runs from start (or before) to end, short of it by slack at most."""
    if times[0] > start + slack or times[-1] < end - slack:
        raise BufferError(f"waveform covers {times[0]:g} to {times[-1]:g} s, not the {what} "
                          f"{start:g} to {end:g} s")


def charge(times, values, start, end):
    """Trapezoid integral of values from start to end, segments clipped at both ends."""
    total = 0.0
    for k in range(len(times) - 1):
        low, high = max(times[k], start), min(times[k + 1], end)
        if high <= low:
            continue
        total += (high - low) * (_at(times, values, k, low) + _at(times, values, k, high)) / 2
    return total


# ------------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------------
def dc_figures(path, vref, r_el):
    """(hold in mV, offset in nA) of the DC sweep: the largest |v(iin) - vref|, and the output current
    less the electrode's where the electrode's current crosses 0."""
    v_sol, v_iin, v_sol_2, i_out, v_sol_3, v_sol_node = read_columns(path, 6, timed=False)
    if v_sol != v_sol_2 or v_sol != v_sol_3:
        raise BufferError(f"{Path(path).name}: the column pairs disagree on the sweep")
    hold_mv = 1e3 * max(abs(v - vref) for v in v_iin)

    # Zero crossings of the electrode's current
    i_el = [(s - v) / r_el for s, v in zip(v_sol_node, v_iin)]
    offset = [o - e for o, e in zip(i_out, i_el)]
    crossings = [offset[k] for k, i in enumerate(i_el) if i == 0]
    for k in range(len(i_el) - 1):
        a, b = i_el[k], i_el[k + 1]
        if a * b < 0:
            crossings.append(offset[k] + (offset[k + 1] - offset[k]) * (0 - a) / (b - a))
    if len(crossings) != 1:
        raise BufferError(f"{Path(path).name}: the electrode's current crosses 0 {len(crossings)} times "
                          f"over {min(i_el) * 1e9:g} to {max(i_el) * 1e9:g} nA, not once")
    return hold_mv, 1e9 * crossings[0]


def kick_figures(path, baseline, edges, t_clk, q_ref):
    """Kick in % of q_ref after each edge: the charge of one period from the edge less that of the
    baseline period."""
    times, current = read_columns(path, 2)
    slack = SLACK * t_clk
    covers(times, baseline, max(edges) + t_clk, slack, "kick span")
    base = charge(times, current, baseline, baseline + t_clk)
    return [100 * abs(charge(times, current, edge, edge + t_clk) - base) / q_ref for edge in edges]


def start_figure(path, vref, end, t_clk):
    """Largest |v(iin) - vref| in mV over the start run's last period."""
    times, v_iin = read_columns(path, 2)
    start = end - t_clk
    covers(times, start, end, SLACK * t_clk, "last period")

    # Samples of the period, and the value where it opens
    span = [v for t, v in zip(times, v_iin) if start <= t <= end]
    if len(span) < 2:
        raise BufferError(f"last period {start:g} to {end:g} s holds {len(span)} points")
    k = bisect.bisect_right(times, start) - 1
    span.append(_at(times, v_iin, k, start) if k >= 0 else v_iin[0])
    return 1e3 * max(abs(v - vref) for v in span)


def evaluate(folder):
    """Every figure of a run folder: (lines to print, figures by name)."""
    folder = Path(folder)
    try:
        return _evaluate(folder)
    except (OSError, UnicodeError) as error:
        raise BufferError(f"{folder}: {error}") from None


def _evaluate(folder):
    manifest = read_manifest(folder / MANIFEST)
    vref, t_clk, q_ref, r_el = (manifest[key] for key in SCALARS)
    lines, figures = [], {"kick_pct": []}

    # Hold and offset
    hold_mv, offset_na = dc_figures(manifest["dc"], vref, r_el)
    figures.update(hold_mv=hold_mv, offset_na=offset_na)
    lines.append(f"hold_mv = {hold_mv:.6g}")
    lines.append(f"offset_na = {offset_na:.6g}")

    # Kick per case
    for case, (path, baseline, edge_1, edge_2) in manifest["kicks"].items():
        try:
            kicks = kick_figures(path, baseline, (edge_1, edge_2), t_clk, q_ref)
        except BufferError as error:
            raise BufferError(f"kick {case}: {error}") from None
        figures["kick_pct"].append(max(kicks))
        lines.append(f"kick {case}: edge 1 {kicks[0]:.4f} %, edge 2 {kicks[1]:.4f} %")
        lines.append(f"kick_pct = {max(kicks):.6g}")

    # Start
    path, end = manifest["start"]
    try:
        start_mv = start_figure(path, vref, end, t_clk)
    except BufferError as error:
        raise BufferError(f"start: {error}") from None
    figures["start_mv"] = start_mv
    lines.append(f"start_mv = {start_mv:.6g}")
    return lines, figures


def main(argv=None):
    return run_post("buffer", evaluate)


if __name__ == "__main__":
    sys.exit(main())
