# ------------------------------------------------------------------------------------------------
# test_model.py: conversion model, DNL search and counter bounds
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from blueprint_cells.model import (ModelError, Parameters, check_bounds, convert, conversion_periods,
                                   dnl, find_transitions, linearity, main)

I_REF_LOWEST  = 124.4e-9
I_REF_HIGHEST = 127.2e-9


# ------------------------------------------------------------------------------------------------
# one conversion against hand calculations
# ------------------------------------------------------------------------------------------------
def test_code_at_25na_equals_hand_calculation():
    # Ideal, N = 664, P = 640, 125 nA on 6.4 pF over 4 us: a reference step s = 78.125 mV, and
    # 25 nA moves x by 15.625 mV = s / 5 a synchronous period.
    # Start phase from x = 0, D = -1: 78.125, 156.25 (> 100, D = +1), 78.125, 0, -78.125,
    # -156.25 (< -100, D falls), so x_0 = -156.25 mV.
    # Charge balance, x_end - x_0 = -(N i_in T / C) - s sum(D), gives
    #   sum(D) = -N i_in / I_ref - (x_end - x_0) / s = -132.8 - (x_end - x_0) / s.
    # Compensation moves x by whole steps, so x_end = x_0 - 132.8 s (mod s) = -140.625 mV (mod s),
    # and it ends just past the lower threshold, in -178.125 to -100 mV: x_end = -140.625 mV.
    # sum(D) = -132.8 - 0.2 = -133, code = 640 - 133 = 507.
    params = Parameters.ideal(n_sync=664, p_preset=640)
    assert convert(params, 25e-9) == 507
    assert convert(params, 0.0) == 640


def test_swapped_deltas_move_the_code_as_by_hand():
    # As above with one threshold at 150 mV. The start phase reaches -156.25 mV either way.
    # delta_neg = 150 mV: the end lies in -228.125 to -150 mV, so x_end = -218.75 mV and
    #   sum(D) = -132.8 - (-218.75 + 156.25) / 78.125 = -132.8 + 0.8 = -132, code 508.
    # delta_neg = 100 mV (delta_pos = 150 mV): x_end = -140.625 mV as before, code 507.
    params = Parameters.ideal(n_sync=664, p_preset=640)
    assert convert(replace(params, delta_pos=0.10, delta_neg=0.15), 25e-9) == 508
    assert convert(replace(params, delta_pos=0.15, delta_neg=0.10), 25e-9) == 507


def test_swapped_references_move_the_code_as_by_hand():
    # N = 8, P = 100, 16 nA on 6.4 pF over 4 us: 1 nA is 0.625 mV a period, the input 10 mV.
    # I_ref+ = 150 nA (93.75 mV), I_ref- = 100 nA (62.5 mV).
    #   start: 62.5, 125 (D = +1), 31.25, -62.5, -156.25 (D falls): x_0 = -156.25, 5 periods
    #   sync, D = -1 adds 52.5, D = +1 takes 103.75, D at the edge that opens each period:
    #     -156.25 (-1) -103.75 (-1) -51.25 (-1) 1.25 (-1) 53.75 (-1) 106.25 (+1) 2.5 (+1)
    #     -101.25 (-1), sum -4
    #   compensation from -48.75: D* = -1, -1, -1 (13.75, 76.25, 138.75), +1, +1, +1
    #     (45, -48.75, -142.5, D falls), sum 0
    #   code = 100 - 4 = 96, in 5 + 8 + 6 = 19 periods
    # Swapped, I_ref+ = 100 nA (62.5 mV), I_ref- = 150 nA (93.75 mV):
    #   start: 93.75, 187.5 (D = +1), 125, 62.5, 0, -62.5, -125 (D falls): x_0 = -125, 7 periods
    #   sync, D = -1 adds 83.75, D = +1 takes 72.5:
    #     -125 (-1) -41.25 (-1) 42.5 (-1) 126.25 (+1) 53.75 (+1) -18.75 (+1) -91.25 (+1)
    #     -163.75 (-1), sum 0
    #   compensation from -80: D* = -1, -1 (13.75, 107.5), +1, +1, +1, +1
    #     (45, -17.5, -80, -142.5, D falls), sum +2
    #   code = 100 + 2 = 102, in 7 + 8 + 6 = 21 periods
    params = Parameters.ideal(n_sync=8, p_preset=100)
    forward = replace(params, i_ref_pos=150e-9, i_ref_neg=100e-9)
    swapped = replace(params, i_ref_pos=100e-9, i_ref_neg=150e-9)
    assert (convert(forward, 16e-9), conversion_periods(forward, 16e-9)) == (96, 19)
    assert (convert(swapped, 16e-9), conversion_periods(swapped, 16e-9)) == (102, 21)


# ------------------------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------------------------
def measured():
    return {name: str(value) for name, value in vars(Parameters.ideal()).items()}


def test_parameters_from_text():
    assert Parameters.from_mapping(measured()) == Parameters.ideal()


def test_missing_parameter_refused():
    values = measured()
    del values["q_fall"]
    with pytest.raises(ModelError, match="missing parameter.*q_fall"):
        Parameters.from_mapping(values)


def test_garbled_parameter_refused():
    values = measured()
    values["delta_neg"] = "0.1.5"
    with pytest.raises(ModelError, match="delta_neg.*not a number"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [("delta_pos", 0.6), ("c_int", -6.4e-12), ("gain_db", math.nan),
                                         ("n_sync", 664.5), ("i_ref_neg", "125n")])
def test_out_of_range_parameter_refused(name, value):
    with pytest.raises(ModelError, match=name):
        replace(Parameters.ideal(), **{name: value})


# ------------------------------------------------------------------------------------------------
# transitions and DNL
# ------------------------------------------------------------------------------------------------
LSB = 200e-12


def staircase(widths_lsb, first=0.0, top=500):
    """Code falling by one at each edge of codes of the given widths, from `first` on."""
    edges = first + LSB * np.concatenate([[0.0], np.cumsum(widths_lsb)])
    return lambda inputs: top - np.searchsorted(edges, inputs, side="right"), edges


def judge(widths_lsb):
    """Linearity of a staircase whose end codes are cut to half a code."""
    code_of, edges = staircase(widths_lsb, first=0.37 * LSB)
    return linearity(code_of, edges[0] - 0.5 * LSB, edges[-1] + 0.5 * LSB, 0.25 * LSB)


def test_ideal_model_with_end_codes_cut_reads_near_zero():
    params = Parameters.ideal(n_sync=128, p_preset=640)
    transitions = dnl(params, -8e-9, 8e-9).transitions
    lsb = 125e-9 / 128
    assert np.diff(transitions) == pytest.approx(lsb, rel=1e-6)

    # End codes cut to 0.1 and 0.9 LSB
    result = dnl(params, transitions[1] - 0.1 * lsb, transitions[-2] + 0.9 * lsb)
    assert result.codes == transitions.size - 3
    assert result.dnl_max_lsb < 1e-6
    assert result.lsb == pytest.approx(lsb, rel=1e-6)


def test_ideal_model_over_the_range_reads_near_zero():
    # A compensation that ended on a fall at the edge closing the N-th period would read 0.21 here.
    result = dnl(Parameters.ideal(n_sync=64, p_preset=100))
    assert result.codes == 101
    assert result.dnl_max_lsb < 1e-6


def test_narrow_code_found():
    widths = [1.0] * 9 + [0.04] + [1.0] * 10
    result = judge(widths)
    mean = sum(widths) / len(widths)
    assert result.codes == 20
    assert result.worst_code == 500 - 10
    assert result.widths_lsb[9] == pytest.approx(0.04 / mean, abs=1e-6)
    assert result.dnl_max_lsb == pytest.approx(1 - 0.04 / mean, abs=1e-6)


def test_code_narrower_than_resolution_reads_missing():
    # Eight halvings of a quarter-LSB grid resolve 0.25 / 256 of the staircase's step, which the
    # mean width of 10/11 step makes 0.0011 LSB.
    code_of, edges = staircase([1.0] * 5 + [1e-12] + [1.0] * 5, first=0.37 * LSB)
    result = linearity(code_of, edges[0] - 0.43 * LSB, edges[-1] + 0.5 * LSB, 0.25 * LSB, halvings=8)
    assert result.codes == 11
    assert result.widths_lsb[5] < 0.0011
    assert result.dnl_max_lsb > 1 - 0.0011


def test_just_past_half_lsb():
    widths = [1.0] * 8 + [1.51] + [1.0] * 8 + [0.49] + [1.0] * 2
    assert judge(widths).dnl_max_lsb == pytest.approx(0.51, abs=1e-6)
    widths = [1.0] * 8 + [1.49] + [1.0] * 8 + [0.51] + [1.0] * 2
    assert judge(widths).dnl_max_lsb == pytest.approx(0.49, abs=1e-6)


@pytest.mark.parametrize("widths, worst, figure", [
    ([1.0] * 4 + [1.25] + [1.0] * 4 + [0.65] + [1.0] * 4 + [1.10], 500 - 10, 0.35),
    ([1.0] * 4 + [0.65] + [1.0] * 4 + [1.25] + [1.0] * 4 + [1.10], 500 - 5, 0.35),
    ([1.0] * 4 + [1.35] + [1.0] * 4 + [0.75] + [1.0] * 4 + [0.90], 500 - 5, 0.35),
    ([1.0] * 4 + [0.75] + [1.0] * 4 + [1.35] + [1.0] * 4 + [0.90], 500 - 10, 0.35),
])
def test_unequal_widths_in_both_orders(widths, worst, figure):
    result = judge(widths)
    assert result.worst_code == worst
    assert result.dnl_max_lsb == pytest.approx(figure, abs=1e-6)


def test_non_monotonic_code_refused():
    def code_of(inputs):
        return np.where(np.abs(inputs - 3.1 * LSB) < 0.15 * LSB, 600, 500 - np.floor(inputs / LSB))
    with pytest.raises(ModelError, match="not monotonic"):
        find_transitions(code_of, 0.0, 8 * LSB, 0.25 * LSB)


def test_command_line_refuses_bad_n(capsys):
    assert main(["--n-sync", "0"]) == 1
    assert "n_sync" in capsys.readouterr().err


def test_range_with_one_code_refused():
    code_of, edges = staircase([1.0] * 3)
    with pytest.raises(ModelError, match="two at least"):
        linearity(code_of, 0.5 * LSB, 1.5 * LSB, 0.25 * LSB)


# ------------------------------------------------------------------------------------------------
# bounds of N and P, I_ref 124.4 to 127.2 nA
# ------------------------------------------------------------------------------------------------
def bounds(n_sync, p_preset):
    params = Parameters.ideal(n_sync=n_sync, p_preset=p_preset)
    return check_bounds(params, I_REF_LOWEST, I_REF_HIGHEST)


def test_example_n_and_p_meet_the_four_bounds():
    result = bounds(664, 640)
    assert result.met, result.misses
    lowest, highest = result.rows
    assert (lowest.end_high, lowest.end_low) == (106, 1174)
    assert highest.codes == 1043
    assert max(row.periods for row in result.rows) == 679


@pytest.mark.parametrize("n_sync, p_preset, miss", [
    (652, 640, None),
    (651, 640, "127.2 nA: 1023 codes"),
    (664, 776, None),
    (664, 777, "codes 255 and 256 not both inside"),
    (664, 534, None),
    (664, 533, "codes -1 to 1067 leave 0 to 65535"),
    (685, 640, None),
    (686, 640, "701 periods, over 700"),
])
def test_just_past_each_bound(n_sync, p_preset, miss):
    result = bounds(n_sync, p_preset)
    if miss is None:
        assert result.met, result.misses
    else:
        assert len(result.misses) == 1 and miss in result.misses[0]
