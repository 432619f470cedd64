import math

import pytest

from test_linamp_benches import LOAD_FARADS, LOAD_OHMS, run, stand_in
from timpa import spice

# the slew bench's 20 % and 80 % points of its 0.5 V to 2.8 V step, and its constant switching-stage source
LOW, HIGH = 0.96, 2.34
SWITCHING = 1.65 / LOAD_OHMS

# a stand-in loop fast enough that OUT slews at the output limit up to the 80 % point
SLEW_GM = 5
SLEW_FIGURES = ["rise_v_per_us", "fall_v_per_us", "sr_v_per_us"]

# a follower of 100/101, so the couplings alone set the rejection
PSRR_GM = 5
PSRR_FIGURES = ["psrr_vdd_db", "psrr_vddp_db", "psrr_db"]


def limited_slew(isource, isink, cout):
    """Rising and falling slew from 20 % to 80 % of the step with OUT driven at the stand-in's output limits.

    The load capacitance C is 50 pF plus cout. Rising, C dv/dt = isource + 82.5 mA - v/20, so the edge takes
    t = 20 C ln((isource + 82.5 mA - 0.96/20)/(isource + 82.5 mA - 2.34/20)). Falling, C dv/dt =
    -(isink - 82.5 mA + v/20), so t = 20 C ln((isink - 82.5 mA + 2.34/20)/(isink - 82.5 mA + 0.96/20)). Each
    rate is 1.38 V over its time.
    """
    farads = LOAD_FARADS + cout
    rise = LOAD_OHMS * farads * math.log((isource + SWITCHING - LOW / LOAD_OHMS) / (isource + SWITCHING - HIGH / LOAD_OHMS))
    fall = LOAD_OHMS * farads * math.log((isink - SWITCHING + HIGH / LOAD_OHMS) / (isink - SWITCHING + LOW / LOAD_OHMS))
    return (HIGH - LOW) / rise / 1e6, (HIGH - LOW) / fall / 1e6


def cout_for(rate, limit):
    """The cout at which both edges slew at rate V/us with both output limits at limit."""
    rise, _ = limited_slew(limit, limit, 0)
    return LOAD_FARADS * (rise / rate - 1)


def coupled_psrr(farads, other=0.0, gm=PSRR_GM):
    """Rejection in dB of a supply coupled into the stand-in's output by farads, with other on the second supply.

    At 1 MHz the follower's output node sees gm + 1/20 to ground and every capacitance there, the load's 50 pF and
    both couplings, so OUT over the supply is jwC/(gm + 1/20 + jw(50 pF + C + other)).
    """
    omega = 2 * math.pi * 1e6
    node = gm + 1 / LOAD_OHMS + 1j * omega * (LOAD_FARADS + farads + other)
    return -20 * math.log10(abs(1j * omega * farads / node))


def cap_for(psrr, other=0.0, gm=PSRR_GM):
    """The coupling at which a supply is rejected by psrr dB. The couplings barely load the 5 A/V, so a few
    rounds of the formula above, solved for C, settle it."""
    omega = 2 * math.pi * 1e6
    farads = 0.0
    for _ in range(5):
        node = gm + 1 / LOAD_OHMS + 1j * omega * (LOAD_FARADS + farads + other)
        farads = 10 ** (-psrr / 20) * abs(node) / omega
    return farads


# slew

@pytest.mark.parametrize("isource, isink", [(0.1, 0.1), (0.1, 0.15), (0.15, 0.1)])
def test_slew_reads_each_edge_and_the_smaller(tmp_path, isource, isink):
    """With cout 1.87 nF and 100 mA limits both edges run at 49.95 V/us, and a 150 mA limit makes its edge 76.7 V/us."""
    figures = run(tmp_path, "slew", SLEW_FIGURES, gm=SLEW_GM, isource=isource, isink=isink, cout=1.87e-9)
    rise, fall = limited_slew(isource, isink, 1.87e-9)
    assert figures["rise_v_per_us"] == pytest.approx(rise, rel=0.005)
    assert figures["fall_v_per_us"] == pytest.approx(fall, rel=0.005)
    assert figures["sr_v_per_us"] == pytest.approx(min(rise, fall), rel=0.005)


@pytest.mark.parametrize("rate", [49.5, 50.5])
def test_slew_just_either_side_of_the_limit(tmp_path, rate):
    cout = cout_for(rate, 0.1)
    figures = run(tmp_path, "slew", SLEW_FIGURES, gm=SLEW_GM, isource=0.1, isink=0.1, cout=cout)
    assert figures["sr_v_per_us"] == pytest.approx(rate, rel=0.005)
    assert (figures["sr_v_per_us"] >= 50) is (rate > 50)


def test_slew_fails_when_out_never_reaches_the_80_percent_point(tmp_path):
    """A 10 mA source limit holds OUT at 20 ohm x 92.5 mA = 1.85 V, below 2.34 V, so the rising measure fails."""
    with pytest.raises(spice.SpiceError, match="failed"):
        run(tmp_path, "slew", SLEW_FIGURES, gm=SLEW_GM, isource=0.01, cout=1.87e-9)


# psrr

@pytest.mark.parametrize("vdd_cap, vddp_cap", [(8e-9, 2.5e-9), (2.5e-9, 8e-9)])
def test_psrr_reads_each_supply_and_the_worse(tmp_path, vdd_cap, vddp_cap):
    """8 nF against 5.05 S reads 40.04 dB at 1 MHz, and 2.5 nF reads 50.14 dB."""
    figures = run(tmp_path, "psrr", PSRR_FIGURES, gm=PSRR_GM, vdd_cap=vdd_cap, vddp_cap=vddp_cap)
    vdd = coupled_psrr(vdd_cap, vddp_cap)
    vddp = coupled_psrr(vddp_cap, vdd_cap)
    assert figures["psrr_vdd_db"] == pytest.approx(vdd, abs=0.02)
    assert figures["psrr_vddp_db"] == pytest.approx(vddp, abs=0.02)
    assert figures["psrr_db"] == pytest.approx(min(vdd, vddp), abs=0.02)


@pytest.mark.parametrize("supply, psrr", [("vdd", 39.9), ("vdd", 40.1), ("vddp", 39.9), ("vddp", 40.1)])
def test_psrr_just_either_side_of_the_limit(tmp_path, supply, psrr):
    """The other supply is coupled for 60 dB."""
    other = "vddp" if supply == "vdd" else "vdd"
    quiet = cap_for(60)
    caps = {f"{other}_cap": quiet, f"{supply}_cap": cap_for(psrr, quiet)}
    figures = run(tmp_path, "psrr", PSRR_FIGURES, gm=PSRR_GM, **caps)
    assert figures["psrr_db"] == pytest.approx(psrr, abs=0.02)
    assert (figures["psrr_db"] >= 40) is (psrr > 40)


def test_psrr_with_no_path_from_the_supplies_fails(tmp_path):
    """The stand-in's OUT then does not move at all, and the log of zero leaves no figure."""
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "psrr", PSRR_FIGURES, gm=PSRR_GM)


# garbled stand-ins

@pytest.mark.parametrize("bench, names", [("slew", SLEW_FIGURES), ("psrr", PSRR_FIGURES)])
@pytest.mark.parametrize("pins", ["IMON", "DUTY IMON SPARE"])
def test_wrong_pin_count_raises(tmp_path, bench, names, pins):
    text = stand_in(vdd_cap=8e-9, cout=1.87e-9)
    assert " DUTY IMON\n" in text
    with pytest.raises(spice.SpiceError):
        run(tmp_path, bench, names, text=text.replace(" DUTY IMON\n", f" {pins}\n", 1))
    assert 'parameters for subcircuit type "linamp"' in (tmp_path / f"{bench}/run.log").read_text()
