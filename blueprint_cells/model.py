# ------------------------------------------------------------------------------------------------
# model.py: conversion model of the channel, its DNL and counter bounds
# ------------------------------------------------------------------------------------------------
"""x is U - VCM. Current into the summing node makes x fall, so D = +1 (I_ref+ pushed in) makes x
fall and D = -1 (I_ref- drawn out) makes it rise. i_in is the electrode's current into IIN, which
the buffer passes into the summing node. It is the paper's -I_in, and the code falls as it rises.
The code is the counter's P + sum D_n + sum D*_n, before any 16-bit wrap.
"""
import argparse
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy as np

# Longest start phase or compensation, in periods. The sequencer ends a phase that runs this long
# with its error flag, and the model refuses the conversion.
PHASE_LIMIT = 65536
# Bisection rounds after the grid. From a quarter-LSB grid this leaves about 1e-10 LSB, above the
# resolution of a double near 100 nA.
HALVINGS = 32
# Grid spacing of the transition search, in estimated LSB.
GRID_LSB = 0.25


class ModelError(ValueError):
    """Parameters, inputs or a conversion the model cannot take."""


# ------------------------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------------------------
# Accepted range of each parameter, inclusive, in SI units.
RANGES = {
    "i_ref_pos":   (1e-12,   1e-6),      # A, pushed in while D = +1
    "i_ref_neg":   (1e-12,   1e-6),      # A, drawn out while D = -1
    "delta_pos":   (0.0,     0.5),       # V, upper threshold above VCM as the loop sees it
    "delta_neg":   (0.0,     0.5),       # V, lower threshold below VCM as the loop sees it
    "c_int":       (1e-13,   1e-10),     # F, integrating capacitor
    "t_clk":       (1e-7,    1e-3),      # s, clock period
    "gain_db":     (20.0,    math.inf),  # dB, open-loop gain of the OTA
    "g_sum":       (0.0,     1e-6),      # S, conductance from the summing node to VCM
    "q_rise":      (-1e-13,  1e-13),     # C, references' charge into the summing node as D rises
    "q_fall":      (-1e-13,  1e-13),     # C, the same as D falls
    "kick_rise":   (-1e-13,  1e-13),     # C, buffer's charge into the summing node as D rises
    "kick_fall":   (-1e-13,  1e-13),     # C, the same as D falls
    "buffer_gain": (0.5,     1.5),       # share of i_in the buffer passes on
    "n_sync":      (1,       65535),     # synchronous periods N
    "p_preset":    (0,       65535),     # counter preset P
}
INTEGERS = ("n_sync", "p_preset")


@dataclass(frozen=True)
class Parameters:
    """What the model takes from the blocks, in SI units (see RANGES)."""
    i_ref_pos:   float
    i_ref_neg:   float
    delta_pos:   float
    delta_neg:   float
    c_int:       float
    t_clk:       float
    gain_db:     float
    g_sum:       float
    q_rise:      float
    q_fall:      float
    kick_rise:   float
    kick_fall:   float
    buffer_gain: float
    n_sync:      int
    p_preset:    int

    def __post_init__(self):
        for name, (low, high) in RANGES.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ModelError(f"parameter {name}: {value!r} is not a number")
            if name in INTEGERS and int(value) != value:
                raise ModelError(f"parameter {name}: {value!r} is not a whole number")
            if math.isnan(value):
                raise ModelError(f"parameter {name}: not a number (nan)")
            if not low <= value <= high:
                raise ModelError(f"parameter {name}: {value:g} outside {low:g} to {high:g}")
            if name in INTEGERS:
                object.__setattr__(self, name, int(value))

    @classmethod
    def ideal(cls, n_sync=664, p_preset=640, i_ref=125e-9, delta=0.1, c_int=6.4e-12, t_clk=4e-6):
        """Equal references and thresholds, infinite gain, no leak, no switching charge."""
        return cls(i_ref_pos=i_ref, i_ref_neg=i_ref, delta_pos=delta, delta_neg=delta,
                   c_int=c_int, t_clk=t_clk, gain_db=math.inf, g_sum=0.0,
                   q_rise=0.0, q_fall=0.0, kick_rise=0.0, kick_fall=0.0, buffer_gain=1.0,
                   n_sync=n_sync, p_preset=p_preset)

    @classmethod
    def from_mapping(cls, values):
        """Parameters from {name: number or text}, as a bench's post script reads them."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = sorted(set(values) - set(names))
        if missing:
            raise ModelError(f"missing parameter(s): {', '.join(missing)}")
        if unknown:
            raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
        parsed = {}
        for name in names:
            value = values[name]
            if isinstance(value, str):
                try:
                    value = int(value) if name in INTEGERS else float(value)
                except ValueError:
                    raise ModelError(f"parameter {name}: {value!r} is not a number") from None
            parsed[name] = value
        return cls(**parsed)

    @property
    def i_ref(self):
        """Mean of the two references."""
        return 0.5 * (self.i_ref_pos + self.i_ref_neg)

    def with_i_ref(self, i_ref):
        """The same blocks with both references scaled so that their mean is i_ref."""
        scale = i_ref / self.i_ref
        return replace(self, i_ref_pos=self.i_ref_pos * scale, i_ref_neg=self.i_ref_neg * scale)


# ------------------------------------------------------------------------------------------------
# one conversion
# ------------------------------------------------------------------------------------------------
class _Integrator:
    """x over one period with finite gain and a conductance at the summing node.

    The summing node sits at -x/A, so g_sum draws g x / A and
        C (1 + 1/A) dx/dt = -I - g x / A,
    a leak toward VCM with rate a = g / (C (A + 1)). Over a period
        x -> x e^(-aT) - I T phi / C_eff,   phi = (1 - e^(-aT)) / (aT),   C_eff = C (1 + 1/A).
    """

    def __init__(self, params):
        gain = 10.0 ** (params.gain_db / 20.0)
        self.c_eff = params.c_int * (1.0 + 1.0 / gain)
        rate_t = params.g_sum * params.t_clk / (params.c_int * (gain + 1.0))
        self.decay = math.exp(-rate_t)
        self.phi = 1.0 if rate_t == 0.0 else -math.expm1(-rate_t) / rate_t
        self.t_clk = params.t_clk

    def period(self, x, current):
        """x at the next edge, current into the summing node held over the period."""
        return x * self.decay - current * (self.t_clk * self.phi / self.c_eff)

    def charge(self, x, q):
        """x after charge q enters the summing node at an edge."""
        return x - q / self.c_eff


def _decide(x, d, params):
    """D sampled at an edge from x and the last decision.

    U is monotonic within a period, so the comparator still holds the last decision at the edge
    unless x now lies beyond the threshold on the far side.
    """
    up = (d < 0) & (x > params.delta_pos)
    down = (d > 0) & (x < -params.delta_neg)
    return np.where(up, 1, np.where(down, -1, d))


def _toggle_charge(d_old, d_new, rise, fall):
    """Charge into the summing node at the edge where D goes d_old -> d_new."""
    return np.where(d_new > d_old, rise, np.where(d_new < d_old, fall, 0.0))


def _reference_current(d, params):
    """References' current into the summing node while D = d."""
    return np.where(d > 0, params.i_ref_pos, -params.i_ref_neg)


def _start_phase(params, integrator, edges=None):
    """x at the edge where the start phase's D falls, and the periods it took.

    RST leaves x = 0 with D = -1 and the comparator low. The input is steered away and the
    references run as in compensation until D falls at an edge. The decision of each edge is
    appended to edges when it is a list.
    """
    x, d = np.array(0.0), np.array(-1)
    for periods in range(PHASE_LIMIT):
        d_new = _decide(x, d, params)
        if edges is not None:
            edges.append(int(d_new))
        if d > 0 and d_new < 0:
            return float(x), periods
        x = integrator.charge(x, _toggle_charge(d, d_new, params.q_rise, params.q_fall))
        d = d_new
        x = integrator.period(x, _reference_current(d, params))
    raise ModelError(f"start phase did not end within {PHASE_LIMIT} periods")


def _conversions(params, i_in, edges=None):
    """Codes and periods of conversions at each input (A), run side by side.

    The recursions are the paper's equations 1 and 6 on the edges of the clock:
        synchronous, n = 1..N    x_n  = x_n-1  - (g_buf i_in + I_ref(D_n)) T / C   (equation 1)
        compensation, n = 1..M   x*_n = x*_n-1 - I_ref(D*_n) T / C                  (equation 6)
    with I_ref(+1) = I_ref+ and I_ref(-1) = -I_ref-, each period taken through _Integrator, and
    the toggle charges added at the edge where D changes. The buffer's kick joins them while the
    input is connected. D_1 is the decision at the edge where the start phase's D fell, so
    D_1 = -1 and x_0 lies just past the lower threshold.
    Compensation ends at the first fall of D that closes a compensation period. A fall at the
    edge that closes the N-th synchronous period does not end it: that period's slope holds the
    input, and ending there would widen the final threshold band by I_in T / C.
    The code is P + sum D_n + sum D*_n, the decisions at the N + M edges that open a period.
    When edges is a list, each edge appends its decision at every input, 0 once that input's
    conversion has ended.
    """
    inputs = np.atleast_1d(np.asarray(i_in, dtype=float))
    if not np.all(np.isfinite(inputs)):
        raise ModelError("input current is not a finite number")
    integrator = _Integrator(params)
    start_edges = None if edges is None else []
    x_start, start_periods = _start_phase(params, integrator, start_edges)

    # Synchronous step
    count = inputs.size
    if edges is not None:
        edges.extend(np.full(count, decision) for decision in start_edges)
    input_current = params.buffer_gain * inputs
    kick_fall = params.q_fall + params.kick_fall
    kick_rise = params.q_rise + params.kick_rise
    d = np.full(count, -1)
    x = np.full(count, integrator.charge(x_start, kick_fall))
    total = np.zeros(count, dtype=np.int64)
    for n in range(params.n_sync):
        if n:
            d_new = _decide(x, d, params)
            x = integrator.charge(x, _toggle_charge(d, d_new, kick_rise, kick_fall))
            d = d_new
            if edges is not None:
                edges.append(d.copy())
        total += d
        x = integrator.period(x, input_current + _reference_current(d, params))

    # Compensation, the buffer's kick going to the dump
    active = np.ones(count, dtype=bool)
    periods = np.full(count, start_periods + params.n_sync)
    for m in range(PHASE_LIMIT):
        d_new = _decide(x, d, params)
        if edges is not None:
            edges.append(np.where(active, d_new, 0))
        ended = active & (d > 0) & (d_new < 0) & (m > 0)
        active &= ~ended
        if not active.any():
            break
        x = np.where(active, integrator.charge(x, _toggle_charge(d, d_new, params.q_rise, params.q_fall)), x)
        d = np.where(active, d_new, d)
        total += np.where(active, d, 0)
        periods += active
        x = np.where(active, integrator.period(x, _reference_current(d, params)), x)
    else:
        where = ", ".join(f"{value * 1e9:.6g} nA" for value in inputs[active][:3])
        raise ModelError(f"compensation did not end within {PHASE_LIMIT} periods at {where}")
    return params.p_preset + total, periods


def convert(params, i_in):
    """Code of one conversion at each input current into IIN (A); an int for a scalar input."""
    codes, _ = _conversions(params, i_in)
    return int(codes[0]) if np.ndim(i_in) == 0 else codes


def conversion_periods(params, i_in):
    """Clock periods from the release of RST to the end of compensation, at each input."""
    _, periods = _conversions(params, i_in)
    return int(periods[0]) if np.ndim(i_in) == 0 else periods


@dataclass(frozen=True)
class Trace:
    """Sampled decisions of one conversion, edge by edge, and its phases."""
    code:                 int
    decisions:            tuple    # +1 or -1 at each edge from RST's release to the last fall
    start_periods:        int      # edges before the start phase's fall
    sync_periods:         int      # N
    compensation_periods: int      # M
    sync_first_edge:      int      # edge whose decision is D_1


def trace(params, i_in):
    """Decisions of the conversion at one input current into IIN (A), as the sampler takes them.

    Edge 0 is the first edge after RST's release, its decision the -1 that RST leaves. The start
    phase's fall is D_1, and the last edge is the fall that ends compensation, which is not
    counted. The code is therefore P plus the sum of every decision from D_1 up to that fall.
    """
    if np.ndim(i_in) != 0:
        raise ModelError("trace takes one input current")
    edges = []
    codes, periods = _conversions(params, i_in, edges)
    decisions = tuple(int(edge[0]) for edge in edges if edge[0] != 0)
    start = next(k for k in range(1, len(decisions)) if decisions[k - 1] > 0 and decisions[k] < 0)
    return Trace(code=int(codes[0]), decisions=decisions, start_periods=start,
                 sync_periods=params.n_sync,
                 compensation_periods=int(periods[0]) - start - params.n_sync,
                 sync_first_edge=start)


# ------------------------------------------------------------------------------------------------
# transitions and DNL
# ------------------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Linearity:
    """Codes with both transitions inside the range, their widths and the DNL figures."""
    codes:       int           # codes counted
    lsb:         float         # mean width of the counted codes (A)
    dnl_max_lsb: float         # largest |width - 1 LSB|, in LSB
    worst_code:  int           # the code that sets dnl_max_lsb
    end_low:     int           # code at the lower end of the range
    end_high:    int           # code at the upper end of the range
    counted:     np.ndarray    # counted codes, in the order of rising input
    widths_lsb:  np.ndarray    # their widths in LSB, same order
    transitions: np.ndarray    # input of each transition inside the range, rising (A)


def find_transitions(code_of, i_low, i_high, step, halvings=HALVINGS):
    """Every code transition over i_low..i_high as (input, code below, code above), input rising.

    code_of maps an array of inputs to integer codes. A grid of the given step is cut into
    intervals whose end codes differ, and each interval is halved `halvings` times, keeping
    every half whose ends still differ. A code between two samples is therefore always split out,
    however narrow. Halves that still span more than one code at the last round are codes
    narrower than the resolution, and their transitions share one input.
    """
    if not (np.isfinite(i_low) and np.isfinite(i_high) and i_low < i_high):
        raise ModelError(f"input range {i_low!r} to {i_high!r} is not a rising finite range")
    if not (np.isfinite(step) and step > 0):
        raise ModelError(f"grid step {step!r} is not a positive number")
    grid = np.linspace(i_low, i_high, int(math.ceil((i_high - i_low) / step)) + 1)
    codes = np.asarray(code_of(grid), dtype=np.int64)

    # Monotonic grid
    steps = np.diff(codes)
    direction = int(np.sign(codes[-1] - codes[0]))
    if ((steps != 0) & (np.sign(steps) != direction)).any():
        where = grid[1:][(steps != 0) & (np.sign(steps) != direction)][0]
        raise ModelError(f"code is not monotonic near {where * 1e9:.6g} nA")
    changed = np.nonzero(steps)[0]
    low, high = grid[changed], grid[changed + 1]
    code_low, code_high = codes[changed], codes[changed + 1]

    # Halving rounds
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        code_middle = np.asarray(code_of(middle), dtype=np.int64)
        outside = (code_middle - code_low) * (code_middle - code_high) > 0
        if outside.any():
            raise ModelError(f"code is not monotonic near {middle[outside][0] * 1e9:.6g} nA")
        left = code_middle != code_low
        right = code_middle != code_high
        low = np.concatenate([low[left], middle[right]])
        high = np.concatenate([middle[left], high[right]])
        code_low, code_high = (np.concatenate([code_low[left], code_middle[right]]),
                               np.concatenate([code_middle[left], code_high[right]]))

    # One transition per adjacent code pair
    found = []
    for lo, hi, c_lo, c_hi in zip(low, high, code_low, code_high):
        for code in range(int(c_lo), int(c_hi), direction):
            found.append((0.5 * (lo + hi), code, code + direction))
    found.sort(key=lambda item: (item[0], item[1] * direction))
    return found


def linearity(code_of, i_low, i_high, step, halvings=HALVINGS):
    """Widths and DNL of the codes whose two transitions both lie inside i_low..i_high.

    1 LSB is the mean width of those codes, so an end code cut by the range weighs nothing.
    """
    transitions = find_transitions(code_of, i_low, i_high, step, halvings)
    if len(transitions) < 3:
        raise ModelError(f"{max(len(transitions) - 1, 0)} code(s) lie inside the range, two at least are needed")
    end_low, end_high = int(transitions[0][1]), int(transitions[-1][2])
    inputs = np.array([item[0] for item in transitions])
    counted = np.array([item[2] for item in transitions[:-1]])
    widths = np.diff(inputs)
    lsb = (inputs[-1] - inputs[0]) / counted.size
    if not lsb > 0:
        raise ModelError("the counted codes have no width")
    widths_lsb = widths / lsb
    errors = np.abs(widths_lsb - 1.0)
    worst = int(np.argmax(errors))
    return Linearity(codes=int(counted.size), lsb=float(lsb), dnl_max_lsb=float(errors[worst]),
                     worst_code=int(counted[worst]), end_low=end_low, end_high=end_high,
                     counted=counted, widths_lsb=widths_lsb, transitions=inputs)


def grid_step(params):
    """Input step of the search's grid, GRID_LSB of the narrower reference's code."""
    return GRID_LSB * min(params.i_ref_pos, params.i_ref_neg) / (params.buffer_gain * params.n_sync)


def dnl(params, i_low=-100e-9, i_high=100e-9, halvings=HALVINGS):
    """Linearity of the model over i_low..i_high."""
    return linearity(lambda inputs: convert(params, inputs), i_low, i_high, grid_step(params), halvings)


# ------------------------------------------------------------------------------------------------
# bounds of N and P
# ------------------------------------------------------------------------------------------------
SPAN_MIN      = 1024              # counted codes over the range
CARRY_CODES   = (256, 512, 768)   # each with the code below it inside the range
CODE_LIMITS   = (0, 65535)        # the counter's 16 bits
PERIODS_MAX   = 700               # longest conversion, from RST's release


@dataclass(frozen=True)
class BoundsRow:
    """End codes, counted codes and longest conversion at one reference current."""
    i_ref:    float
    end_low:  int
    end_high: int
    codes:    int
    periods:  int


@dataclass(frozen=True)
class Bounds:
    """The four bounds of N and P over the references' spread, and what missed."""
    rows:   tuple
    misses: tuple

    @property
    def met(self):
        return not self.misses


def check_bounds(params, i_ref_lowest, i_ref_highest, i_range=100e-9,
                 span_min=SPAN_MIN, carry_codes=CARRY_CODES, periods_max=PERIODS_MAX):
    """N and P against span, carry codes, the counter's range and length, at both ends of I_ref.

    The blocks' figures stay as given and both references scale to each I_ref. The end codes are
    the codes at -i_range and +i_range, the counted codes lie strictly between them, and the
    periods are the longest over the search's grid, start phase included. End codes and length
    each move one way with I_ref, so the two ends of its spread hold the worst of each bound.
    """
    if not 0 < i_ref_lowest <= i_ref_highest:
        raise ModelError(f"reference spread {i_ref_lowest!r} to {i_ref_highest!r} is not rising and positive")
    rows, misses = [], []
    for i_ref in (i_ref_lowest, i_ref_highest):
        at = params.with_i_ref(i_ref)
        grid = np.linspace(-i_range, i_range, int(math.ceil(2 * i_range / grid_step(at))) + 1)
        codes, periods = _conversions(at, grid)
        end_low, end_high = int(codes[0]), int(codes[-1])
        lowest, highest = min(end_low, end_high), max(end_low, end_high)
        row = BoundsRow(i_ref=i_ref, end_low=end_low, end_high=end_high,
                        codes=highest - lowest - 1, periods=int(periods.max()))
        rows.append(row)

        # Span
        name = f"I_ref {i_ref * 1e9:.4g} nA"
        if row.codes < span_min:
            misses.append(f"{name}: {row.codes} codes inside +/-{i_range * 1e9:g} nA, under {span_min}")

        # Carry codes
        for code in carry_codes:
            if not (lowest < code - 1 and code < highest):
                misses.append(f"{name}: codes {code - 1} and {code} not both inside, ends {lowest} and {highest}")

        # Counter range
        if lowest < CODE_LIMITS[0] or highest > CODE_LIMITS[1]:
            misses.append(f"{name}: codes {lowest} to {highest} leave {CODE_LIMITS[0]} to {CODE_LIMITS[1]}")

        # Conversion length
        if row.periods > periods_max:
            misses.append(f"{name}: a conversion takes {row.periods} periods, over {periods_max}")
    return Bounds(rows=tuple(rows), misses=tuple(misses))


# ------------------------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blueprint_cells.model",
                                     description="DNL of the ideal model over +/-100 nA.")
    parser.add_argument("--n-sync", type=int, default=664)
    parser.add_argument("--p-preset", type=int, default=640)
    parser.add_argument("--i-ref", type=float, default=125e-9, help="reference current (A)")
    args = parser.parse_args(argv)
    try:
        result = dnl(Parameters.ideal(n_sync=args.n_sync, p_preset=args.p_preset, i_ref=args.i_ref))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"dnl_max_lsb = {result.dnl_max_lsb:.6f}")
    print(f"codes = {result.codes}")
    print(f"code_low_end = {min(result.end_low, result.end_high)}")
    print(f"code_high_end = {max(result.end_low, result.end_high)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
