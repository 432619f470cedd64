import cmath
import math

import pytest

from timpa.analysis import nested, nodal, reference, response

# the figures printed in the reference design's Section 4.3
PRINTED = {"gbw_mhz": 340, "second_pole_mhz": 130, "minor_loop_gain": 30, "rz_kohm": 2.5, "rf_min_ohm": 50,
           "av_min": 1300}

BASE = dict(gm_ea=200e-6, g_e=0.1e-6, c_e=0.3e-12, gd_p=5e-3, g_pg=33e-6, c_pg=12e-12, gd_n=2.5e-3, g_ng=20e-6,
            c_ng=6e-12, gm_p=0.06, go_p=0.02, gm_n=0.06, go_n=0.02, c_out=5e-12, cm1=2e-12, cm2p=4e-12, cm2n=4e-12)

POINTS = {
    "low gm, first-cut stack": dict(gm_p=0.025, go_p=0.16, gm_n=0.025, go_n=0.005),
    "bound": dict(gm_p=0.05, go_p=0.1, gm_n=0.05, go_n=0.1),
    "high gm": dict(gm_p=0.8, go_p=0.01, gm_n=0.8, go_n=0.01),
    "minor loop on the PMOS": dict(a_p=0.03, a_n=0.03, w_p=1.0),
    "minor loop on the NMOS, slow": dict(gm_n=0.9, a_p=0.03, a_n=0.03, w_n=1.0, minor_hz=5e6),
    "minor loop on both": dict(a_p=0.03, a_n=0.02, w_p=0.5, w_n=0.5, minor_hz=30e6),
}


@pytest.mark.parametrize("name", PRINTED)
def test_reference_reproduces_printed_figures(name):
    assert reference.figures()[name] == pytest.approx(PRINTED[name], rel=0.05)


def test_reference_zero_resistor_on_printed_pole():
    assert reference.zero_resistor_ohm(reference.Reference(), 130e6) == pytest.approx(2.5e3, rel=0.01)


def test_reference_major_loop_gain_is_597_not_560():
    gain = reference.figures()["major_loop_gain"]
    assert gain == pytest.approx(597, rel=0.002)
    assert abs(gain - 560) / 560 > 0.05


def test_reference_constraint_1300_lies_between_the_two_forms():
    figures = reference.figures()
    assert figures["av_min"] < 1300 < figures["av_min_exact"]


def test_two_pole_loop_against_closed_form():
    gain_dc, first, second = 1e4, 1e3, 20e6

    def gain(frequency):
        return gain_dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    # |A| = 1 solved by hand: x^2 = f^2, (1 + x / f1^2)(1 + x / f2^2) = A0^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain_dc ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    figures = response.loop_figures(gain)
    assert figures["ugf_hz"] == pytest.approx(unity, rel=1e-6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-4)


def test_single_pole_follower_bandwidth():
    gain_dc, pole = 1e3, 10e3
    figures = response.follower_figures(lambda f: gain_dc / (1 + gain_dc + 1j * f / pole))
    assert figures["f3db_hz"] == pytest.approx(pole * (1 + gain_dc), rel=1e-6)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-6)


def test_loop_below_unity_and_positive_feedback_fail():
    with pytest.raises(response.ResponseError, match="not above"):
        response.loop_figures(lambda f: 0.5 / (1 + 1j * f / 1e3))
    with pytest.raises(response.ResponseError, match="not negative"):
        response.loop_figures(lambda f: -100 / (1 + 1j * f / 1e3))
    with pytest.raises(response.ResponseError, match="stays above"):
        response.loop_figures(lambda f: 100 + 0j)


@pytest.mark.parametrize("name", POINTS)
def test_equations_against_nodal_solution(name):
    loop = nested.Loop(**{**BASE, **POINTS[name]})
    hand = nested.analyse(loop)
    solved, gain = nodal.analyse(loop)
    numerator, denominator = nested.polynomials(loop)
    for frequency in (10.0, 1e5, 3e6, 30e6, 300e6):
        assert cmath.isclose(nested.evaluate(numerator, denominator)(frequency), gain(frequency), rel_tol=1e-7)
    for figure in ("ugf_hz", "pm_deg", "f3db_hz", "gain_dc"):
        assert hand[figure] == pytest.approx(solved[figure], rel=1e-6)
    for kind in ("poles_hz", "closed_poles_hz"):
        left = list(solved[kind])
        assert len(hand[kind]) == len(left)
        for ours in hand[kind]:
            nearest = min(left, key=lambda theirs: abs(ours - theirs))
            assert abs(ours - nearest) <= 1e-5 * abs(nearest)
            left.remove(nearest)


def test_minor_loop_against_nodal_solution_with_e_and_out_held():
    loop = nested.Loop(**{**BASE, **POINTS["minor loop on both"]})
    net = nodal.Network(["pg", "ng", "xs"])
    # break the loop at the minor filter's input: a test current into xs, and the sensed current read back
    net.gm("pg", "xt", "0", loop.a_p)
    net.gm("ng", "0", "xt", loop.a_n)
    net.g("pg", "0", loop.g_pg)
    net.c("pg", "0", loop.c_pg + loop.cm2p)
    net.g("ng", "0", loop.g_ng)
    net.c("ng", "0", loop.c_ng + loop.cm2n)
    net.gm("xs", "0", "pg", loop.w_p * loop.gm_p)
    net.gm("xs", "ng", "0", loop.w_n * loop.gm_n)
    net.g("xs", "0", 1.0)
    net.c("xs", "0", 1 / (2 * math.pi * loop.minor_hz))
    numerator, denominator = nested.minor_polynomials(loop)
    for frequency in (1e3, 1e6, 20e6, 100e6):
        solved = -net.solve(frequency, {"xt": 1.0})["xs"]
        assert cmath.isclose(nested.evaluate(numerator, denominator)(frequency), solved, rel_tol=1e-7)
    # the reference design's formula, attenuation x current gain x driver resistance x gm, at each side
    expected = 0.5 * 0.03 * 0.06 / 33e-6 + 0.5 * 0.02 * 0.06 / 20e-6
    assert nested.analyse(loop)["minor_gain"] == pytest.approx(expected, rel=1e-3)


def test_unity_gain_near_gm_over_cm1():
    figures = nested.analyse(nested.Loop(**BASE))
    assert 1 / 1.5 < figures["ugf_hz"] / figures["ugf_estimate_hz"] < 1.5


def test_halved_cm1_loses_margin():
    loop = nested.Loop(**{**BASE, **POINTS["low gm, first-cut stack"]})
    halved = nested.Loop(**{**BASE, **POINTS["low gm, first-cut stack"], "cm1": BASE["cm1"] / 2})
    assert nested.analyse(halved)["pm_deg"] < nested.analyse(loop)["pm_deg"] - 5


def test_first_crossing_is_taken():
    def magnitude(frequency):
        if frequency < 1e4 or 1e5 <= frequency < 1e6:
            return 2.0
        return 0.5 if frequency < 1e5 else 0.1
    assert response.falls_through(magnitude, 1.0) == pytest.approx(1e4, rel=0.01)


def test_shares_up_to_one_are_taken():
    nested.Loop(**{**BASE, "w_p": 0.5, "w_n": 0.5})
    with pytest.raises(nested.AnalysisError, match="more than 1"):
        nested.Loop(**{**BASE, "w_p": 0.5, "w_n": 0.51})


@pytest.mark.parametrize("change, parameter", [
    ({"gm_p": -0.01}, "gm_p"),
    ({"gm_ea": 0}, "gm_ea"),
    ({"cm1": float("nan")}, "cm1"),
    ({"w_p": 0.6, "w_n": 0.5}, "w_p"),
    ({"w_n": 1.5}, "w_n"),
    ({"g_pg": math.inf}, "g_pg"),
    ({"c_pg": "12p"}, "c_pg"),
])
def test_bad_parameters_are_refused(change, parameter):
    with pytest.raises(nested.AnalysisError) as caught:
        nested.Loop(**{**BASE, **change})
    assert caught.value.parameter == parameter


def test_minor_gain_with_out_held_against_nodal_solution():
    """OUT held and E free: a test current into XS, E set by the output currents' difference being zero."""
    loop = nested.Loop(**{**BASE, **POINTS["minor loop on both"], "gm_n": 0.6})
    net = nodal.Network(["pg", "ng", "xs", "e"])
    net.gm("pg", "xt", "0", loop.a_p)
    net.gm("ng", "0", "xt", loop.a_n)
    net.gm("pg", "0", "e", loop.gd_p)
    net.gm("ng", "0", "e", loop.gd_n)
    net.g("pg", "0", loop.g_pg)
    net.g("ng", "0", loop.g_ng)
    # E is driven so that the PMOS current, gm_p x PG down, and the NMOS current, gm_n x NG up, stay equal
    net.gm("e", "0", "pg", loop.gm_p)
    net.gm("e", "0", "ng", loop.gm_n)
    net.g("xs", "0", 1.0)
    net.gm("xs", "0", "pg", loop.gm_p)
    solved = -net.solve(1e-3, {"xt": 1.0})["xs"]
    assert nested.minor_gain_closed(loop) == pytest.approx(solved.real, rel=1e-6)


@pytest.mark.parametrize("gm_p, gm_n", [(0.05, 0.05), (0.05, 5.0), (5.0, 0.05)])
def test_minor_gain_with_out_held_by_hand(gm_p, gm_n):
    """Equal sides give a k of either side; a side far stronger leaves the weak side's a k (1 + other drive share)."""
    loop = nested.Loop(**{**BASE, "gm_p": gm_p, "gm_n": gm_n, "a_p": 0.015, "a_n": 0.015, "g_pg": 1e-5,
                          "g_ng": 1e-5, "gd_p": 4e-3, "gd_n": 2e-3, "w_p": 0.5, "w_n": 0.5})
    weak = min(gm_p, gm_n) / 1e-5
    if gm_p == gm_n:
        expected = 0.015 * weak
    elif gm_p < gm_n:
        expected = weak * 0.015 * (1 + 4e-3 / 2e-3)
    else:
        expected = weak * 0.015 * (1 + 2e-3 / 4e-3)
    assert nested.minor_gain_closed(loop) == pytest.approx(expected, rel=0.02)
